Sizing
======

Chain bench
-----------

The chain bench ``bench/chain.tcl`` measures one central cell in a chain of its own kind, on the
netlists that ``signoff extract signoff/flsl.toml`` writes to ``build/extracted``. The chain has
20 measured stages and one more at the end, so that the last measured stage is loaded like the
others. The Y and Y_N of stage n drive the switching input of stage n + 1 and its complement.
Ideal sources hold the other inputs of every stage in the cell's weakest input state, and every
output pair drives FLSL loads up to the fanout limit (3 by default, counting the next stage).

Weakest input states
~~~~~~~~~~~~~~~~~~~~

For a switching input and a state of the held inputs, we count the devices in series that carry
each of the four output edges. Y falls through the direct pull-down and the direct footer, and
rises through the direct pull-up and the direct header. Y_N rises through the inverted pull-up and
the inverted header, and falls through the inverted pull-down and footer. Devices in parallel that
conduct together count as one over the sum of their inverse counts, so two single devices count
as 0.5. A state must switch all eight networks, and the weakest state has the highest sum. Ties
go to the input named first in ``cells/CELL.tcl``, then to the first held state in a binary
count with the first held input as the high bit. The switching input of each cell is chosen by
the same rule.

============  =========  ===========  ========  ========  =========  =========  ===
Cell          Switching  Held         Y falls   Y rises   Y_N rises  Y_N falls  Sum
============  =========  ===========  ========  ========  =========  =========  ===
flsl_inv_1    A                       1 + 1     1 + 1     1 + 1      1 + 1      8
flsl_nand2_1  A          B = 1        2 + 2     1 + 1     2 + 2      1 + 1      12
flsl_nor2_1   A          B = 0        1 + 1     2 + 2     1 + 1      2 + 2      12
flsl_aoi21_1  A1         A2 = 1,      2 + 2     2 + 2     2 + 2      2 + 2      16
                         B1 = 0
flsl_oai21_1  A1         A2 = 0,      2 + 2     2 + 2     2 + 2      2 + 2      16
                         B1 = 1
============  =========  ===========  ========  ========  =========  =========  ===

Each pair is the functional network first and the header or footer second. The table is written
in the bench, and tests chainbench-2.1 to 2.5 derive it again from the circuit files. In
flsl_nand2_1 and flsl_nor2_1, A and B tie at 12, and in the double-height cells A1 and A2 tie at
16, so the first input is taken. B1 reaches only 12 in either cell.

Loads
~~~~~

The loads are instances of the heaviest input pair of the library, the pair whose devices have the
largest gate area (the sum of W x L over the devices that the pin and its complement gate in the
extracted netlist). At the start sizes every input pair of the five cells gates the same
0.234 um2, a functional NMOS and PMOS and a header and a footer on each pin. The wiring
capacitance of the pair in the same netlist then decides. That is B of flsl_nor2_1, with 3.68 fF
on B and B_N, ahead of A1 of flsl_aoi21_1 and flsl_oai21_1 with 3.52 fF. The load's other input
is held in the state that the rule above picks for B (A low, A_N high), so every load switches
with the chain. At the chosen sizes every pair gates 0.534 um2 and the load is A1 of
flsl_aoi21_1, its other inputs held as in the table above (test chainbench-9.2). At fanout 3 each output pair drives two loads besides the next stage, and the
end stage carries the same two loads.

Stimulus and time step
~~~~~~~~~~~~~~~~~~~~~~

Ideal sources drive the first stage. A short run of four stages and the end stage, with the same
loads, first estimates the stage delay as half the time from stage 2 to stage 4 passing VDD/2,
which is the mean of a falling and a rising stage. That run is repeated ten times longer, at most
three times, until stage 4 has switched. The chain run then takes its settings from this delay.

=================  ==================================================================
Setting            Value
=================  ==================================================================
Maximum step       stage delay / 30
Start              DC operating point, then 300 maximum steps to the rising edge
Input edges        rail to rail in 0.1 stage delay, rising first and falling second
Hold               3 chain delays after each edge, a chain delay being 21 stage delays
Simulator options  ``[spice] options`` of ``signoff/flsl.toml``, one ngspice thread
=================  ==================================================================

Settle test
~~~~~~~~~~~

The levels count as settled when the last 200 samples of Y and of Y_N at stage 20 lie within
0.1 % of VDD of each other. This is tested before the rising edge, before the falling edge and at
the end of the run. If any window fails, the run is repeated with both holds doubled, at most
three times, and a chain that has still not settled fails with an error that names the windows.
Every run of the table below settled in its first run.

With these values the stage delays hold still. On the 20-stage inverter chain at tt 0.30 V 25 C,
ten times lower abstol and chgtol moved none of the 44 stage delays (stages 5 to 15, both rails,
both edges) by more than 0.07 %, and a ten times smaller maximum step moved none by more than
0.31 %. T_f and T_r moved by 0.1 % at most. Tests chainbench-10.4 and 10.5 hold the same within
1 % on a chain of 10 stages (stages 3 to 7 measured, T_f and T_r at stage 5). Since they judge
delays only, their runs and the reference are held for two chain delays after each edge with the
settle band widened to half of VDD, and keep one stage delay estimate; this keeps the tests
within the time of CI. The other chain tests run the 10-stage chain held for four chain delays,
and the 20-stage chains run in sign-off.

Figures
~~~~~~~

The bench prints its figures as ``name = number`` lines.

==========  =========================================================================
Figure      Meaning
==========  =========================================================================
low_end     settled low level at stage 20 over VDD, the higher of Y and Y_N
high_end    settled high level at stage 20 over VDD, the lower of Y and Y_N
low_mid     the same low level at stage 10
high_mid    the same high level at stage 10
regen_low   low_mid - low_end, at least 0 where the low level holds along the chain
regen_high  high_end - high_mid, at least 0 where the high level holds
tpd_fall    mean VDD/2 stage delay in s of the falling outputs, stages 5 to 15, both
            rails and both edges
tpd_rise    the same for the rising outputs
t_f         the paper's T_f at stage 10 in s
t_r         the paper's T_r at stage 10 in s
t_delay     the mean of t_f and t_r
settled     1 when the settle test passed
==========  =========================================================================

T_f runs from the input I[n] of stage 10 crossing its own N_LD[n] to the output Q[n] crossing
N_HD[n+1] of the next stage, on the edge where I[n] rises. T_r is its mirror on the inverted
rail, from I_N[n] crossing N_LI[n] to Q_N[n] crossing N_HI[n+1]. The crossings are where the two
sampled waveforms meet, by straight lines between samples. ``bench/paper_delay.py`` reads T_f
again from the same waveform file with its own parabolic interpolation, and test chainbench-10.6
holds the two within 2 %. On the inverter chain at tt they differ by 0.03 %.

Where a chain loses swing, a falling stage can pass VDD/2 before its slowly rising input does,
and tpd_fall turns negative. This is the case at ss for every cell below. T_f and T_r stay
defined there, because they follow the internal nodes.

``chainbench::run`` takes a dictionary of the cell, the netlist folder or files, the process
section or a model header, vdd, temp, stages, fanout, the run folder and the simulator options,
and returns the figures. ``chainbench::leakage`` returns the static power of one cell alone, its
pin pair held at the settled levels of stage 20 in each of its two states, from one operating
point run, with both states and their mean. Each state has its own supply, held-input and pin
sources, and its power is the sum of V x I over all of them, so the gate current that the
inputs draw counts as well; the input sources' share is given apart (inputs_high, inputs_low).
With t_delay the mean gives the paper's leakage-delay product. Test chainbench-10.8 reads the
power of one state again from a deck written in the test, with a single supply for the cell and
the sum of the source currents that ngspice prints, and holds the two within 1 %.

Sign-off
~~~~~~~~

Run by signoff, ``tclsh bench/chain.tcl CELL`` builds its decks from ``$SIGNOFF_HEADER`` (models
and temperature) and ``$SIGNOFF_NETLIST`` and works in ``$SIGNOFF_DIR``. signoff writes into
``$SIGNOFF_NETLIST`` only the cells that a bench lists, and the loads come from another cell, so
a bench must list all five. The rows bound low_end at 0.30 at most, high_end at 0.70 at least,
and regen_low and regen_high at -0.001 at least, the settle band: at tt both margins come out
negative by up to 5.3e-5 of VDD (table below), inside the band.

The benches are not in ``signoff/flsl.toml`` on main yet (section Corners and levels, and
``signoff/pending``, gulls:bench:chain).

Figures at the start sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~

These figures were printed by ``signoff run signoff/flsl.toml --only spec`` after
``make -j4 all`` and ``signoff extract signoff/flsl.toml``, in a working copy whose
``signoff/flsl.toml`` held one ``[[bench]]`` a cell and the rows above. Levels are fractions of VDD and
times are in us. CPU is the analysis time in s that ngspice reports for the estimate and chain runs of a
bench together. The ten runs shared the machine with other jobs, so chains of the same size took
from 231 to 456 s.

============  ======  =======  ========  =======  ========  ========  ========  ======  ======  =======  ===
Cell          Corner  low_end  high_end  low_mid  high_mid  tpd_fall  tpd_rise  t_f     t_r     t_delay  CPU
============  ======  =======  ========  =======  ========  ========  ========  ======  ======  =======  ===
flsl_inv_1    tt      0.0102   0.9441    0.0101   0.9441    98.8      575.1     283.7   243.5   263.6    368
              ss      0.0383   0.6164    0.0384   0.6353    -11627    30031     5527    4591    5059     339
flsl_nand2_1  tt      0.0219   0.9030    0.0218   0.9030    108.1     725.6     337.7   292.7   315.2    416
              ss      0.0731   0.5970    0.0729   0.6116    -17183    39106     4029    3356    3692     401
flsl_nor2_1   tt      0.0221   0.9027    0.0220   0.9027    97.2      720.9     309.6   285.9   297.8    424
              ss      0.0739   0.5962    0.0737   0.6106    -17619    39035     3148    2888    3018     400
flsl_aoi21_1  tt      0.0280   0.8868    0.0279   0.8869    115.7     940.2     370.4   368.1   369.3    456
              ss      0.1019   0.5888    0.1016   0.6008    -24737    51343     819.0   1223    1021     435
flsl_oai21_1  tt      0.0278   0.8867    0.0277   0.8867    115.7     939.6     385.7   353.0   369.4    256
              ss      0.1013   0.5886    0.1010   0.6006    -24733    51325     1302    759.5   1031     231
============  ======  =======  ========  =======  ========  ========  ========  ======  ======  =======  ===

The tt corner is 0.30 V and the ss corner 0.27 V, both at 25 C. Every ss chain loses its high
level along the chain (regen_high from -0.012 to -0.019) and ends below 0.70 of VDD, so the
high_end and regen_high rows fail there. At ss the low level also rises along the chain
(regen_low down to -2.5e-4), except in flsl_inv_1. At tt both margins are negative by at most
5.3e-5 of VDD (16 uV), well inside the settle band, so every regen row would fail at tt as well.

Limits
------

The limits are fixed in ``study/limits.tcl`` before any sweep and are not moved during or after
the study.

=====================  ===================================================================
Limit                  Value
=====================  ===================================================================
T_lim                  0 C, the temperature down to which an accepted point regenerates
fanout limit           3 FLSL inputs on every stage output, the next stage counted
regeneration           both levels of the last measured stage at least 20 % of VDD away from
                       VDD/2, and neither worse than at the middle stage (by more than 0.1 %
                       of VDD)
acceptance corner      ss at 0.9 times the candidate supply and T_lim
chain                  20 measured stages, every cell in its weakest input state
=====================  ===================================================================

A supply or size point is accepted only if the chains of all five central cells regenerate at
the acceptance corner. The levels for acceptance come from an operating point of the whole
chain in both input states (``study/job.tcl levels``), which starts from the ideal levels of
every stage; the transient chain bench gives the delays and the settled levels at the typical
corner.

Size points
-----------

Every size point is built in a worker tree of its own under ``build/study/points``: the sources
are copied, ``cells/sizing.tcl`` is written for the point, ``make schematics layout`` draws the
cells and ``signoff extract signoff/flsl.toml`` writes their netlists (``study/point.tcl``). A
point takes about 13 s to build. Jobs run in their own processes, six at a time by default
(``study/pool.tcl``), each ngspice run with one thread in a run folder of its own under
``build/study/runs``.

Running the study
-----------------

``make study`` runs the four steps in turn with ``tclsh study/study.tcl STEP`` (vopt, widths, map,
recheck), outside CI. Each step first builds its size points, then runs the acceptance jobs (the
chain operating points at ss, 0.9 times the supply and T_lim, or the T_min job), and runs the
transient chain of the inverter at tt and 25 C only where a supply or point is accepted, since no
other can be picked and the transient takes ten times as long. A chain job runs the chain bench
with one hold extension at most; a chain that does not settle, stops at its count of time points
(twice the span over the maximum step) or whose ngspice run fails is a row of the results with a
note, not a failed step. A levels run whose folder holds the same deck and its output is read
again instead of being run, so a step can be restarted. Every step writes a CSV file to
``study/results`` and the same rows as an RST table to ``doc/sizing_STEP.rst``, each with a first
line naming the command that wrote it.

The runs below were made in a clone of this tree on the 8-core machine of this project, with one
ngspice thread a run and four to eight jobs at a time, and figures are copied from the files the
steps wrote.

Step 1, V_opt
-------------

The first point has the start widths and lengths of the functional devices (0.15/0.13 um),
headers of 0.60/0.50 um (W/L) and footers of 0.60/0.13 um, because the start sizes collapse at
T_lim. The LDP is the mean static power of one inverter in its two settled states times T_delay
of the inverter chain at tt and 25 C. The power is the sum of V x I over all the sources of the
cell, its held and switched inputs included (``chainbench::leakage``), with the inputs at the
settled levels of stage 20; the inputs column is the input sources' share.

.. include:: sizing_vopt.rst

The table was written by ``tclsh study/study.tcl vopt 4``. V_opt is **0.30 V**, the least LDP
(5.62e-18 J) among the accepted supplies 0.20 to 0.35 V. T_delay hardly changes over the
accepted supplies (116 to 110 us), while the static power falls from 78 fW at 0.20 V to 50 fW at
0.30 V and rises again at 0.35 V, where the input sources' share has grown from 10 to 27 fW.

From 0.45 V on, a chain at ss, 0.9 times the supply and 0 C no longer regenerates; the cell named
is the first of the five, in the order inv, nand2, nor2, aoi21, oai21, whose chain fails. At
0.40 V every chain regenerates, but the tt chain run of the inverter stalled: in two runs the
simulated time stayed at 6.06977 ms, 0.30 ms after the second input edge, for more than five
minutes of CPU while the first 6.07 ms had taken three, and the run was ended from outside after
554 s, so 0.40 V has no LDP and is not accepted. Its LDP is not needed for the pick to be
right only if it lies above 5.62e-18 J; the trend from 0.30 to 0.35 V (power up 5 %, T_delay down
1 %) points that way, but 0.40 V was not measured.

The step's own pick then stopped on an error in ``pick::least``, which asked every row for an
LDP, refused ones too; it was fixed (tests study-4.4 and 4.4a), and the later steps take V_opt
from ``study/results/vopt.csv`` with the fixed pick.

Step 2, W_NL and W_PL
---------------------

At V_opt, with the first point's headers and footers and lengths of 0.13 um, the functional
widths W_NL and W_PL run over 0.15, 0.20, 0.30 and 0.45 um.

.. include:: sizing_widths.rst

The step was run beside step 1, at 0.30 V, through the same procedure as ``tclsh study/study.tcl
widths`` (``study::widths 0.30 widths``, started from a script before step 1 had finished, once
its finished chains had given 0.30 V the least LDP); step 1 then picked 0.30 V. Every point with
W_PL of 0.30 or 0.45 um is refused at ss, 0.27 V and 0 C: a wider functional PMOS lifts the low
level of the chains. The least LDP is at the start widths, **W_NL = W_PL = 0.15 um**; wider NMOS
changes the LDP by up to 12 %, wider PMOS by about 50 %. The lengths stay at 0.13 um, since no
run was made that could show a gain from longer functional devices.

Step 3, headers and footers
---------------------------

The map runs over W_NH of 0.30, 0.60, 1.20 and 2.40 um, L_NH of 0.13, 0.50 and 1.00 um and W_PF of
0.30, 0.60, 1.20 and 2.40 um (48 points), with the functional sizes of step 2, L_PF = 0.13 um and
V_opt = 0.30 V. A point's T_min job bisects the 5 C steps from 25 C down to -40 C from T_lim
(``pick::bisect``): at each temperature the chains of the five cells, double-height first, are
solved at ss and 0.27 V until one does not regenerate. A point is accepted when T_min is at most
T_lim = 0 C, and only accepted points get a tt chain and an LDP.

The step was started with ``tclsh study/study.tcl map 8`` and stopped unfinished after 38 of its
48 T_min jobs had started: the chain operating points of the wide headers at cold temperatures
took 150 to 450 s each, against about 20 s at the first point, and the step would have run past
the time of this release. The map step writes its tables only at its end, so it wrote none. The
rows below are what its finished jobs gave: the T_min of each point was printed by running
``tclsh study/job.tcl tmin`` again on the point, which read every chain operating point back from
the step's run folders without running one, and the tt chains were run by the same chain job
(``tclsh study/job.tcl chain``) into the folders that the step uses, from the point list of the
step, for the accepted points whose T_min was known; eight chains ended, one stalled in ngspice
(simulated time held at 7.87 ms for over 20 minutes, as at 0.40 V in step 1) and was ended from
outside, and two were stopped unfinished when the runs were ended for this release. The chain of
0.60/0.50 um headers with 0.60 um footers, the first point of steps 1 and 2, gave the same LDP as
step 1 at 0.30 V (5.617e-18 J), a check that the map's chain runs match step 1's. No point with W_NH = 2.40 um has a T_min, nor four others (0.60/1.00 um headers with
2.40 um footers, 1.20/0.50 um headers with 2.40 um footers, 1.20/1.00 um headers with 1.20 and
2.40 um footers).

=====  =====  =====  ==========  ========  =========  =========  =========
W_NH   L_NH   W_PF   T_min (C)   accepted  T_delay    power      LDP (J)
=====  =====  =====  ==========  ========  =========  =========  =========
0.30   0.13   any    above 25    no
0.30   0.50   0.30   0           yes       140.9 us   34.7 fW    4.89e-18
0.30   0.50   0.60   -10         yes       99.2 us    46.5 fW    4.61e-18
0.30   0.50   1.20   -5          yes       stalled
0.30   0.50   2.40   5           no
0.30   1.00   0.30   0           yes       154.9 us   35.8 fW    5.54e-18
0.30   1.00   0.60   -10         yes       108.6 us   47.4 fW    5.15e-18
0.30   1.00   1.20   -10         yes       88.6 us    69.6 fW    6.16e-18
0.30   1.00   2.40   -5          yes       87.7 us    112 fW     9.82e-18
0.60   0.13   any    above 25    no
0.60   0.50   0.30   0           yes       161.7 us   38.8 fW    6.28e-18
0.60   0.50   0.60   -10         yes       111.4 us   50.4 fW    5.62e-18
0.60   0.50   1.20   -10         yes       stopped
0.60   0.50   2.40   -5          yes       stopped
0.60   1.00   0.30   5           no
0.60   1.00   0.60   -5          yes       not run
0.60   1.00   1.20   -20         yes       not run
1.20   0.13   0.30   15          no
1.20   0.13   0.60   25          no
1.20   0.13   1.20   above 25    no
1.20   0.13   2.40   above 25    no
1.20   0.50   0.30   5           no
1.20   0.50   0.60   -10         yes       not run
1.20   0.50   1.20   -10         yes       not run
1.20   1.00   0.30   5           no
1.20   1.00   0.60   -5          yes       not run
=====  =====  =====  ==========  ========  =========  =========  =========

Header length is the strongest lever, as the design review found: no point with 0.13 um headers
is accepted, and at W_NH = 0.30 or 0.60 um none regenerates even at 25 C. Footers of 0.60 um or
wider gain 5 to 10 C over 0.30 um ones, up to 2.40 um footers, which lose 5 to 10 C again. Wider
headers cost LDP (6.28 against 4.89e-18 J at 0.60 against 0.30 um), and so do longer ones
(5.54 against 4.89e-18 J). The coldest point measured is W_NH = 0.60, L_NH = 1.00 and
W_PF = 1.20 um, with T_min = -20 C; its LDP was not measured.

Chosen sizes
------------

The chosen point is the least LDP among the measured accepted points: **W_NH = 0.30 um,
L_NH = 0.50 um, W_PF = 0.60 um** (L_PF = 0.13 um), with W_NL = W_PL = 0.15 um and 0.13 um
functional lengths. At V_opt its inverter chain has T_delay = 99.2 us and a mean static power of
46.5 fW from all sources (20.5 fW of it from the inputs), an LDP of 4.61e-18 J, and it has
T_min = -10 C. The cells are regenerated at these sizes: 22, 29, 30 and 34 sites wide
(flsl_inv_1, flsl_nand2_1, flsl_nor2_1, both double-height cells), 39.9, 52.6, 54.4 and 123.4 um2,
against 13, 19, 20 and 21 sites at the start sizes; the 0.50 um header length and the 0.60 um
footers, drawn as two fingers, take the extra sites. ``signoff run signoff/flsl.toml`` in a working
copy at these sizes, with the corners below, passed drc, lvs, pex, lef, original, rebuilt, routed,
abutment and logic on all five cells; it was stopped in its spec check. The CI run of this
release repeats those checks on a clean clone.

The generator tests hold widths, device lists and shapes of the start sizes as expected values,
so they name ``tests/cases/start_sizes.tcl`` in the FLSL_SIZING variable, which the generators
read in place of ``cells/sizing.tcl``; the tests that compare committed views with fresh ones
run at the committed sizes.

The pick stands on the measured points only: the
accepted point whose chain stalled, the seven accepted points without a chain and the sixteen
without a T_min could lie lower, and the repetition of step 1 at the chosen sizes
was not run. Both are on ``signoff/pending`` (gulls:study:map).

Operating range
---------------

At the chosen sizes T_min is -10 C at ss and 0.27 V. The T_min job of the point found the chains of
all five cells regenerating at 0 C and -10 C, every cell in its weakest input state and at fanout
3, and a chain failing at -15 C. In these chains, as in the chain bench, ideal sources drive the
held inputs of every stage. Chains of flsl_aoi21_1 and flsl_oai21_1 whose held inputs are driven by
cells of the library instead, as in a block, fail at ss and -10 C, at 0.27 V and at 0.30 V, and
they fail at ss, 0.27 V and 85 C. The range down to -10 C therefore holds only with held inputs on
ideal sources. Once a point regenerates at T_lim the T_min job runs no warmer temperature, so at ss
the range is stated up to 0 C only. At -40 C the chain operating points were solved at the map's
point with 0.30 um footers, one step narrower: those of flsl_inv_1 and flsl_nor2_1 collapse (low
and high level on the wrong sides of VDD/2) and those of the other three cells are left unsolved.
Those five -40 C runs of the chain bench are tests chainbench-11.1 to 11.5, listed as misses; the
transient runs themselves have not been made.

Corners and levels
------------------

``signoff/flsl.toml`` runs tt at V_opt = 0.30 V and 25 C, and ss at 0.9 V_opt = 0.27 V and
T_lim = 0 C. Five chain benches, one a cell, run the 20-stage chains on the extracted netlists at
both corners, and twenty spec rows bound low_end at 0.30 at most, high_end at 0.70 at least and
both regeneration margins at -0.001 at least (the study's slack of 0.1 % of VDD, the settle band).
With the cells at the map's point of 0.30/0.50 um headers and 0.30/0.13 um footers,
``signoff run signoff/flsl.toml --only spec`` in this tree passed all twenty rows; the slowest
chains took 790 s of ngspice time, the ten 6860 s, with eight at a time on eight busy cores.

=============  =============  ==============  ===================  ===================
Cell           low_end, tt    low_end, ss     high_end, tt         high_end, ss
=============  =============  ==============  ===================  ===================
flsl_inv_1     0.0120         0.182           0.998                0.978
flsl_nand2_1   0.0275         0.226           0.994                0.961
flsl_nor2_1    0.0274         0.227           0.994                0.959
flsl_aoi21_1   0.0339         0.263           0.994                0.956
flsl_oai21_1   0.0339         0.262           0.994                0.956
=============  =============  ==============  ===================  ===================

The benches and rows are not in ``signoff/flsl.toml`` on main: at the chosen sizes (0.60 um
footers) their run was stopped unfinished, and they were not added before the release's CI run
(pending list, gulls:bench:chain). The entries are those of this section, one ``[[bench]]`` with
``command = "tclsh bench/chain.tcl CELL"`` and all five cells listed a cell, and four ``[[spec]]``
rows a bench.

The logic check drives every input at 0.27 and 0.95 of VDD. These are the worst settled chain
levels of the library at either corner at the map's point of the table above, with 0.30 um footers
(0.263 of flsl_aoi21_1 and 0.956 of flsl_oai21_1 at ss, rounded outward). The chains at the chosen
sizes, with 0.60 um footers, settle lower at ss: the high level of flsl_nand2_1, flsl_nor2_1,
flsl_aoi21_1 and flsl_oai21_1 lies below 0.95 of VDD, so these input levels are not the library's
worst. The check requires each output within the regeneration limit, 0.30 and 0.70 of VDD.
``signoff run signoff/flsl.toml --only logic`` passed all 21 items with these levels at the chosen
sizes, and also with the cells at the start sizes. Outputs with their own chain's levels as bounds
do not hold: driven on all inputs at 0.27 of VDD, the low outputs of flsl_aoi21_1 and flsl_oai21_1
settle at 0.27 to 0.29 of VDD at ss, above their chains' 0.263, because the chain bench holds the
side inputs of a stage at the rails while the logic check drives them at the chain's levels. A
vector lasts 100 ms: with 1 ms and 20 ms the slow outputs at ss had not settled.
