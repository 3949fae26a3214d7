current_design sequencer
create_clock -name clk -period 20.0O00 [get_ports {clk}]
