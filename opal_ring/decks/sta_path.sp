* opal-ring timed path of the opened ring ${name}: ${kit} ${corner}
* filled by opal_ring.sta.path_deck
${models}
${netlists}
.temp ${temperature}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* supplies
${supplies}

* the port, a rising then a falling driver edge at the calculator's settled slews
${source}

* opened ring: the enable gate on the port, the stages, and a second enable gate as load
${path}

.control
tran ${step} ${stop} 0 ${step_max}
${measures}
quit
.endc
.end
