* opal-ring driver edge at the self-loaded slews on ${pin} into a copy loaded as in a ring: ${cell} ${kit} ${corner}
${models}
.include "${netlist}"
.temp ${temperature}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* supplies
${supplies}

* cell under test into a copy, which drives one more
${bench}

.control
tran ${step} ${stop} 0 ${step_max}
${measures}
quit
.endc
.end
