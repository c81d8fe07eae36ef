* bias_check: ring current against vctrl, the bias alone
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_1x.spice
.include circuits/bias.sp
.param vdd=0.70 kr=1.0 kc=1.0
.temp 25
.options rshunt=1e9 itl1=400 pivrel=1e-6
Vdd vdd 0 {vdd}
Iref iref 0 20u
Vc vctrl 0 0.35
xb iref vctrl vmid pb nb vbp vbn vhi vlo vdd 0 bias
* read the ring current in a replica of one of the vbn diode's four stacked pairs, its drain held at vbn
Ep pd 0 vbn 0 1
Nq1 pd vbn pm 0 nmos_lvt l=21n nfin=12
Nq2 pm vbn 0 0 nmos_lvt l=21n nfin=12
Cw_iref iref 0 {cw}
Cw_vctrl vctrl 0 {cw}
Cw_vmid vmid 0 {cw}
Cw_pb pb 0 {cw}
Cw_nb nb 0 {cw}
Cw_vbp vbp 0 {cw}
Cw_vbn vbn 0 {cw}
Cw_vhi vhi 0 {cw}
Cw_vlo vlo 0 {cw}
.control
set noaskquit
* read vmid and the supply at the operating point, then sweep vctrl over the supply
op
let vm = v(vmid)
let vs = v(vdd)
set vmv = $&vm
set vsv = $&vs
dc vc 0 $vsv 0.005
let ring = -4 * i(ep)
let slope = deriv(ring)
meas dc iv find ring at=$vmv
meas dc sv find slope at=$vmv
meas dc i0 find ring at=0
meas dc i1 find ring at=$vsv
let i_vmid_ua = iv * 1e6
let slope_ua_per_v = sv * 1e6
let i_zero_ua = i0 * 1e6
let i_vdd_ua = i1 * 1e6
echo i_vmid_ua = $&i_vmid_ua
echo slope_ua_per_v = $&slope_ua_per_v
echo i_zero_ua = $&i_zero_ua
echo i_vdd_ua = $&i_vdd_ua
quit
.endc
.end
