Blocks
======

The routed test block
---------------------

celltest is a small structural block (``blocks/celltest/celltest.v``) that places every row cell
beside kit cells and routes it, so that signoff's routed check can run DRC and LVS on the cells in
a block. Three kit flip-flops register the inputs ``in_a``, ``in_b`` and ``in_c``, and each drives
the two rails of its net from Q and Q_N.

Chain X computes ``~(a & b | c)`` with a NAND, an inverter, an AOI21, a NOR and a second AOI21.
Chain Y computes ``a & (b | c)`` with a NOR, an inverter, an OAI21, a NAND, a second inverter and
a second OAI21. Each AOI21 and OAI21 stage takes terms that its chain already holds, so the chain's
function is kept to the end. A stage that needs the complement of a signal takes its pair with the
rails swapped (x_nor takes p2_n on A). Chain Z is the NAND of both chain outputs. The three
results are registered again and leave on ``out_x``, ``out_y`` and ``out_z``. The Y_N of z_nand
has no load, and every other FLSL output drives the next cell's pair.

=================  =======================================================  =======  ======================
Master             Kind                                                     Count    Instances
=================  =======================================================  =======  ======================
sg13g2_dfrbp_1     kit flip-flop with reset                                 6        reg_a..c, reg_x..z
flsl_inv_1         FLSL inverter                                            3        x_inv, y_inv0, y_inv1
flsl_nand2_1       FLSL NAND                                                3        x_nand, y_nand, z_nand
flsl_nor2_1        FLSL NOR                                                 2        x_nor, y_nor
flsl_aoi21_1       FLSL AND-OR-invert ``~(A1 & A2 | B1)``, double-height    2        x_aoi0, x_aoi1
flsl_oai21_1       FLSL OR-AND-invert ``~((A1 | A2) & B1)``, double-height  2        y_oai0, y_oai1
sg13g2_inv_1       kit clock inverter, in the netlist                       1        clk_inv0
sg13g2_inv_2       kit clock inverter, in the netlist                       1        clk_inv1
sg13g2_buf_4       kit buffer, added by CTS                                 3
sg13g2_fill_1, _2  kit fill                                                 16, 599
=================  =======================================================  =======  ======================

=========  =========  ==========================
Port       Direction  Use
=========  =========  ==========================
clk        input      clock
rst_n      input      asynchronous reset, low
in_a..c    input      data
out_x..z   output     registered results
VDD, VSS   inout      Metal4 straps
=========  =========  ==========================

A new row cell joins with one instance line in ``celltest.v``. The flow reads the LEF and GDS of
every ``flsl_`` master that the netlist uses, and ``make block`` depends on every cell of
``CELLS``. The test ``flow-1.5`` fails while the netlist leaves a cell of ``CELLS`` out.

Double-height cells
-------------------

flsl_aoi21_1 and flsl_oai21_1 are 16.32 um wide on FLSLDoubleSite (0.48 x 7.56 um). VSS runs on
both outer rails and VDD on the middle rail at y = 3.78 um. The lower row holds every device that
a true input gates and the upper row every device that a complement gates, so no input crosses
the middle rail. Only the four local nets that join the rows (N_HD, N_LD, N_HI and N_LI) cross
it, in GatPoly through gaps in the middle NWell tie. In both cells as now drawn these crossings
are centred at 1.005, 7.725, 8.115 and 15.315 um from the left edge, as read from the GatPoly of
the built GDS where it crosses y = 3.78 um.

When a master of the netlist uses a site other than CoreSite, ``flow/pnr.tcl`` passes that site
to ``initialize_floorplan`` with ``-additional_sites``. OpenROAD then starts a double row on every
R0 row of CoreSite and alternates R0 and MX, so both outer rails of a double row are VSS. The
celltest core holds 16 CoreSite rows and 8 FLSLDoubleSite rows.

Where a Metal4 strap crosses a middle VDD rail, pdngen places a Via1 array on a Metal2 pad
without regard to the cell's OBS (Design review, finding 15). The crossings are in GatPoly and
the cells hold no Metal2, so the pad has nothing to short. Only routed LVS would find such a
short, and only where a cell sits under a strap. Two instances are therefore given fixed places
through ``fixed_placements`` in ``blocks/celltest/config.tcl``, both mirrored (MY) on R0 double
rows. x_aoi1 is placed so that the VDD strap at x = 20.28 um covers two of its crossings, which
lie under the Metal2 pad of the strap's Via1 array in the block's GDS. y_oai1 lies across the VSS
strap at x = 30.28 um, between its crossings at 25.005 and 32.205 um, so none of its crossings is
covered. The placer put x_aoi0 and y_oai0 on MX double rows.

========  ============  ===========  ===============================
Instance  Corner (um)   Orientation  Crossings under a Metal4 strap
========  ============  ===========  ===============================
x_aoi1    12.00, 22.68  MY           7.725 and 8.115 (VDD)
y_oai1    24.00, 37.80  MY           none
========  ============  ===========  ===============================

The flow refuses a fixed placement that is off whole sites and rows, names an instance twice or
has an orientation other than R0, MX, MY or R180. After the floorplan it places each instance
with ``place_inst -status FIRM``, so that global and detailed placement leave it alone. It then
requires a row of the cell's own site at that corner and an orientation that keeps the row's
rails (R0 or MY on an R0 row, MX or R180 on an MX row). This row check is done in the script
because ``check_placement`` accepts a fixed cell whose rails are swapped against its row. After
fill the run stops if a fixed instance has left its corner or orientation.

``crossing_offsets`` in the same file gives each crossing as an offset from the left edge of the
cell as drawn. Before the floorplan the run stops unless each entry names a double-height
instance and lies inside its width. At the end each offset is turned into a die x (counted from
the right edge for MY and R180), and a ``figure: crossing`` line names the Metal4 straps that
cover that point on the middle rail.

Building
--------

``make block`` runs ``flow/pnr.tcl`` in OpenROAD for each block and writes
``build/block/celltest/6_final.odb``, ``6_final.def``, ``6_final.v``, ``6_final.gds`` and the
log ``pnr.log``. It can also be run on its own::

    BLOCK=celltest openroad -exit -no_init flow/pnr.tcl

The block's settings are in ``blocks/celltest/config.tcl`` (utilization, margins, placement
density, clock, power straps, cores, fixed placements and crossing offsets). ``CORES`` in the
environment overrides the core count. The script is the same for every block of ``blocks/``. It
does the following:

- reads the kit's technology and cell LEF, ``lef/flsl_sites.lef``, the built LEF of each FLSL
  master, the kit's typical 1.2 V Liberty and the netlist. The FLSL cells have no Liberty yet, so
  nothing is timed and placement is not timing driven.
- checks the fixed placements and the crossing offsets.
- sizes the core from the cell area and the utilization, on CoreSite and any other site that a
  master uses, with margins of whole sites and rows, and makes tracks with the template's
  pitches (Metal2 x = k * 0.48, Metal1 and Metal3 y = k * 0.42). Metal4 and Metal5 use the
  pitches of the ORFS ihp-sg13g2 platform.
- places the pins on Metal2 and Metal3, then the fixed instances, and builds the power grid from
  Metal1 rails on the rows and Metal4 straps that reach the die edge and serve as the VDD and VSS
  pins. No tap cells are placed, because every kit and FLSL cell has its own tie strips.
- runs global and detailed placement, then clock tree synthesis from kit buffers under the
  netlist's two clock inverters, and legalizes again.
- routes on Metal2 to Metal5 (at most 50 congestion iterations and 64 detailed routing
  iterations) and stops with an error if the router leaves any violation.
- fills the rows with sg13g2_fill_1 and sg13g2_fill_2 only.
- streams the DEF to GDS with KLayout (``flow/def2gds.py``), replacing each cell's LEF view with
  its GDS from the kit or ``build/gds``. Each port name is written on the drawn metal (x/0) as
  well as on the map's text datatype. A cell with no GDS stops the run.
- prints the core and die size, the instance count of each master, the crossing lines and its
  own run time as ``figure:`` lines.

A second run of the script on four cores wrote the same DEF as the run on two cores.

Results
-------

The figures are from one ``make -j8 all`` on a clean clone of commit df34761, which routed the
block on the two cores that ``config.tcl`` sets. They are the ``figure:`` lines and the router's
report in ``pnr.log``.

============================  ==================================================
Figure                        Value
============================  ==================================================
Core                          57.12 x 60.48 um (3454.62 um2)
Rows                          16 of CoreSite, 8 of FLSLDoubleSite
Die                           67.68 x 75.60 um (5116.61 um2)
Instances                     23 logic and clock cells, 615 fill
Wire length                   1313 um (653 um Metal2, 659 um Metal3), 202 vias
Detailed routing violations   0
Run time of ``flow/pnr.tcl``  8.3 s on 2 cores
============================  ==================================================

The same run printed these crossings. The y is the middle VDD rail of each instance.

========  ===========  ======  =====  ==============
Instance  Offset (um)  x (um)  y      Under
========  ===========  ======  =====  ==============
x_aoi1    1.005        27.315  26.46  no strap
x_aoi1    7.725        20.595  26.46  Metal4 VDD
x_aoi1    8.115        20.205  26.46  Metal4 VDD
x_aoi1    15.315       13.005  26.46  no strap
y_oai1    1.005        39.315  41.58  no strap
y_oai1    7.725        32.595  41.58  no strap
y_oai1    8.115        32.205  41.58  no strap
y_oai1    15.315       25.005  41.58  no strap
========  ===========  ======  =====  ==============

The routed check of ``signoff run signoff/flsl.toml`` judges that the block uses every row cell
as now drawn and that it passes DRC and LVS. It does not check the block's timing, antennas or
density. On the build above, ``signoff run signoff/flsl.toml --only routed`` found all five FLSL
cells as now drawn, 470 matching devices in LVS and no violation in the kit's KLayout deck::

    PASS  routed       7 of 7 items passed, 10 s
    SIGNOFF PARTIAL flsl (not signed off): 1 passed; not run: lock, drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec, rebuilt, goals, faults

The flow draws no density fill, so the kit's global density rules (M1.j to M5.j, TM1.c, TM2.c,
AFil.g and GFil.g) are open for this GDS, as ``gulls:block:celltest_fill`` on the pending list
records. Timing and antennas are not checked on this block.
