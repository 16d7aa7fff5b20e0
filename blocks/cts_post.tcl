# CTS may have added cells (clock buffers, clones of the clock inverter named after it): connect their
# supplies now, since a dont_touch instance refuses later connections. Then the designed instances
# (u_*, clones included) are protected again; clock buffers CTS added stay free.
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells u_*]
puts "lode: dont_touch on [llength [get_cells u_*]] designed instances after CTS"
