# gain_ctrl on the sequencer's clock
current_design gain_ctrl

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports: a buffer's drive in, a short wire's load out
set inputs [get_ports {rst_n gain_req chirp_gap}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay 1.0 -clock clk $inputs
set_output_delay 1.0 -clock clk $outputs

# gain_req is asynchronous and its synchroniser's first stage may go metastable, so the path into it is false
set_false_path -from [get_ports gain_req] -to [get_pins req_meta*/D]
