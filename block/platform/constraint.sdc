# 50 MHz, with inputs and outputs at 20 % of the period
current_design aon_counter_top

set clk_period 20.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

set data_inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# The slow corner's buffer drives every input. The flow reads only the typical Liberty, and
# its buffer stands in there.
if {[llength [get_libs -quiet zeox_hv_slow_3p00V_125C]]} {
    set_driving_cell -library zeox_hv_slow_3p00V_125C -lib_cell hv_buf_2 -pin X $data_inputs
} else {
    set_driving_cell -lib_cell hv_buf_2 -pin X $data_inputs
}
