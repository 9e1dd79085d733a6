* opal-ring small-signal capacitance reference: ${cell} ${kit} ${corner}
${models}
.include "${netlist}"
.temp ${temperature}
.option noinit klu

* supplies
${supplies}

* cell under test into a copy of itself, one pair for each pin and state
${benches}

.control
${points}
quit
.endc
.end
