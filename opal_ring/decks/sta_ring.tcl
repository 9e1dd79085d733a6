# opal-ring OpenSTA run of an opened ring: ${name}
# filled by opal_ring.sta.script; the markers let opal_ring.sta.read split the log
${libraries}
read_verilog ${netlist}
link_design ${top}
${sdf_in}
${cases}

# OpenSTA 3.1.0 still merges into a net's slew the arcs of constant pins and of when-conditions that the
# case analysis makes false, so those arcs are disabled as well
${disables}

set_input_transition -rise ${rise} [get_ports in]
set_input_transition -fall ${fall} [get_ports in]

${dcalc}

puts "opal: path rise"
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -digits ${digits}
puts "opal: path fall"
report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -digits ${digits}
${sdf_out}
puts "opal: end"
