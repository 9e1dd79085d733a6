* opal-ring ring transient: ${stages} stages, ${cell} on ${pin}, enable ${gate}: ${kit} ${corner}
* filled by opal_ring.transient.deck
${models}
${netlists}
.temp ${temperature}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* supplies
${supplies}

* enable, held at its disabling level until the driver waveform moves it
${enable}

* ring: node k is the output of stage k, and stage 0 is the enable gate
${ring}

.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step_max}
wrdata ring.txt ${nodes}
quit
.endc
.end
