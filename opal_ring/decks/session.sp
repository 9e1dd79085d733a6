* opal-ring characterisation session: ${cell} ${kit} ${corner}
${models}
.include "${netlist}"
.temp ${temperature}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* supplies
${supplies}

* input sources
${sources}

* arc bench: cell under test into a capacitor
${arc_bench}

* capacitance bench: cell under test into a copy of itself
${cap_bench}

.control
set wr_singlescale
set wr_vecnames
${points}
quit
.endc
.end
