# CTS must reconnect the clock pins of the latches and flip-flops (and may clone the clock
# inverter): lift dont_touch for the clock tree step only. CTS's own repair_timing is skipped
# (SKIP_CTS_REPAIR_TIMING), so nothing resizes or swaps a designed cell; cts_post.tcl inserts hold buffers and
# puts dont_touch back before any later repair.
unset_dont_touch [get_cells *]
