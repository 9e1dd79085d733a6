* hand-built driver waveform check: sky130_fd_sc_hd__nand2_1 A, B at 1, into capacitors
* the chain pair (c) runs at the chain's input slews into its delay loads, the grid pair (g) at one table entry
.lib "${pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "${netlist}"
.temp 25
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

vvdd vdd 0 1.8

* inputs, written from the committed waveform
vcr cr_in 0 pwl(${chain_rise})
vcf cf_in 0 pwl(${chain_fall})
vgr gr_in 0 pwl(${grid_rise})
vgf gf_in 0 pwl(${grid_fall})

* A B VGND VNB VPB VPWR Y
xcr cr_in vdd 0 0 vdd vdd cr_out sky130_fd_sc_hd__nand2_1
xcf cf_in vdd 0 0 vdd vdd cf_out sky130_fd_sc_hd__nand2_1
xgr gr_in vdd 0 0 vdd vdd gr_out sky130_fd_sc_hd__nand2_1
xgf gf_in vdd 0 0 vdd vdd gf_out sky130_fd_sc_hd__nand2_1
ccr cr_out 0 ${chain_load_fall}
ccf cf_out 0 ${chain_load_rise}
cgr gr_out 0 ${grid_load}
cgf gf_out 0 ${grid_load}

.control
tran 0.01p ${stop} 0 0.1p
meas tran chain_fall trig v(cr_in) val=0.9 rise=1 targ v(cr_out) val=0.9 fall=1
meas tran chain_rise trig v(cf_in) val=0.9 fall=1 targ v(cf_out) val=0.9 rise=1
meas tran grid_fall trig v(gr_in) val=0.9 rise=1 targ v(gr_out) val=0.9 fall=1
meas tran grid_rise trig v(gf_in) val=0.9 fall=1 targ v(gf_out) val=0.9 rise=1
quit
.endc
.end
