Cells
=====

The five central cells are drawn. Cells with one or two inputs are single-height in the kit's
3.78 um rows, and flsl_aoi21_1 and flsl_oai21_1 are double-height on FLSLDoubleSite (Row template
and inner arrangement, section Double-height cells). Each cell holds four times the devices of the
nearest kit cell.

============  ======  =====  ====  ======  ==========  =======  ==============  ==========  =========  ==============  =====
Cell          W (um)  Sites  Rows  H (um)  Area (um2)  Devices  Kit cell        Kit W (um)  Kit sites  Kit area (um2)  Ratio
============  ======  =====  ====  ======  ==========  =======  ==============  ==========  =========  ==============  =====
flsl_inv_1    10.56   22     1     3.78    39.9168     8        sg13g2_inv_1    1.44        3          5.4432          7.33
flsl_nand2_1  13.92   29     1     3.78    52.6176     16       sg13g2_nand2_1  1.92        4          7.2576          7.25
flsl_nor2_1   14.40   30     1     3.78    54.432      16       sg13g2_nor2_1   1.92        4          7.2576          7.50
flsl_aoi21_1  16.32   34     2     7.56    123.3792    24       sg13g2_a21oi_1  2.40        5          9.072           13.60
flsl_oai21_1  16.32   34     2     7.56    123.3792    24       sg13g2_o21ai_1  2.40        5          9.072           13.60
============  ======  =====  ====  ======  ==========  =======  ==============  ==========  =========  ==============  =====

The table is at the sizes that the sizing study chose (below). Our widths are the SIZE of the
committed ``lef/CELL.lef`` and our areas that width times the height; the device counts are the
circuit's devices, a footer drawn as two fingers counting once. The
kit's widths are the SIZE in ``sg13g2_stdcell.lef``, its areas are those widths times 3.78 um, and
its device counts are those of ``sg13g2_stdcell.cdl`` (six for sg13g2_a21oi_1 and
sg13g2_o21ai_1).

The double-height cells cost about twice the ratio of the single-height ones. At the start sizes
(0.30/0.13 um headers and footers) the cells were 13, 19, 20 and 21 sites wide; the 0.50 um header
length and the 0.60 um footers, drawn as two fingers, add 9 to 13 sites.

The kit cells use 0.74 um NMOS and 1.12 um PMOS. Our cells are drawn with the widths and lengths
of ``cells/sizing.tcl``.

=====  ==========  ======  ==========  ===========================
Width  Value (um)  Length  Value (um)  Devices
=====  ==========  ======  ==========  ===========================
W_NL   0.15        L_NL    0.13        functional NMOS
W_PL   0.15        L_PL    0.13        functional PMOS
W_NH   0.30        L_NH    0.50        NMOS headers
W_PF   0.60        L_PF    0.13        PMOS footers
=====  ==========  ======  ==========  ===========================

These are the sizes that the sizing study chose (Sizing, section Chosen sizes), and every cell is
regenerated from its plan with them. The generator tests keep their expected values at the start
sizes, named in ``tests/cases/start_sizes.tcl`` through the FLSL_SIZING variable. A
device wider than 0.30 um is drawn as parallel fingers, and every cell has an arrangement for
all its devices drawn that way (Row template and inner arrangement, section Device sizes).
