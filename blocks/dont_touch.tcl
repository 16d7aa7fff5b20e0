# The block is structural: keep every designed instance (no resizing, no removal).
# The flow may still add cells of ours (CTS/repair buffers, taps, fills, ties).
# Supply pins are connected first: a dont_touch instance refuses later connections (the PDN step's
# global_connect would leave its VDD/VSS open).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
puts "lode: dont_touch on [llength [get_cells *]] designed instances"
