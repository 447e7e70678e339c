Cells
=====

The five central cells are drawn. Cells with one or two inputs are single-height in the kit's
3.78 um rows, and flsl_aoi21_1 and flsl_oai21_1 are double-height on FLSLDoubleSite (Row template
and inner arrangement, section Double-height cells). Each cell holds four times the devices of the
nearest kit cell.

============  ======  =====  ====  ======  ==========  =======  ==============  ==========  =========  ==============  =====
Cell          W (um)  Sites  Rows  H (um)  Area (um2)  Devices  Kit cell        Kit W (um)  Kit sites  Kit area (um2)  Ratio
============  ======  =====  ====  ======  ==========  =======  ==============  ==========  =========  ==============  =====
flsl_inv_1    6.24    13     1     3.78    23.5872     8        sg13g2_inv_1    1.44        3          5.4432          4.33
flsl_nand2_1  9.12    19     1     3.78    34.4736     16       sg13g2_nand2_1  1.92        4          7.2576          4.75
flsl_nor2_1   9.60    20     1     3.78    36.288      16       sg13g2_nor2_1   1.92        4          7.2576          5.00
flsl_aoi21_1  10.08   21     2     7.56    76.2048     24       sg13g2_a21oi_1  2.40        5          9.072           8.40
flsl_oai21_1  10.08   21     2     7.56    76.2048     24       sg13g2_o21ai_1  2.40        5          9.072           8.40
============  ======  =====  ====  ======  ==========  =======  ==============  ==========  =========  ==============  =====

Our widths are the SIZE of the committed ``lef/CELL.lef``. Our areas are the figures
``CELL.area_um2`` of ``signoff run signoff/flsl.toml`` on commit 71116dd (76.205 um2 for both
double-height cells, rounded there), and the device counts are those its LVS check matched. The
same run passed the kit's DRC, LVS, the abutment check and the routed check on all five cells. The
kit's widths are the SIZE in ``sg13g2_stdcell.lef``, its areas are those widths times 3.78 um, and
its device counts are those of ``sg13g2_stdcell.cdl`` (six for sg13g2_a21oi_1 and
sg13g2_o21ai_1).

The double-height cells cost twice the ratio of the single-height ones. Their width is set by the
three crossing zones of the cross-row nets rather than by their devices: the lower row of
flsl_aoi21_1 leaves 2.3 um free between its functional group and its footer so that its middle
crossings line up with those of the upper row.

The kit cells use 0.74 um NMOS and 1.12 um PMOS. Our cells are drawn with the widths and lengths
of ``cells/sizing.tcl``.

=====  ==========  ======  ==========  ===========================
Width  Value (um)  Length  Value (um)  Devices
=====  ==========  ======  ==========  ===========================
W_NL   0.15        L_NL    0.13        functional NMOS
W_PL   0.15        L_PL    0.13        functional PMOS
W_NH   0.30        L_NH    0.13        NMOS headers
W_PF   0.30        L_PF    0.13        PMOS footers
=====  ==========  ======  ==========  ===========================

The sizing study will change these sizes, and every cell is then regenerated from its plan. A
device wider than 0.30 um is drawn as parallel fingers, and every cell has an arrangement for
all its devices drawn that way (Row template and inner arrangement, section Device sizes).
