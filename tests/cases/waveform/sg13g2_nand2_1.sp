* hand-built driver waveform check: sg13g2_nand2_1 A, B at 1, into capacitors
* the chain pair (c) runs at the chain's input slews into its delay loads, the grid pair (g) at one table entry
.lib cornerMOSlv.lib mos_tt
.include "${netlist}"
.temp 25
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vvdd vdd 0 1.2

* inputs, written from the committed waveform
vcr cr_in 0 pwl(${chain_rise})
vcf cf_in 0 pwl(${chain_fall})
vgr gr_in 0 pwl(${grid_rise})
vgf gf_in 0 pwl(${grid_fall})

* Y A B VDD VSS
xcr cr_out cr_in vdd vdd 0 sg13g2_nand2_1
xcf cf_out cf_in vdd vdd 0 sg13g2_nand2_1
xgr gr_out gr_in vdd vdd 0 sg13g2_nand2_1
xgf gf_out gf_in vdd vdd 0 sg13g2_nand2_1
ccr cr_out 0 ${chain_load_fall}
ccf cf_out 0 ${chain_load_rise}
cgr gr_out 0 ${grid_load}
cgf gf_out 0 ${grid_load}

.control
tran 0.01p ${stop} 0 0.1p
meas tran chain_fall trig v(cr_in) val=0.6 rise=1 targ v(cr_out) val=0.6 fall=1
meas tran chain_rise trig v(cf_in) val=0.6 fall=1 targ v(cf_out) val=0.6 rise=1
meas tran grid_fall trig v(gr_in) val=0.6 rise=1 targ v(gr_out) val=0.6 fall=1
meas tran grid_rise trig v(gf_in) val=0.6 fall=1 targ v(gf_out) val=0.6 rise=1
quit
.endc
.end
