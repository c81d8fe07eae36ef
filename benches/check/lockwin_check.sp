* lockwin_check: lock window at tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_1x.spice
.include circuits/lockwin.sp
.param vdd=0.70 kr=1.0 kc=1.0
.temp 25
.options method=trap rshunt=1e11
* rshunt: TSPC nodes float at DC; at ff_cold (and ss_cold) the operating point fails without a
* shunt (1e12 is not enough at ff_cold). 1e11 ohm is 7 pA at 0.7 V, under the devices' leakage.
Vdd vdd 0 {vdd}
Vss vss 0 0
* ref: rising edges at 1, 5, 9 ns; the verdict on the 9 ns edge is registered at 11 ns
Vref ref 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
Vfb fb 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
Vrstb rstb 0 pwl(0 0 0.5n 0 0.51n {vdd})
Xlw ref fb rstb inwin vdd vss lockwin
Cw_ref ref vss {cw}
Cw_fb fb vss {cw}
Cw_rstb rstb vss {cw}
Cw_inwin inwin vss {cw}
.control
let vd = 0.70
let nstep = 49
let fails = 0
let unsteady = 0
let wneg = 0
let wpos = 0
let mneg = 1
let mpos = 1
let pw = 1.99n
repeat 2
  let i = 0
  while i lt nstep
    let e = -60p + 2.5p*i
    let td = 1n + e
    alter @vfb[pulse] = [ 0 $&vd $&td 10p 10p $&pw 4n ]
    tran 5p 12n
    let res = -1
    if time[length(time)-1] gt 11.9n
      meas tran v8 find v(inwin) at=8n
      meas tran v12 find v(inwin) at=12n
      let res = (v8 gt vd/2) + 2*(v12 gt vd/2)
    end
    set rr = "$&res"
    destroy all
    let res = $rr
    let ae = abs(e)
    if res lt 0
      let fails = fails + 1
    end
    if res eq 1 or res eq 2
      let unsteady = unsteady + 1
    end
    if res eq 3
      if e lt 0 and ae gt wneg
        let wneg = ae
      end
      if e gt 0 and ae gt wpos
        let wpos = ae
      end
    end
    if res eq 0
      if e lt 0 and ae lt mneg
        let mneg = ae
      end
      if e gt 0 and ae lt mpos
        let mpos = ae
      end
    end
    let i = i + 1
  end
  let pw = 0.6n
end
* rstb clears inwin: fb on time, rstb low from 10 ns
alter @vfb[pulse] = [ 0 $&vd 1n 10p 10p 1.99n 4n ]
alter @vrstb[pwl] = [ 0 0 0.5n 0 0.51n $&vd 10n $&vd 10.01n 0 ]
tran 5p 12n
let rok = 0
if time[length(time)-1] gt 11.9n
  meas tran vb find v(inwin) at=9.9n
  meas tran va find v(inwin) at=10.5n
  let rok = (vb gt vd/2) and (va lt vd/2)
else
  let fails = fails + 1
end
set rokv = "$&rok"
destroy all
let rok = $rokv
let window_ps_neg = wneg*1e12
let window_ps_pos = wpos*1e12
let window_min_ps_neg = mneg*1e12
let window_min_ps_pos = mpos*1e12
let window_ps = window_ps_neg
if window_ps_pos gt window_ps
  let window_ps = window_ps_pos
end
let window_min_ps = window_min_ps_neg
if window_min_ps_pos lt window_min_ps
  let window_min_ps = window_min_ps_pos
end
echo "window_ps = $&window_ps"
echo "window_min_ps = $&window_min_ps"
echo "window_ps_neg = $&window_ps_neg"
echo "window_ps_pos = $&window_ps_pos"
echo "window_min_ps_neg = $&window_min_ps_neg"
echo "window_min_ps_pos = $&window_min_ps_pos"
echo "unsteady_points = $&unsteady"
echo "rstb_clear_ok = $&rok"
echo "sim_failures = $&fails"
.endc
.end
