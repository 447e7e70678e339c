Row template and inner arrangement
==================================

Every GULLS cell uses the kit's site, rails, wells, implants and tie strips unchanged, so that it
sits in the kit's CoreSite rows and abuts sg13g2_stdcell on either side. The Magic Tcl generator
``layout/flsl.tcl`` draws a cell from its plan in ``layout/CELL.tcl``. It takes every template
number from ``tech/template.tcl`` and the device widths and lengths from ``cells/sizing.tcl``.

Row template
------------

The kit figures were read with KLayout from ``sg13g2_stdcell.gds`` over all 84 cells that carry a
prBoundary (189/4), and from the 84 macros of ``sg13g2_stdcell.lef``. Rule values are those of
``sg13g2_tech_default.json``. Where some kit cells differ, the count of matching cells is given.
``scripts/gdscheck.py`` checks every built cell GDS against the site, rail, NWell, pSD and tie
numbers of the table, and the test suite runs it on each cell.

===============  ========================================  ==============  =========================================
Item             Value (um)                                Rule            Kit cells
===============  ========================================  ==============  =========================================
Site             CoreSite, 0.48 x 3.78                                     ``SITE CoreSite`` in the cell LEF. prBoundary 0 to W by 0 to 3.78, W a multiple of 0.48, in all 84
Rails            Metal1 0.44 wide on y = 0 (VSS) and                       Metal1 covers -0.22 to 0.22 and 3.56 to 4.00 across 0 to W, with none further out, in all 84. USE GROUND and POWER with SHAPE ABUTMENT in all 84 macros
                 y = 3.78 (VDD), full width
NWell            y 1.75 to 4.17, x -0.24 to W + 0.24       NW.e            exact in 67. Outside the cell edges exact in 79
pSD, PMOS band   y 1.76 to 3.60                            pSD.d1 (top)    exact in 71, and no pSD above 3.60 in all 84
pSD, tap band    y -0.18 to 0.18                           pSD.c1          exact in 81
pSD overhang     0.07 beyond each cell edge                                74 (the others use 0.03 to 0.30)
Tie strips       Activ 0.30 high, centred on each rail,                    all 84
                 0 to W
Tie contacts     Cont 0.16 on each rail,                   Cnt.a           83 on VSS and 82 on VDD (sg13g2_a21oi_1 and sg13g2_einvn_8 differ)
                 x = 0.24 + k * 0.48
NMOS region      gates y 0.48 to 1.44,                     pSD.j, pSD.d,   gates inside in 75 and Activ in 74 (sg13g2_inv_1 0.59 to 1.33)
                 Activ y 0.36 to 1.44                      Act.b, NW.d
PMOS region      gates y 2.06 to 3.30,                     NW.c, pSD.i,    gates inside in 72 and Activ in 81 (sg13g2_inv_1 2.075 to 3.195)
                 Activ y 2.06 to 3.42                      pSD.c, Act.b
===============  ========================================  ==============  =========================================

Each region limit is a well or implant edge less a rule. NMOS Activ starts 0.18 (pSD.d) above
the tap band and 0.21 (Act.b) above the tie Activ, and ends 0.31 (NW.d) below the NWell. NMOS
gates keep 0.30 (pSD.j) from the tap band. PMOS Activ starts 0.31 (NW.c) inside the NWell and
ends 0.21 (Act.b) below the NWell tie and 0.18 (pSD.c) below the pSD band, and PMOS gates keep
0.30 (pSD.i) inside the band. The kit cells that leave these regions are flip-flops, latches,
clock gates and mux4_1, whose NWell edge moves inside the cell.

Routing grid and pin access
---------------------------

Metal2 tracks lie at x = k * 0.48 and Metal1 and Metal3 tracks at y = k * 0.42, the pitches of
``sg13g2_tech.lef`` (offset 0). Pins are on Metal1 only. A grid point is an access point of a pin
when a Via1 (0.19 um, V1.a) centred on it fits inside one Metal1 rectangle of the pin with V1.c
(0.01 um) on two opposite sides and V1.c1 (0.05 um) on the other two. Every signal pin must hold
at least two, and ``scripts/lefcheck.tcl`` fails a LEF with fewer, or with a pin shape on any
layer but Metal1. The test suite runs it on its own cases in ``tests/cases/lef`` and on every
committed ``lef/flsl_*.lef``.

Magic writes a pin as maximal horizontal strips, so a wire that another shape of the same net
overlaps in part of its height is cut into rectangles too low for a via. The output wires of the
double-height cells therefore run on a wire of their own (the top wire below) rather than on a
widened stem.

Ties
----

The tie strips run under both rails in every cell, a substrate tie under VSS and an NWell tie under
VDD. Magic paints them as psd/psc and nsd/nsc, not with its ptap and ntap types, because a probe
cell drawn with those came out with nBuLay (32/0) over the whole NWell and the deck flagged NBL.e.
The GDS of both cells holds no 32/0 shape. No tap cell is needed. Within the template no NMOS Activ
lies more than 1.29 um from the substrate tie (LU.b) and no PMOS Activ more than 1.57 um from the
NWell tie (LU.a), against a limit of 20 um.

Inner arrangement
-----------------

All NMOS lie in one band in the p-substrate, with Activ from y = 1.055, and all PMOS in one band
in the NWell, with Activ from y = 2.075. This is the kit's arrangement, so the wells abut the
kit's cells. A cell is a row of groups from left to right.

- The pull-down and pull-up of each rail form one group with shared gate columns, as in a CMOS
  gate. The direct rail's group takes the true inputs and the inverted rail's the complements.
- Each header network (NMOS, N band only) and each footer network (PMOS, P band only) is a group
  of its own. The band above a header and the band below a footer are empty, so a straight
  Metal1 stem reaches the header's VDD contact from the VDD rail and the footer's VSS contact
  from the VSS rail.

The order of the groups depends on which networks are parallel, because a parallel header needs
a VDD loop on the bottom track and a parallel footer a loop on the top track, and neither may
cross the span of N_HD, N_HI, N_LD or N_LI on the same track. A reversed strip (``flip`` in the
plan) is marked r.

=====  ===========================  ==================================  ==================================
Order  flsl_inv_1                   flsl_nand2_1                        flsl_nor2_1
=====  ===========================  ==================================  ==================================
1      direct functional, A         direct functional, A B              direct functional, A B
2      direct footer, A_N           direct footer, A_N B_N (series)     direct header, B_N A_N (r)
3      direct header, A_N (r)       direct header, A_N B_N (parallel)   direct footer (parallel)
4      inverted functional, A_N     inverted functional, B_N A_N (r)    inverted functional
5      inverted header, A (r)       inverted header, B A (r)            inverted footer (series)
6      inverted footer, A           inverted footer, A B (parallel)     inverted header (parallel)
=====  ===========================  ==================================  ==================================

A device narrower than 0.30 um gets a 0.30 um Activ pad at each contact, and its gate keeps
Gat.d from the pad. Metal1 runs at fixed levels, set by ``levels`` in ``layout/flsl.tcl``.

==================  ==============  ==========================================================
Level               y (um)          Use
==================  ==============  ==========================================================
VSS rail            -0.22 to 0.22   VSS
bottom track        0.44 to 0.60    N_LD and N_LI, and the VDD loop of a parallel header. M1.e from the rail
N band contacts     1.125 to 1.285
gap tracks          1.465 to 1.625  inner nodes of nested networks, with Y or Y_N on the other track
                    1.805 to 1.965
gap wire            1.575 to 1.785  Y and Y_N, on the grid line y = 1.68, where the gap holds one wire
P band contacts     2.145 to 2.305
top wire            2.415 to 2.625  an output of a double-height row, on the grid line y = 2.52
top track           2.485 to 2.645  N_HD and N_HI, and the loop of a parallel footer
pin track           2.835 to 3.045  input pins, on the grid line y = 2.94
VDD rail            3.56 to 4.00    VDD
==================  ==============  ==========================================================

N_HD and N_HI run on the top track and N_LD and N_LI on the bottom track like local supply rails
of the functional group. A header's or footer's contact reaches them across its empty band.

Each gate has its own poly column. The columns of one input are joined by poly links at six
levels, top (3.43 to 3.56), high (2.735 to 2.865, used only where no pin pad is near), gap (1.715 to 1.845, above N end caps), gap low (1.585 to 1.715,
below P end caps), low (0.53 to 0.66) and bottom (0.22 to 0.35), and by the input's Metal1 pin,
which may hold several poly contacts. The top and bottom links keep Gat.d from the tie Activ. The
plan picks the levels so that no link crosses a column of another input. flsl_inv_1 links A on
top and A_N in the gap. flsl_nand2_1 links A on top, B at the bottom, A_N low and B_N in the gap.
flsl_nor2_1 links A on top, B at the bottom, A_N in the low gap, and B_N low between its header
and inverted functional columns and through its pin between its footer and inverted functional
columns. Each poly contact sits on a 0.30 um pad (2.79 to 3.09) under the Metal1 pin.

A plan names the leaves of the pull-down tree in their order, and the circuit file decides which
input sits at each leaf, so the generator draws the same geometry whatever inputs a circuit file
puts there. A plan may also give a network's gate order explicitly (``order``, with ``start`` for
the node it begins at). The generator then walks the network's devices from the circuit file in
that order and leaves the node between two series gates without a contact.

We drew neither of the arrangements considered earlier.

- The four device rows of GULLS architecture, section Inner rows, put one column per input
  through all four rows. Each column then carries devices of both rails, and N_HD, N_LD, N_HI
  and N_LI must cross each other and the VDD and VSS straps between the rows. With Metal1 as the
  only routing layer inside the cell these nets cannot be routed.
- The paper's flipped layout (section IV-D) puts NMOS beside VDD, which would place NMOS under
  the kit's NWell at the abutment.

Inside a cell the drawn layers are Activ, GatPoly, Cont and Metal1, besides the template's NWell
and pSD and the prBoundary. Metal2 and above are left to the router. Before Magic draws a cell, the
generator checks its own plan for Metal1 spacing between different nets (M1.b, and M1.e beside the
rails), GatPoly spacing between different inputs (Gat.b), poly to Activ (Gat.d, and Cnt.e for a
poly contact), and poly over Activ outside a drawn gate. It refuses a plan that breaks one of
these. The real check is the DRC of ``signoff run signoff/flsl.toml`` with the kit's deck, which
found no violation in either cell. That run leaves out the antenna rules.

Device sizes
------------

``cells/sizing.tcl`` gives a width and a channel length for each of the four device roles
(W_NL and L_NL for functional NMOS, W_PL and L_PL for functional PMOS, W_NH and L_NH for headers,
W_PF and L_PF for footers). The schematic generator writes them, and the layout generator draws
each gate and its end caps as long as its role's channel. Beyond a gate its poly column keeps
that width, and between the N and the P gate of one column it takes the longer one's, so that a
link never meets an end cap in a GatPoly notch (Gat.b) and no channel grows.

No finger is wider than 0.30 um (``finger_width`` in ``tech/template.tcl``), because the link
levels clear the end caps of gates up to that width in both bands. A wider device is split into
as few fingers as keep each within it, on the 5 nm grid and wider ones first (0.65 um gives
0.22, 0.215 and 0.215 um). Each finger is a whole copy of its network, so a series network
becomes parallel stacks, each with its own inner node. The schematic lists the same stacks
(``XH_I_A_f2`` with node ``H_I_1_f2``), so that LVS compares like with like. In the layout the
copies follow each other in one strip, every other one reversed. Where two copies meet on a
terminal of the network they share that contact. Where they would meet on an inner node, the
Activ breaks and each copy keeps a contact of its own, 0.51 um from the other, with Act.b between
their pads. This happens in the three-input networks, because a network such as A1 parallel to
A2, in series with B1, has no strip that starts and ends on its terminals. A group whose two
networks have different finger counts keeps the shorter strip's last contact Gat.d from the next
column of the other band. A contact between two fingers of different widths takes the narrower
one's Activ pad.

Arrangement with fingers
~~~~~~~~~~~~~~~~~~~~~~~~

Every plan holds a second arrangement under the key ``fingered``, which the generator uses as
soon as any device is drawn as more than one finger. The committed plans of the five cells give
the same gate orders as their first arrangement, and differ in three ways.

- Metal1. In a header of several fingers the VDD and N_H contacts alternate, so VDD joins on a
  track below the band and a riser beside the group takes it up to the rail (``risers``, group,
  side and track). The track is the bottom track, or the under track (0.78 to 0.94 um, M1.b from
  both the bottom track and the N band contacts) where a local net already runs on the bottom
  track under the header. A footer's VSS joins on the top track and rises down to its rail. Where
  a top-track net (N_HD in flsl_nand2_1, N_HI in flsl_nor2_1) passes over a series footer, it
  runs on the pin track over that footer, with a vertical jog 0.34 um beyond the footer's own
  top track at each end (``jogs``). A key ``{group band contact copy}`` in ``targets`` sends one
  copy of a contact (counted from 0, or ``end``) elsewhere, which the double-height cells use to
  bring only the last Y contact up to the top wire.
- Links. The plans of the four gates give ``links auto``, and the poly links are found by the
  router in ``layout/route.tcl``. The pads may be restricted to groups (``pads {A 5 B_N {2 3}}``).
  The inverter's second arrangement names its links (A at the bottom, A_N at the top) and puts
  each header left of its functional group and each footer right of it, so that all four local
  tracks stay beside their groups.
- Group direction. A strip with an even number of fingers reads alike at both ends, so the next
  group's order must follow it. The generator turns groups (``turn``, the strip reversed with
  the plan's contact and column numbers kept) in every combination, fewest turned groups first,
  until the row routes. In a double-height row the combination must also draw without rule
  problems before its crossings are placed, with each space that will hold crossings drawn
  1.22 um wide between the end contacts of its groups (the outer edges of both crossing pads
  with Gat.b on either side). The turns and the kind of route found with them are then fixed
  for the crossing search.

The router joins the columns of each input left to right, one arc between each pair of
neighbours, and gives each arc a level. The levels are the six named above and ``over`` (3.07
to 3.20 um, Gat.b from the high and top links), which is usable only where no pad is near. An
arc may also be a pin arc, a pad on each of its two columns joined by Metal1 on the pin track,
but only where no route of poly arcs alone exists. Every input takes one pad among the columns
that the plan allows. Poly of different inputs keeps Gat.b, links and column extensions keep
Gat.d from every Activ they do not gate, pads of different inputs lie at least two Metal2
pitches (0.96 um) apart, and a pad keeps M1.b from other nets' Metal1 on the pin track. No link
above the P band crosses the middle of a space between two groups that holds a crossing. The
search is a backtracking search with forward checking that takes the arc with the fewest levels
left first, tries the levels nearest the bands first for an arc that spans the columns of fewer
other inputs, and gives up after 200000 tries. The plan's own check then judges the drawn cell.

A row of a double-height cell is routed by a second search instead, a sweep that finds a route
wherever one exists and otherwise shows that none does. The sweep decides each arc at its left
column and each pad at each of its candidate columns in turn, left to right, tries the levels in
the same order as the search above, and removes what a choice excludes from the arcs and pads
still open. Every choice conflicts only with choices near it, so the decisions still to come
depend only on the values left near the present column and on which pads are placed, and the
sweep does not search again from such a state once it has failed there. It gives up after
2000000 tries. In one layout with functional devices 2.4 um wide and 1.0 um long, the search
above spent 120 s of CPU time reaching its 200000 tries on rows that have a route, which the
sweep found in under a second each.

In a group of copies the links of one boundary between two copies cross those of the next, so
they take the two sides of the bands in turn. A space between two groups whose orders mirror
each other is such a boundary too, and a space that holds crossings puts its links below the
bands, which fixes the side of every link in the row. Where the row holds an even number of
copies both in all and left of that space, every column of one of the two inputs at the ends of
the strips lies under the two links of a boundary above the P band, and that input has no place
for its pad, with pin arcs or without. Pads that keep two Metal2 pitches apart and Gat.b from
the links above the P band can leave an input without a place in shorter rows as well. A row
that routes neither with poly links nor with pin arcs takes a tail for one input, a column that
gates nothing and holds only that input's pad, 0.30 um right of the last group's last contact
(at least 0.39 um right of a riser there), joined by a link like any other column. The inputs
are tried in turn.

A wire sized for pin access may run over a crossing's pad or riser, and the crossing search then
moves the crossing clear of it. The top wire of a group of copies can only lie at the group's end
beside such a space, because it runs 0.11 um above the P band contacts of other nets.

Where two pin bars come within M1.b of each other, or a pin bar meets another net's Metal1 on
the pin track, the one-row generator moves the group of the bar's first pad to the right (by the
shortfall between two bars, by 0.05 um otherwise) and lays the cell out again, for 20 rounds at
most. No other problem is searched away.

==============================  ===================================================
Size point                      Cells that lay out
==============================  ===================================================
functional devices up to        all five
0.30 um, headers and footers
0.15 to 2.4 um, lengths 0.13
to 1.0 um
functional devices over 0.30    all five
um
==============================  ===================================================

The table rests on the tests in ``tests/layout.test`` (the least sizes, W_NH = W_PF = 1.2 and
2.4 um at L_NH = 1.0 um in every cell, every width 2.4 um and every length 1.0 um in the one-row
cells) and on a plan-check sweep outside the test suite (``tclsh scripts/plan_sweep.tcl CELL
SETS``, which runs ``flsl::layout`` over 9 header widths from 0.15 to 2.4 um, 5 footer widths,
L_NH 0.13, 0.5 and 1.0 um and L_PF 0.13 and 1.0 um for each functional set).
In the one-row gates the sweep also took three functional sets (0.15/0.15 um at 0.13 um, W_NL
0.6 and W_PL 0.35 um at 0.13 and 0.5 um, every width 2.4 um at 1.0 um), 810 points each, and
flsl_nand2_1 and flsl_nor2_1 laid out at all of them. In the double-height cells it took the
functional sets 0.15/0.15 um at 0.13 um and 0.30/0.30 um at 1.0 um, 540 points each, with the
result that both cells laid out at every point.

The double-height cells draw functional fingers as well. ``tests/layout.test`` lays out every
plan at every width 2.4 um and every length 1.0 um and at W_NL = W_PL = 0.35 um, and
``tclsh scripts/plan_sweep.tcl CELL "0.35 0.35 0.13 0.13 0.6 0.35 0.13 0.5 2.4 2.4 1.0 1.0"``
took three functional sets through both double-height cells (0.35/0.35 um at 0.13 um, W_NL 0.6
and W_PL 0.35 um at 0.13 and 0.5 um, every width 2.4 um at 1.0 um), 810 points each. Both cells
laid out at every point, in 4744 s of CPU time for flsl_aoi21_1 and 4766 s for flsl_oai21_1.

``signoff run signoff/flsl.toml --only drc,lvs,abutment,lef`` passed on all five cells, built with
their LEFs in a scratch copy of the repository, at these sizes (every size not named as committed):

=============================================================  ==============================
Sizes                                                          Areas (um2), inv / nand2 /
                                                               nor2 / aoi21 / oai21
=============================================================  ==============================
W_NH = W_PF = 1.2 um, L_NH = 1.0 um                            81.6 / 136.1 / 136.1 / 388.3
                                                               / 388.3
W_NH = W_PF = 2.4 um, L_NH = 1.0 um, W_NL = W_PL = 0.30 um     137.9 / 243.1 / 244.9 / 736.7
                                                               / 736.7
W_NH = W_PF = 0.35 um (two fingers of 0.175 um), L_NH = 0.5    59.9 / 94.3 / 96.2 / 257.6 /
um, L_PF = 1.0 um                                              257.6
W_NH = W_PF = 0.895 um (fingers of 0.30, 0.30 and 0.295 um),   49.0 / 70.8 / 72.6 / 185.1 /
drc, lvs and abutment only                                     185.1
W_NL = W_PL = 2.4 um, L_NL = L_PL = 1.0 um, W_NH = W_PF = 1.2   161.5 / 293.9 / 295.8 / 569.7
um, L_NH = 1.0 um                                              / 569.7
=============================================================  ==============================

Since the sweep routes the double-height cells, the first four runs were repeated on this
version, with the same areas. At the last sizes each row of flsl_aoi21_1 and flsl_oai21_1
takes a tail.

The same checks passed on the three one-row cells at W_NL = 2.4 um, L_NL = 1.0 um, W_PL = 0.6 um,
L_PL = 0.5 um, W_NH = 0.6 um and W_PF = 2.4 um (inverter 143.3, nand2 248.6 and nor2 250.4 um2).
At 0.895 um the contact between the 0.30 and the 0.295 um finger first had no Activ pad, and
Magic's DRC on the kit's tech file reported Cnt.c and Act.c there in flsl_inv_1. Such a contact
now takes the narrower finger's pad and its gates keep Gat.d from it, and the run above is of
that version.

Limits of this version
----------------------

- The N band holds a finger up to 0.385 um, where its Activ reaches 1.44 (NW.d); the generator
  refuses a wider one if the finger width is raised.
- A double-height cell at every width 2.4 um and every length 1.0 um took 14 to 19 s of CPU time
  to lay out in plain tclsh, because both rows are routed again for every turn combination tried
  and in every round of the crossing search.
- The turn search judges a row with each space that will hold crossings drawn 1.22 um wide.
  Whatever the crossings need beyond that is left to the crossing search, which does not turn
  the groups again.
- In the group arrangement a cell with three or more inputs does not fit. Each rail needs a loop
  on the bottom track for its header and on the top track for its footer, so the true and
  complement groups alternate along the cell, and three inputs with a column in three groups
  cannot be joined by poly links that do not cross. Such cells are double-height.

Double-height cells
-------------------

==============  ===========================================================================
site            FLSLDoubleSite, 0.48 x 7.56 um, in ``lef/flsl_sites.lef``
rails           VSS on both outer rails (y = 0 and 7.56), VDD in the middle (y = 3.78)
wells           the upper row is the lower one mirrored about y = 3.78, NWell 1.75 to 5.81
lower row       every device gated by a true input: direct functional group, inverted header
                and inverted footer
upper row       every device gated by a complement: inverted functional group, direct header
                and direct footer
cross-row nets  N_HD, N_LD, N_HI and N_LI, in GatPoly under the middle rail
LEF             ``SITE FLSLDoubleSite``, ``SIZE W BY 7.560``, ``SYMMETRY X Y``, VSS with one
                port on each outer rail
==============  ===========================================================================

The generator draws each row with the group machinery of a single-height cell and mirrors the
upper one about the middle rail. All three groups of a row take the same inputs, so the middle
group's gate order is mirrored against its neighbours and the links on each side nest. One side
uses the levels below and between the bands, the other the pin and the top link, and a middle
link that must pass a header's VDD stem runs in poly at the high level (2.735 to 2.865) instead
of on the pin track.

Each cross-row net has one crossing, a vertical GatPoly line 0.13 um wide with a 0.30 um poly pad
and contact at each end on the top-track level of its row (2.415 to 2.715 and its mirror image).
The crossings pass through gaps in the middle NWell tie.

The plan names, for each crossing, its side of the gap and the groups it lies after in the lower
and the upper row (``{left after {0 1}}``, with -1 for a row's start). Crossings after the same
groups share a gap. The generator takes the gaps left to right, each at the first tie contact
that the groups before it allow in both rows, and moves the groups after it right until the rule
check finds no problem between a crossing and its neighbours, so the places follow the device
sizes. A plan may also fix a crossing as ``{contact_index side}``.

A crossing's own shapes are its poly, its poly contacts and the Metal1 that lies within a pad's
reach of its contact, which are its pad and a riser. A track of its net that runs past the
contact is not, so a problem on such a track moves nothing. A problem with a shape of the group
after a crossing moves that group, and a crossing after a row's last group steps right of
anything in that row, a tail included.

=====================  =========================================  =========================
Item                   Value (um)                                 Rule
=====================  =========================================  =========================
gap                    one tie contact left out, at xc = 0.24 +
                       k * 0.48, tie Activ cut from xc - 0.33
                       to xc + 0.33
crossing lines         centred at xc - 0.195 and xc + 0.195, so   Gat.d
                       that each edge lies 0.07 inside the cut
pads of one gap        on the outer side of each line, 0.26 um    Gat.b
                       apart
tie pieces             each keeps a whole contact (Cnt.c) and     Cnt.c, Act.d
                       0.122 um2 of Activ
first and last gap     k = 2 and k = sites - 3, because a gap at  Act.d
                       the second contact leaves an edge piece
                       of 0.117 um2
=====================  =========================================  =========================

A net whose contacts in a row lie on the top track (a pull-up's N_H node, a header's source, and
in a double-height row also a footer's N_L node) reaches its crossing along that track. The one
net of each row that lies on the bottom track (N_LD below, N_LI above) rises to its crossing on a
Metal1 riser between two groups. The order of the crossings along the cell must be the same in
both rows, which fixes the order of the groups.

========  =============================================  ==============================================
Cell      lower row, left to right                       upper row, left to right
========  =============================================  ==============================================
aoi21     direct functional, inverted footer, inverted   direct header, direct footer, inverted
          header                                         functional
oai21     inverted header, inverted footer, direct       inverted functional, direct footer, direct
          functional                                     header
========  =============================================  ==============================================

Besides the rule checks of a single-height plan, the generator refuses a plan whose crossing
lies over Activ or closer than Gat.d to the tie Activ, whose tie piece is left without a contact
or under Act.d, or whose gap is not between the second and the last-but-second contact.
``scripts/gdscheck.py`` and ``scripts/psd_bands.py`` take the row count from the prBoundary and
mirror the rails, NWell, pSD bands and ties about each row line. gdscheck also checks each middle
gap's cut and crossing places and fails any Metal2 or Via1 shape in a cell.

At the start sizes (0.30/0.13 um headers and footers) both cells are 21 sites wide, and three
crossing zones (one crossing at the left end, two in one gap near the middle and one at the right
end) take most of the width that the groups leave free, so the cells are wider than their groups
alone would need. At the sizes that the sizing study chose they are 34 sites wide.

Views written by Magic
----------------------


Magic derives pSD from the P+ diffusion only, which stops short of the cell edges and gave
pSD.b errors beside the kit's cells on a probe cell. ``scripts/psd_bands.py`` therefore adds the
template's two pSD bands to every GDS that Magic writes. Magic writes the LEF from the layout, and
``scripts/lefclean.tcl`` drops its GatPoly shapes, so pins and obstructions are Metal1 only.
