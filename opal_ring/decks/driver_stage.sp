* opal-ring driver waveform trial, ${segment} slew segment on ${pin}: ${cell} ${kit} ${corner}
* filled by opal_ring.waveform.stage_deck
${models}
.include "${netlist}"
.temp ${temperature}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* supplies
${supplies}

* one stage for each input edge, into the chain's switching C
${bench}

.control
tran ${step} ${stop} 0 ${step_max}
${measures}
quit
.endc
.end
