* opal-ring per-edge capacitance reference: ${cell} ${pin} ${edge} ${kit} ${corner}
${models}
.include "${netlist}"
.temp ${temperature}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* supplies
${supplies}

* cell under test into a copy of itself
${bench}

.tran ${step} ${stop} 0 ${step_max}
.meas tran charge integ i(${source}) from=${start} to=${end}
.end
