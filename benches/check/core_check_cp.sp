* core_check_cp: charge pump and bias at tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_1x.spice
.include circuits/bias.sp
.include circuits/cp.sp
.include circuits/lpf.sp
.temp 25
.param vdd=0.70 kr=1.0 kc=1.0
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddh vddh 0 {vdd}
iref iref 0 20u
vc vctrl 0 0.35
vup up 0 pwl(0 0 1n 0 1.01n {vdd} 3n {vdd} 3.01n 0)
vupb upb 0 pwl(0 {vdd} 1n {vdd} 1.01n 0 3n 0 3.01n {vdd})
vdn dn 0 pwl(0 0 1n 0 1.01n {vdd} 3n {vdd} 3.01n 0 5n 0 5.01n {vdd} 7n {vdd} 7.01n 0)
vdnb dnb 0 pwl(0 {vdd} 1n {vdd} 1.01n 0 3n 0 3.01n {vdd} 5n {vdd} 5.01n 0 7n 0 7.01n {vdd})
vhold hold 0 0
vi0 icp0 0 0
vi1 icp1 0 0
vi2 icp2 0 {vdd}
xb iref vctrl vmid pb nb vbp vbn vhi vlo vddb 0 bias
xc up upb dn dnb hold vmid vctrl pb nb icp0 icp1 icp2 vddc 0 cp
* hold test: a second pump on the loop filter, idle, hold rising at 1 ns
vholdh holdh 0 pwl(0 0 1n 0 1.01n {vdd})
xh 0 vddh 0 vddh holdh vmid vch pb nb icp0 icp1 icp2 vddh 0 cp
xl vch 0 lpf
Cw_iref iref 0 {cw}
Cw_vctrl vctrl 0 {cw}
Cw_vmid vmid 0 {cw}
Cw_pb pb 0 {cw}
Cw_nb nb 0 {cw}
Cw_vbp vbp 0 {cw}
Cw_vbn vbn 0 {cw}
Cw_vhi vhi 0 {cw}
Cw_vlo vlo 0 {cw}
Cw_up up 0 {cw}
Cw_upb upb 0 {cw}
Cw_dn dn 0 {cw}
Cw_dnb dnb 0 {cw}
Cw_hold hold 0 {cw}
Cw_holdh holdh 0 {cw}
Cw_icp0 icp0 0 {cw}
Cw_icp1 icp1 0 {cw}
Cw_icp2 icp2 0 {cw}
Cw_vch vch 0 {cw}
.ic v(vch)=0.55 v(xl.nz)=0.55
.options method=trap
.control
set numdgt=4
let vdd = 0.70
let pcp = 0
foreach code 4 0 7
  let c0 = $code - 2*floor($code/2)
  let c1 = floor($code/2) - 2*floor($code/4)
  let c2 = floor($code/4)
  alter vi0 dc = $&c0*vdd
  alter vi1 dc = $&c1*vdd
  alter vi2 dc = $&c2*vdd
  set cs = "$&c2$&c1$&c0"
  foreach v 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60
    alter vc dc = $v
    tran 5p 8n 0 5p
    meas tran ilk avg i(vc) from=0.2n to=0.9n
    meas tran inet avg i(vc) from=2n to=3n
    meas tran idn avg i(vc) from=6n to=7n
    let idnu = (ilk-idn)*1e6
    let iupu = (inet-ilk)*1e6 + idnu
    let mis = 200*(iupu-idnu)/(iupu+idnu)
    let lk = ilk*1e9
    let mvv = $v*1000
    set mv = "$&mvv"
    echo iup_icp{$cs}_v{$mv}_ua = $&iupu
    echo idn_icp{$cs}_v{$mv}_ua = $&idnu
    echo mis_icp{$cs}_v{$mv}_pct = $&mis
    if $code = 4
      echo leak_v{$mv}_na = $&lk
      if $v = 0.35
        meas tran icc avg i(vddc) from=0.2n to=0.9n
        let const.pcp = -icc*vdd*1e3
      end
    end
    destroy all
  end
end
echo p_cp_mid_mw = $&pcp
* hold: vch from 0.55 V to vmid
alter vi0 dc = 0
alter vi1 dc = 0
alter vi2 dc = $&vdd
tran 50p 1u 0 50p
meas tran vm find v(vmid) at=1u
let lim = vm + 0.01
meas tran th when v(vch)=$&lim fall=1
meas tran v50 find v(vch) at=51n
let thn = (th-1n)*1e9
let d50 = (v50-vm)*1e3
echo hold_to_10mv_ns = $&thn
echo hold_err_at_50ns_mv = $&d50
echo vmid_v = $&vm
* rail flags: vctrl swept, each flag's trip point at vdd/2
dc vc 0.05 0.65 0.002
meas dc vhi_trip when v(vhi)=0.35 rise=1
meas dc vlo_trip when v(vlo)=0.35 fall=1
echo vhi_trip_v = $&vhi_trip
echo vlo_trip_v = $&vlo_trip
.endc
.end
