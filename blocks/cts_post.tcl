# CTS may have added cells (clock buffers, clones of the clock inverter named after it): connect their
# supplies now, since a dont_touch instance refuses later connections.
source $::env(PLATFORM_DIR)/global_connect.tcl
# Hold: the latch chains alternate clk / clkb latches, a master-slave race that needs delay buffers
# between them. repair_timing -hold only inserts buffers (no designed cell is resized or swapped); it
# must run while dont_touch is lifted, since a buffer is inserted at a designed instance's pin.
# The margin covers the step from placement to routing parasitics.
estimate_parasitics -placement
repair_timing -hold -hold_margin $::env(LODE_HOLD_MARGIN) -verbose
detailed_placement
check_placement -verbose
source $::env(PLATFORM_DIR)/global_connect.tcl
# Then the designed instances (u_*, clones included) are protected again; added buffers stay free.
set_dont_touch [get_cells u_*]
puts "lode: dont_touch on [llength [get_cells u_*]] designed instances after CTS"
