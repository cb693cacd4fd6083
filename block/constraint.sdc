# egret block constraints

current_design egret_block

# handshake paths, which have no clock
set_max_delay 2.0 -from [get_ports req_in] -to [get_ports req_out]
set_max_delay 2.0 -from [get_ports ack_in] -to [get_ports ack_out]

# port conditions
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
