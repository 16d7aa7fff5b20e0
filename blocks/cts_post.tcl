# Designed instances (u_*) are protected again after CTS; clock buffers CTS added stay free.
set_dont_touch [get_cells u_*]
puts "lode: dont_touch on [llength [get_cells u_*]] designed instances after CTS"
