switch hand estimate at the worst bias
* ------------------------------------------------------------------
* switch_hand.sp   k' and thresholds behind the switch estimate
* ------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.temp 27

* Bias, and the switch sizes of frontend/sizing.py
.param vdd=3.3 vin=2.05 vdrop=1m
.param nw=1.04u nl=0.45u nf=2
.param pw=2.08u pl=0.40u pf=2
.csparam nratio={nw/nl}
.csparam pratio={pw/pl}

* NMOS: gate at vdd, bulk at 0, source 1 mV under the input
Vdn dn 0 {vin}
Vsn sn 0 {vin-vdrop}
Vgn gn 0 {vdd}
Xmn dn gn sn 0 sg13_hv_nmos w={nw} l={nl} ng={nf} m=1

* PMOS: gate at 0, bulk at vdd, drain 1 mV under the input
Vsp sp 0 {vin}
Vdp dp 0 {vin-vdrop}
Vbp bp 0 {vdd}
Xmp dp 0 sp bp sg13_hv_pmos w={pw} l={pl} ng={pf} m=1

.control
op

* PSP reports vgs and vth of the PMOS with the signs of an NMOS, so
* vgs is Vsg and vth is |Vtp| here.
let gdsn = @n.xmn.nsg13_hv_nmos[gds]
let gdsp = @n.xmp.nsg13_hv_pmos[gds]
let vtn  = @n.xmn.nsg13_hv_nmos[vth]
let vtp  = @n.xmp.nsg13_hv_pmos[vth]
let vgsn = @n.xmn.nsg13_hv_nmos[vgs]
let vsgp = @n.xmp.nsg13_hv_pmos[vgs]
let gdsn_us  = 1e6 * gdsn
let gdsp_us  = 1e6 * gdsp
let kn_ua_v2 = 1e6 * gdsn / (nratio * (vgsn - vtn))
let kp_ua_v2 = 1e6 * gdsp / (pratio * (vsgp - vtp))
let ron_ohm  = 1 / (gdsn + gdsp)
print vgsn vtn gdsn_us kn_ua_v2
print vsgp vtp gdsp_us kp_ua_v2
print ron_ohm
.endc

.end
