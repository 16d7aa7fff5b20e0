# The block is structural: keep every designed instance (no resizing, no removal).
# The flow may still add cells of ours (CTS/repair buffers, taps, fills, ties).
# Supply pins are connected first: a dont_touch instance refuses later connections (the PDN step's
# global_connect would leave its supplies open).
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells *]
puts "lode: dont_touch on [llength [get_cells *]] designed instances"
