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
