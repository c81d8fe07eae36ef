* core_check: vco and bias at tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_1x.spice
.include circuits/bias.sp
.include circuits/vco.sp
.temp 25
.param vdd=0.70 kr=1.0 kc=1.0
vddb vddb 0 {vdd}
vddv vddv 0 {vdd}
iref iref 0 20u
vc vctrl 0 0.35
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
xb iref vctrl vmid pb nb vbp vbn vhi vlo vddb 0 bias
xv vbp vbn b0 b1 b2 b3 osc vddv 0 vco
Cl osc 0 3f
Cw_iref iref 0 {cw}
Cw_vctrl vctrl 0 {cw}
Cw_vmid vmid 0 {cw}
Cw_pb pb 0 {cw}
Cw_nb nb 0 {cw}
Cw_vbp vbp 0 {cw}
Cw_vbn vbn 0 {cw}
Cw_vhi vhi 0 {cw}
Cw_vlo vlo 0 {cw}
Cw_b0 b0 0 {cw}
Cw_b1 b1 0 {cw}
Cw_b2 b2 0 {cw}
Cw_b3 b3 0 {cw}
Cw_osc osc 0 {cw}
.ic v(xv.n1)=0
.save v(osc) vddv#branch vddb#branch
.options method=trap
.control
set numdgt=4
let vdd = 0.70
let vh = vdd/2
let best = 100
let bb = -1
let f6 = 0
let duty6 = 0
let pv6 = 0
let pb6 = 0
let kv6 = 0
let f25 = 0
let f35 = 0
let f45 = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c0 = $b - 2*floor($b/2)
  let c1 = floor($b/2) - 2*floor($b/4)
  let c2 = floor($b/4) - 2*floor($b/8)
  let c3 = floor($b/8)
  alter vb0 dc = $&c0*0.7
  alter vb1 dc = $&c1*0.7
  alter vb2 dc = $&c2*0.7
  alter vb3 dc = $&c3*0.7
  let fg = 1.8e9*1.075^$b
  foreach v 0.15 0.25 0.35 0.45 0.55 0.70
    alter vc dc = $v
    let tstop = 1n + 12/fg
    let tstep = 1/(60*fg)
    tran $&tstep $&tstop 0 $&tstep
    meas tran t1 when v(osc)=$&vh rise=1 td=1n
    meas tran t11 when v(osc)=$&vh rise=11 td=1n
    let f = 10/(t11-t1)/1e9
    let mvv = $v*1000
    set mv = "$&mvv"
    if $v = 0.70
      set mv = dd
    end
    echo f_b{$b}_v{$mv} = $&f
    if $v = 0.25
      let const.f25 = f
    end
    if $v = 0.45
      let const.f45 = f
    end
    if $v = 0.35
      let const.f35 = f
      let tr1 = t1
      meas tran tf1 when v(osc)=$&vh fall=1 td=$&tr1
      let duty = 100*(tf1-t1)*f*1e9
      meas tran iv avg i(vddv) from=$&t1 to=$&t11
      meas tran ib avg i(vddb) from=$&t1 to=$&t11
      if abs(f-6) < best
        let const.best = abs(f-6)
        let const.bb = $b
        let const.f6 = f
        let const.duty6 = duty
        let const.pv6 = -iv*vdd*1e3
        let const.pb6 = -ib*vdd*1e3
      end
    end
    destroy all
  end
  let kv = (f45-f25)/0.2
  if abs(f35-6) = best
    let const.kv6 = kv
  end
end
echo band_6g = $&bb
echo f_6g_ghz = $&f6
echo duty_6g_pct = $&duty6
echo kvco_6g_ghz_per_v = $&kv6
let kf = kv6/f6
echo kvco_over_f_6g_per_v = $&kf
echo p_vco_6g_mw = $&pv6
echo p_bias_6g_mw = $&pb6
.endc
.end
