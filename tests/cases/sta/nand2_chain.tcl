# Hand-summed path test: LIBRARY and NETLIST are filled by tests/test_sta.py
read_liberty LIBRARY
read_verilog NETLIST
link_design nand2_chain
set_case_analysis 1 [get_ports tie_hi]
set_disable_timing [get_pins {s0/B s1/B s2/B load/B}]
set_input_transition -rise 0.04 [get_ports in]
set_input_transition -fall 0.03 [get_ports in]
puts "opal: path rise"
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -digits 5
puts "opal: path fall"
report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -digits 5
