* hand-built driver waveform check: NAND2xp33_ASAP7_75t_L B, A at 1, into capacitors
* the chain pair (c) runs at the chain's input slews into its delay loads, the grid pair (g) at one table entry
.include "${pdk_root}/asap7/models/ngspice/7nm_TT.pm"
.option abstol=1e-10 rshunt=1e12
.include "${netlist}"
.temp 25
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vvdd vdd 0 0.7

* inputs, written from the committed waveform
vcr cr_in 0 pwl(${chain_rise})
vcf cf_in 0 pwl(${chain_fall})
vgr gr_in 0 pwl(${grid_rise})
vgf gf_in 0 pwl(${grid_fall})

* VSS VDD A B Y
xcr 0 vdd vdd cr_in cr_out NAND2xp33_ASAP7_75t_L
xcf 0 vdd vdd cf_in cf_out NAND2xp33_ASAP7_75t_L
xgr 0 vdd vdd gr_in gr_out NAND2xp33_ASAP7_75t_L
xgf 0 vdd vdd gf_in gf_out NAND2xp33_ASAP7_75t_L
ccr cr_out 0 ${chain_load_fall}
ccf cf_out 0 ${chain_load_rise}
cgr gr_out 0 ${grid_load}
cgf gf_out 0 ${grid_load}

.control
tran 0.01p ${stop} 0 0.1p
meas tran chain_fall trig v(cr_in) val=0.35 rise=1 targ v(cr_out) val=0.35 fall=1
meas tran chain_rise trig v(cf_in) val=0.35 fall=1 targ v(cf_out) val=0.35 rise=1
meas tran grid_fall trig v(gr_in) val=0.35 rise=1 targ v(gr_out) val=0.35 fall=1
meas tran grid_rise trig v(gf_in) val=0.35 fall=1 targ v(gf_out) val=0.35 rise=1
quit
.endc
.end
