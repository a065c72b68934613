# ----------------------------------------------------------------------------
# sequencer.sdc   timing constraints of the pulse sequencer
# ----------------------------------------------------------------------------

current_design sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 5.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# Every port is taken as registered on clk outside the block, with a fifth
# of the period (1 ns) spent outside. done is asynchronous to clk and enters
# a two-stage synchroniser, so its budget only bounds the wire to the first
# stage.

set data_inputs [lsearch -all -inline -not [all_inputs] [get_ports clk]]

set_driving_cell -lib_cell sg13g2_buf_4 $data_inputs
set_load 0.01 [all_outputs]

set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk $data_inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
