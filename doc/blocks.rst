Blocks
======

The routed test block
---------------------

celltest is a small structural block (``blocks/celltest/celltest.v``) that places every row cell
beside kit cells and routes it, so that signoff's routed check can run DRC and LVS on the cells in
a block. Three kit flip-flops register the inputs ``in_a``, ``in_b`` and ``in_c``, and each drives
the two rails of its net from Q and Q_N. Two FLSL chains compute ``~(a & b | c)`` and
``a & (b | c)``, and a third stage takes the NAND of both chain outputs with their complements. The
three results are registered again and leave on ``out_x``, ``out_y`` and ``out_z``. The Y_N of
that last stage has no load, and every other FLSL output drives the next cell's pair.

====================  ==================================  =====
Instance              Kind                                Count
====================  ==================================  =====
sg13g2_dfrbp_1        kit flip-flop with reset            6
flsl_inv_1            FLSL inverter, also a rail buffer   3
flsl_nand2_1          FLSL NAND                           3
flsl_nor2_1           FLSL NOR                            2
sg13g2_inv_1          kit clock inverter, in the netlist  1
sg13g2_inv_2          kit clock inverter, in the netlist  1
sg13g2_buf_4          kit buffer, added by CTS            3
sg13g2_fill_1, _2     kit fill                            10, 281
====================  ==================================  =====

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

Building
--------

``make block`` runs ``flow/pnr.tcl`` in OpenROAD for each block and writes
``build/block/celltest/6_final.odb``, ``6_final.def``, ``6_final.v``, ``6_final.gds`` and the
log ``pnr.log``. It can also be run on its own::

    BLOCK=celltest openroad -exit -no_init flow/pnr.tcl

The block's settings are in ``blocks/celltest/config.tcl`` (utilization, margins, placement
density, clock, power straps and cores). ``CORES`` in the environment overrides the core count.
The script is the same for every block of ``blocks/``. It does the following:

- reads the kit's technology and cell LEF, ``lef/flsl_sites.lef``, the built LEF of each FLSL
  master, the kit's typical 1.2 V Liberty and the netlist. The FLSL cells have no Liberty yet, so
  nothing is timed and placement is not timing driven.
- sizes the core from the cell area and the utilization, on CoreSite, with margins of whole sites
  and rows, and makes tracks with the template's pitches (Metal2 x = k * 0.48, Metal1 and Metal3
  y = k * 0.42). Metal4 and Metal5 use the pitches of the ORFS ihp-sg13g2 platform.
- places the pins on Metal2 and Metal3, and builds the power grid from Metal1 rails on the rows
  and Metal4 straps that reach the die edge and serve as the VDD and VSS pins. No tap cells are
  placed, because every kit and FLSL cell has its own tie strips.
- runs global and detailed placement, then clock tree synthesis from kit buffers under the
  netlist's two clock inverters, and legalizes again.
- routes on Metal2 to Metal5 (at most 50 congestion iterations and 64 detailed routing
  iterations) and stops with an error if the router leaves any violation.
- fills the rows with sg13g2_fill_1 and sg13g2_fill_2 only.
- streams the DEF to GDS with KLayout (``flow/def2gds.py``), replacing each cell's LEF view with
  its GDS from the kit or ``build/gds``. Each port name is written on the drawn metal (x/0) as
  well as on the map's text datatype. A cell with no GDS stops the run.

No step draws random numbers. Two runs, on two and on four cores, wrote the same DEF.

Results
-------

The figures are from one ``make block`` run on two cores, with the cells built from commit
afc0444.

============================  ===============================================
Figure                        Value
============================  ===============================================
Core                          39.84 x 41.58 um (1656.55 um2), 11 rows
Die                           50.40 x 56.70 um (2857.68 um2)
Instances                     19 logic and clock cells, 291 fill
Wire length                   754 um (386 um Metal2, 368 um Metal3), 148 vias
Detailed routing violations   0
Run time of ``make block``    10.4 s on 2 cores
============================  ===============================================

``signoff run`` with the ``[routed]`` table below passed the routed check in 15 s. It found the
three cells as now drawn, 324 matching devices in LVS and no violation in the kit's KLayout deck::

    [routed]
    odb = "build/block/celltest/6_final.odb"
    gds = "build/block/celltest/6_final.gds"

The kit's ``run_drc.py --mp=4`` on ``6_final.gds`` found no violation with ``--no_density``
(58 s). The full deck (61 s) adds only the global minimum densities of Metal1 to Metal5,
TopMetal1, TopMetal2, Activ and GatPoly (M1.j to M5.j, TM1.c, TM2.c, AFil.g, GFil.g), because
the flow draws no density fill. Timing and antennas are not checked on this block.
