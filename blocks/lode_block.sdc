# Lode-Chain test block constraints. One clock; every input and output is timed against it, so no
# path of the block is unconstrained. Until the block holds sequential cells there is no clk port
# and the clock is virtual (it only times the input-to-output lanes).
current_design lode_block

set clk_period 6.0   ;# ns: the level-shifter lanes (ten cells and a 3.3 V round trip: 3.2 ns at the slow corner) in 60 %
set io_pct 0.2

if {[llength [get_ports -quiet clk]] > 0} {
  create_clock -name clk -period $clk_period [get_ports clk]
  set data_inputs [all_inputs -no_clocks]
} else {
  create_clock -name clk -period $clk_period
  set data_inputs [all_inputs]
}
set_input_delay [expr {$clk_period * $io_pct}] -clock clk $data_inputs
set_output_delay [expr {$clk_period * $io_pct}] -clock clk [all_outputs]
# drive of the inputs and load of the outputs: a unit buffer and 5 fF
set_driving_cell -lib_cell lode_buf_1 -pin X $data_inputs
set_load 0.005 [all_outputs]
