* opal-ring chain of one cell driven on ${pin}: ${cell} ${kit} ${corner}
${models}
.include "${netlist}"
.temp ${temperature}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* supplies
${supplies}

* chain, each stage into the next, the last into one more copy
${bench}

.control
tran ${step} ${stop} 0 ${step_max}
${measures}
quit
.endc
.end
