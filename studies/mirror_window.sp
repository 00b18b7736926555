mirror cascode bias window and output saturation edge
* ------------------------------------------------------------------
* mirror_window.sp   saturation margins of the mirror's devices
* ------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd refin 5u
Vref refin ref 0
Vcasc casc 0 {casc_bias}
Vout  out  vss {out_low}

Xdut ref out casc vss mirror

.control
save all
+ @n.xdut.xm1.nsg13_hv_nmos[vds] @n.xdut.xm1.nsg13_hv_nmos[vdss]
+ @n.xdut.xm2.nsg13_hv_nmos[vds] @n.xdut.xm2.nsg13_hv_nmos[vdss]
+ @n.xdut.xm3.nsg13_hv_nmos[vds] @n.xdut.xm3.nsg13_hv_nmos[vdss]
+ @n.xdut.xm4.nsg13_hv_nmos[vds] @n.xdut.xm4.nsg13_hv_nmos[vdss]

* Reference side against the cascode bias
dc Vcasc 0.8 2.0 1m
let margin_m1 = @n.xdut.xm1.nsg13_hv_nmos[vds] - @n.xdut.xm1.nsg13_hv_nmos[vdss]
let margin_m3 = @n.xdut.xm3.nsg13_hv_nmos[vds] - @n.xdut.xm3.nsg13_hv_nmos[vdss]
meas dc casc_low  when margin_m1 = 0
meas dc casc_high when margin_m3 = 0
print casc_low casc_high

* Output side against the output voltage, at the bench's bias
dc Vout 0.1 3.3 1m
let margin_m2 = @n.xdut.xm2.nsg13_hv_nmos[vds] - @n.xdut.xm2.nsg13_hv_nmos[vdss]
let margin_m4 = @n.xdut.xm4.nsg13_hv_nmos[vds] - @n.xdut.xm4.nsg13_hv_nmos[vdss]
meas dc out_edge_m2 when margin_m2 = 0
meas dc out_edge_m4 when margin_m4 = 0
print out_edge_m2 out_edge_m4

* Device values at the bench's bias and the low end of its range
op
let vgs_m1  = @n.xdut.xm1.nsg13_hv_nmos[vgs]
let vth_m1  = @n.xdut.xm1.nsg13_hv_nmos[vth]
let vdsat_m1 = @n.xdut.xm1.nsg13_hv_nmos[vdss]
let vgs_m3  = @n.xdut.xm3.nsg13_hv_nmos[vgs]
let vth_m3  = @n.xdut.xm3.nsg13_hv_nmos[vth]
let vdsat_m3 = @n.xdut.xm3.nsg13_hv_nmos[vdss]
let vdsat_m4 = @n.xdut.xm4.nsg13_hv_nmos[vdss]
let margin_m1 = @n.xdut.xm1.nsg13_hv_nmos[vds] - vdsat_m1
let margin_m2 = @n.xdut.xm2.nsg13_hv_nmos[vds] - @n.xdut.xm2.nsg13_hv_nmos[vdss]
let margin_m3 = @n.xdut.xm3.nsg13_hv_nmos[vds] - vdsat_m3
let margin_m4 = @n.xdut.xm4.nsg13_hv_nmos[vds] - vdsat_m4
print vgs_m1 vth_m1 vdsat_m1 vgs_m3 vth_m3 vdsat_m3 vdsat_m4
print margin_m1 margin_m2 margin_m3 margin_m4
.endc

.end
