set design       celltest
set netlist      [file join $::pnr::root blocks celltest celltest.v]
set utilization  0.35
set core_margin  5.0
set density      0.6
set clock_port   clk
set clock_period 20.0
set strap_width  1.2
set strap_pitch  20.0
set cores        2

# DOUBLE-HEIGHT CELLS
# Lower left corner in um and orientation. The VDD strap at x = 20.28 covers the two middle
# crossings of x_aoi1. The VSS strap at x = 30.28 runs over y_oai1 clear of its crossings.
set fixed_placements {
    {x_aoi1 12.00 22.68 MY}
    {y_oai1 24.00 37.80 MY}
}

# GatPoly crossings under the middle VDD rail, in um from the left edge of the cell as drawn
set crossing_offsets {
    {x_aoi1 1.005} {x_aoi1 7.725} {x_aoi1 8.115} {x_aoi1 15.315}
    {y_oai1 1.005} {y_oai1 7.725} {y_oai1 8.115} {y_oai1 15.315}
}
