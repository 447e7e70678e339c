Design review
=============

The plan (GULLS architecture) was reviewed once, before any design work. The review was split by
kind of failure: ordinary operation, limits and mode changes, and budgets. Each kind was followed
across the whole design with short ngspice, Yosys and OpenROAD probes on schematic netlists at the
start widths (W_NL = W_PL = 0.15 um, W_NH = W_PF = 0.30 um, L = 0.13 um). The plan was changed as
each fix below says.

A second set of cases came later. Findings 1 to 6 come from reading the plan and the specification,
with no simulation, and finding 7 from chain runs on the extracted netlists.

After the first three cells were drawn, the plan was changed to allow Metal2 links in single-height
cells, so that flsl_aoi21_1 and flsl_oai21_1 could be drawn. That change was reviewed again with
probes, and so was the split by input polarity that replaced it. Findings 10 to 16 come from these
two rounds.

The covered-by column names what exists in the repository now, or the part that will cover the case
once it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 12 32 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. Chains collapse when cold
     - At ss and -40 C both rails of a DC chain settle to one level by stage 5 (0.395 V at 1.08 V,
       0.027 V at 0.27 V), and ss 0.27 V 0 C gives 0.021 and 0.026 V. Headers and footers widened to
       2 um did not help.
     - Serious
     - The library states a measured T_min, and the slow corner is ss at T_min (GULLS architecture,
       Operating range). T_min is a criterion of the sizing sweeps.
     - Chain bench (``bench/chain.tcl``), whose rows held both levels and the regeneration margins
       at ss, 0.27 V and T_lim = 0 C on all five cells in a working copy at sized headers and
       footers; the sizing study measured T_min = -10 C at the chosen sizes, at which the cells
       are drawn. The benches are not in ``signoff/flsl.toml`` yet; the -40 C runs are tests
       chainbench-11.1 to 11.5, listed misses (pending list).
   * - 2. 1.2 V is not an operating point
     - At tt 1.2 V 25 C the settled levels are 0.33 and 0.72 V, outside the 20/80 % slew thresholds.
       At ss 1.08 V 25 C the high level is 0.48 V, below VDD/2.
     - Serious
     - Liberty, logic and arcs only at the V_opt corners (0.30 V until the sweep sets V_opt). 1.2 V
       remains a DC leakage point. Levels and slew thresholds come from the settled 20-stage chain.
     - ``signoff`` logic check at the V_opt corners (tt 0.30 V 25 C, ss 0.27 V 0 C), passing with
       the levels of the chain bench. Arcs and the 1.2 V DC leakage bench are not built yet, on the
       pending list.
   * - 3. Default gmin corrupts transients
     - A 30-stage chain at 0.3 V with gmin = 1e-12 crosses at stage 15 and stage 25 at the same
       237 us and ends at 0.106 V. With 1e-18 they cross at 822 and 1461 us and end at the DC level of
       0.289 V.
     - Serious
     - gmin and the integration method are set once in ``[spice] options`` and read from there by
       the characteriser and every bench (GULLS architecture, Simulation settings).
     - ``[spice] options`` in ``signoff/flsl.toml``, read by ``scripts/chain.tcl``, and
       ``tests/spice.test``: on a 10-stage schematic chain at tt, 0.30 V and 25 C, crossing times and
       settled levels move by less than 1 % when gmin drops 1000 times, crossing times grow with
       stage and the settled levels match the operating point. On that chain gmin from 1e-12 down
       to 1e-21 changed nothing by more than 0.001 %, so the failure seen in the review was not
       reproduced there. Single-stage delays of the short stages move by up to 3 % with tenfold
       tighter tolerances and 7 % with a tenfold smaller maximum step (10 us base). The chain bench
       sets its step from the stage delay, and tests chainbench-10.4 and 10.5, which replace those
       two listed misses, hold the stage delays within 1 %.
   * - 4. Inputs of double-height cells cannot cross the middle rail (superseded)
     - Every input of a double-height aoi22 gates devices in both rows. Metal1 across the VDD rail
       shorts, poly across the NWell tie forms a device, and OpenROAD routes to only one piece of a
       split pin, so the other row floats.
     - Serious
     - Superseded by findings 12 and 15 (section Three-input cells). The fix had one poly column per
       input through both rows, under the middle VDD rail through a gap in the middle NWell tie, and
       kept aoi22 and oai22 single-height. The rows are now split by input polarity, so no input
       crosses the middle rail.
     - Superseded. See findings 12 and 15.
   * - 5. The leakage split cannot close
     - flsl_inv_1 with A = 1 at tt 1.2 V draws 1.16 pA from VDD, its inputs carry -0.95 and +1.17 pA
       of gate current, and the per-device sum is 4.41 pA. At 0.3 V it draws 69 fA from VDD and
       62 fA from one input.
     - Serious
     - A state's leakage is the power from all sources. The split follows the current at each source
       node and must close within 1 %, with the input gate current in its own column.
     - Leakage report and its hand check on one off NMOS. Not built yet, on the pending list.
   * - 6. CI cannot end in 60 minutes
     - The budget covered one configuration and no block simulation. At 0.17 s per transient of an
       8-device cell a 7 x 7 index costs about 26 CPU-minutes a corner, and the whole run came to
       about 155 minutes.
     - Serious
     - One Liberty configuration, a 4 x 4 index refined only at bends, all loads of an arc in one
       ngspice session, and a budget line for every step.
     - ``.ci/run`` prints the time of each step. The measured times are given in the closing note of
       each issue.
   * - 7. The accumulate stage cannot be the first routed block
     - Yosys maps the stage to about 15 XOR terms, which need flsl_aoi22_1 and flsl_oai22_1 before
       the central cells are routed. flsl_inv_1 appears only if the fanout limit is 3 or 4 pins.
     - Serious
     - A structural test block that uses every row cell is routed first. The accumulate stage later
       joins it as an instance.
     - The structural test block ``blocks/celltest`` (kit flip-flops and clock inverters around
       chains of every drawn row cell), placed and routed by ``flow/pnr.tcl``; the ``routed`` check
       of ``signoff run signoff/flsl.toml`` passes its DRC and LVS. Cells not drawn yet join it as
       they are drawn.
   * - 8. Block data inputs have no complement rail
     - x[7:0] arrive on one rail and feed XOR terms that need x_N. Nothing drives x_N, so Icarus
       shows X and routed LVS finds floating inputs.
     - Serious
     - Dual-rail ports x and x_N. The translator stops with an error that names any primary input
       without a complement source.
     - Translator error test and the dual-rail ports. Not built yet, on the pending list.
   * - 9. Kit flip-flops dominate the block
     - sg13g2_dfrbp_1 at tt 1.2 V draws 0.4 nA with D at a rail, 61 nA at D = 0.33 V and 1.3 uA at
       D = 0.73 V. At 0.3 V the flip-flops are about 99 % of the block (8 x 46 pW against about 3 pW),
       which caps the gain near 2x.
     - Serious
     - D levels, flip-flop currents and their share are reported, and 1.2 V is printed as a measured
       miss. A level-restoring cell is drawn where levels cannot stay near the rails.
     - Block bench report. Not built yet, on the pending list.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 32 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. T_min comes from a lightly loaded chain
     - Each stage of the chain drives one input. A nor2 or aoi22 with series headers driving several
       FLSL inputs at ss, 0.9 V_opt and T_min can lose the 20 % margin that the light chain keeps.
     - Serious
     - T_min and the fanout limit come from chains of every cell in its weakest input state, with
       each output loaded by the largest allowed number of real FLSL inputs.
     - The chain bench loads every stage output with the fanout limit's worth of the heaviest
       input pair of the library, every cell in its weakest input state, and the sizing study's
       acceptance and T_min use those chains (``study/job.tcl``, doc/sizing.rst).
   * - 2. Input levels for delay and leakage are undefined
     - The settled levels are not the rails (0.002 and 0.290 V at tt 0.30 V 25 C), and the plan does
       not say which levels a table point or a leakage state applies.
     - Moderate
     - The settled rising and falling edges of the chain are recorded per corner as a pair, with
       their skew and levels, and used unscaled for delay. Leakage inputs are held at the settled
       levels of that supply.
     - Leakage inputs are held at the settled levels of the chain (``chainbench::leakage``), and
       the logic check drives inputs at the chain's worst levels. The recorded edges for the
       characteriser are not built yet, on the pending list.
   * - 3. ngspice tolerances exceed FLSL currents and charges
     - By default abstol is 1 pA and chgtol 1e-14 C. flsl_inv_1 draws 69 fA from VDD at 0.3 V, and a
       node swinging 0.3 V holds less than chgtol for any capacitance under 33 fF.
     - Serious
     - abstol and chgtol are set in ``[spice] options`` beside gmin, below the smallest current and
       node charge of the chain.
     - Held. On a 20-stage schematic chain at tt, 0.30 V, 25 C and a 10 us maximum step (a probe
       deck run once outside the repository and not kept), tightening
       the tolerances from their defaults to abstol = 1e-16 A and chgtol = 1e-19 C moved the stage
       crossing times by up to 9 %, and a further tenfold cut by at most 0.33 %. Both are now in
       ``[spice] options``. ``tests/spice.test`` lowers the tolerances and the maximum step tenfold
       in turn (listed misses on single-stage delays, see finding 3).
   * - 4. T_min and V_opt are defined from each other
     - V_opt is picked among the supplies that regenerate at T_min, and T_min is measured at
       0.9 V_opt, so either one can be moved to accept the other.
     - Serious
     - One numeric temperature limit, no higher than 25 C, is fixed before the study. A supply or
       width pair is accepted only if it regenerates there at ss and 0.9 times the candidate supply.
       The measured T_min is reported afterwards.
     - T_lim = 0 C and the other limits are fixed in ``study/limits.tcl``; supplies and points are
       accepted at ss, 0.9 times the supply and T_lim, and T_min is measured afterwards (-10 C at the
       chosen sizes).
   * - 5. The block can pass at V_blk without a run at V_opt
     - V_blk differs from V_opt when the kit flip-flop fails at the slow corner, and then every
       acceptance row of the block comes from V_blk.
     - Serious
     - The function and leakage benches always run at V_opt and the acceptance rows use those
       results. V_blk results are extra figures.
     - Not built yet. The rule is recorded on the pending list.
   * - 6. A random sequence does not fit the block budget
     - With uniform random inputs a carry from bit 0 out of bit 7 occurs on about one cycle in 500.
       The 10-minute step allows about 14,000 time points in all at 42 ms a time point for a
       1000-device block.
     - Moderate
     - A short directed sequence sets the accumulator and input for each carry length, followed by a
       few random cycles. Coverage is checked in Icarus, and the budget comes from measured points
       per cycle.
     - Not built yet. The rule is recorded on the pending list.
   * - 7. T_min assumes ideal held inputs
     - flsl_aoi21_1 and flsl_oai21_1 chains with cell-driven held inputs fail at ss, -10 C and 85 C.
     - Moderate
     - Stated in Sizing, section Operating range.
     - None: no bench drives held inputs from cells.

Three-input cells
-----------------

The first round read the generator, the kit's rules and its LEFs, and ran two probes: the generator
on new circuit files for nand3, nand4, aoi21 and aoi22, and one Magic ``lef write`` of a Metal1 port
joined by Via1 to a Metal2 strip. Findings 10 to 14 come from it. The plan then put every cell with
three or more inputs on two rows split by input polarity (GULLS architecture, section Cells with
three or more inputs). The second round checked that split with a placement probe in OpenROAD:
20 copies of a 14-site double-height dummy macro with four Metal2 jumpers each, placed among
20 sg13g2_inv_1 on the floorplan and power grid that ``flow/pnr.tcl`` builds. Findings 15 and 16
come from it.

Finding 4 of the first review and findings 13 and 14 are superseded. The four cross-row nets now
pass under the middle VDD rail in GatPoly through gaps in the middle NWell tie, and the rows are
split by input polarity, so no cell carries Metal2.

.. list-table::
   :header-rows: 1
   :widths: 12 32 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10. No cell with three or four inputs fits in 24 sites on one row
     - Counted with the generator's spacings (0.57 um for a functional column, 0.51 um for a
       contacted header or footer device, 0.51 or 0.39 um between groups), nand3 and nor3 take
       25 sites, aoi21 and oai21 about 26, and nand4, nor4, aoi22 and oai22 take 31. The 12 to 16
       sites the plan expected for aoi22 are fewer than the 19 of the drawn flsl_nand2_1.
     - Serious
     - Every cell with three or more inputs is double-height, with its rows split by input polarity
       (GULLS architecture, section Cells with three or more inputs).
     - Every cell with three or more inputs is double-height. The cell table in ``doc/cells.rst``
       gives the sites and rows of each cell, and the routed test block ``blocks/celltest`` places
       flsl_aoi21_1 and flsl_oai21_1 on FLSLDoubleSite rows.
   * - 11. Vertical Metal2 links add no horizontal room
     - In the group arrangement of nand3, five nets must get past the direct footer group, and a
       functional group leaves room for three (top link, bottom link and pin track). nand4 needs
       seven. Each extra crossing takes 1.7 to 2.3 um of horizontal Metal2 and blocks 4 to 5 Metal2
       tracks.
     - Serious
     - Single-height cells keep Metal1 as their only metal. Each row of a double-height cell holds
       the devices of one input polarity, so true and complement groups no longer alternate, and
       only the four cross-row nets pass the middle rail (in GatPoly since finding 15).
     - Single-height cells are Metal1 only and double-height rows are split by input polarity.
       ``scripts/gdscheck.py`` fails any cell that contains Metal2 or Via1, and flsl_aoi21_1 and
       flsl_oai21_1 pass drc, lvs and abutment in ``signoff run signoff/flsl.toml``.
   * - 12. One poly column per input through both rows brings the crossing back
     - An inverter drawn double-height with the direct rail in the lower row has A on the lower
       functional group and on the upper header (N band) and footer (P band). The VDD stem of that
       header and the VSS stem of that footer then cross each other and cross N_HI and N_LI.
     - Serious
     - The rows are split by input polarity instead of by rail, so no input crosses the middle rail.
       Only the four local nets that join the rows cross it, in GatPoly since finding 15 (GULLS
       architecture, section Cells with three or more inputs).
     - No input crosses the middle rail because the rows are split by input polarity. The drc, lvs
       and abutment checks of ``signoff run signoff/flsl.toml`` on the drawn flsl_aoi21_1 and
       flsl_oai21_1.
   * - 13. Magic writes Metal2 joined to a pin into the pin (superseded)
     - In the probe a plain ``lef write`` put the Metal2 strip under the PORT of the pin as a LAYER
       Metal2 shape, and ``lef write -pinonly`` moved it to OBS. The generator called ``lef write``
       without the option, and the LEF clean-up removed only GatPoly.
     - Serious
     - Superseded, because no cell carries Metal2. The fix was ``lef write -pinonly``, with a pin
       check that fails any pin shape off Metal1 and any layout Metal2 missing from OBS.
     - Superseded. ``scripts/lefcheck.tcl`` still fails a LEF with a pin shape on any layer but
       Metal1 (``tests/lefcheck.test``), and the suite runs it on every committed LEF.
   * - 14. A jumper over an input pin takes one of its two access points (superseded)
     - Each pin bar at y = 2.94 holds exactly two access points, and a Metal2 jumper on either of
       their tracks leaves one. The next track is free (0.235 um against 0.21 um for M2.b).
     - Minor
     - Superseded, because no cell carries Metal2. The fix kept jumpers off the access points of
       the pin track and lengthened a crossed bar by one track.
     - Superseded. The pins of the committed LEFs hold two access points each
       (``scripts/lefcheck.tcl`` on every committed LEF).
   * - 15. Via1 stacks of the power grid short Metal2 jumpers to VDD
     - Every VDD rail of a block with double rows is a middle rail. Where a Metal4 strap crosses
       one, pdngen places a 1 x 3 Via1 array on a 1.02 x 0.29 um Metal2 pad without regard to cell
       OBS. In the probe 6 jumpers in 4 of the 20 macros overlapped a pad (in cell d12 the jumper
       at x = 19.58 to 19.78 lies inside the pad at x = 19.29 to 20.31, y = 41.58), and detailed
       routing reported no violation. The merged shapes tie N_HD, N_LD, N_HI or N_LI to VDD. Only
       routed LVS finds this, and only where a cell sits under a strap.
     - Serious
     - The four cross-row nets pass under the middle rail in GatPoly through gaps in the middle
       NWell tie, and no cell contains Metal2 (GULLS architecture, section Cells with three or more
       inputs).
     - The routed LVS of ``blocks/celltest``, in which one double-height cell is placed so that a
       Metal4 strap crosses its middle rail over a GatPoly crossing.
   * - 16. The pSD bands and the template check handle one row only
     - ``scripts/psd_bands.py`` adds only the lower bands to a 7.56 um high cell, so the upper row
       keeps the pSD that Magic derives, which gave 12 pSD.b markers next to sg13g2_inv_1.
       ``scripts/gdscheck.py`` refuses any cell that is not 3.78 um high.
     - Minor
     - Both scripts take the number of rows from the prBoundary and mirror the bands, rails and
       NWell about each row line, which gives VSS, VDD and VSS rails for two rows.
     - ``scripts/psd_bands.py`` and ``scripts/gdscheck.py`` take the row count from the
       prBoundary. Double-height cases in ``tests/gds.test``, and the abutment check of
       ``signoff run signoff/flsl.toml``.

The second round found no fault in the following.

- ``initialize_floorplan -additional_sites FLSLDoubleSite`` starts double rows on R0 base rows only
  and alternates R0 and MX, so both outer rails of a double-height cell are VSS. The macro must
  declare SYMMETRY X for this.
- The NWell from 1.75 to 5.81 um equals the union of a kit row in R0 and one in MX, and the pSD
  bands match the kit's.
- 7.56 um is 18 Metal1 pitches, so the tracks of the mirrored row stay on the grid.
