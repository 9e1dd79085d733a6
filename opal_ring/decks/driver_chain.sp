* opal-ring driver waveform chain of ${stages} enable gates on ${pin}: ${cell} ${kit} ${corner}
* filled by opal_ring.waveform.chain_deck
${models}
.include "${netlist}"
.temp ${temperature}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

* supplies
${supplies}

* chain started by a ramp, the read stage's output sensed into the next input
${bench}

.control
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step_max}
wrdata ${file} ${vectors}
quit
.endc
.end
