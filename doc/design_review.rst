Design review
=============

The plan (GULLS architecture) was reviewed once, before any design work. The review was split by
kind of failure, with a separate engineer for each kind: ordinary operation, limits and mode
changes, and budgets. Each kind was followed across the whole design with short ngspice, Yosys and
OpenROAD probes on schematic netlists at the start widths (W_NL = W_PL = 0.15 um, W_NH = W_PF = 0.30 um,
L = 0.13 um). The plan was changed as each fix below says.

A second set of cases came later from reading the plan and the specification. No simulation was run
for them.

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
     - Chain regeneration bench over the stated temperature range, with the -40 C and 0 C runs kept
       as listed misses. Not built yet, on the pending list.
   * - 2. 1.2 V is not an operating point
     - At tt 1.2 V 25 C the settled levels are 0.33 and 0.72 V, outside the 20/80 % slew thresholds.
       At ss 1.08 V 25 C the high level is 0.48 V, below VDD/2.
     - Serious
     - Liberty, logic and arcs only at the V_opt corners (0.30 V until the sweep sets V_opt). 1.2 V
       remains a DC leakage point. Levels and slew thresholds come from the settled 20-stage chain.
     - ``signoff`` logic and arcs checks at the V_opt corners, and a 1.2 V DC leakage bench. Both
       not built yet, on the pending list.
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
       tighter tolerances and 7 % with a tenfold smaller maximum step (10 us base); those two cases
       are listed misses until the chain bench, on the pending list, sets its step from the stage
       delay.
   * - 4. Inputs of double-height cells cannot cross the middle rail
     - Every input of a double-height aoi22 gates devices in both rows. Metal1 across the VDD rail
       shorts, poly across the NWell tie forms a device, and OpenROAD routes to only one piece of a
       split pin, so the other row floats.
     - Serious
     - One poly column per input runs through both rows and passes under the middle VDD rail through
       a gap in the middle NWell tie. aoi22 and oai22 are expected to stay single-height.
     - Double-height template in ``doc/template.rst``. Routed LVS of a test block with the first
       double-height cell, not built yet, on the pending list.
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
     - Not built yet. The rule is recorded on the pending list.
   * - 2. Input levels for delay and leakage are undefined
     - The settled levels are not the rails (0.002 and 0.290 V at tt 0.30 V 25 C), and the plan does
       not say which levels a table point or a leakage state applies.
     - Moderate
     - The settled rising and falling edges of the chain are recorded per corner as a pair, with
       their skew and levels, and used unscaled for delay. Leakage inputs are held at the settled
       levels of that supply.
     - Not built yet. The rule is recorded on the pending list.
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
     - Not built yet. The rule is recorded on the pending list.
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
