* pfd_check: detector pulses against phase offset
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_1x.spice
.include circuits/pfd.sp
.param vdd=0.70 kr=1.0 kc=1.0
.temp 25
.options method=trap
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
* fb: rising edges at 1 + 4k ns + off(k), high for 1.5 ns (so no two falling edges sit within a few ps)
Vfb fb 0 pwl(0 0 1.000n 0 1.020n {vdd} 2.520n {vdd} 2.540n 0 4.900n 0 4.920n {vdd} 6.420n {vdd} 6.440n 0 8.980n 0
+ 9.000n {vdd} 10.500n {vdd} 10.520n 0 12.995n 0 13.015n {vdd} 14.515n {vdd} 14.535n 0 17.000n 0
+ 17.020n {vdd} 18.520n {vdd} 18.540n 0 21.005n 0 21.025n {vdd} 22.525n {vdd} 22.545n 0 25.020n 0
+ 25.040n {vdd} 26.540n {vdd} 26.560n 0 29.100n 0 29.120n {vdd} 30.620n {vdd} 30.640n 0 )
Xpfd ref fb up upb dn dnb vdd 0 pfd
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
Cw_ref ref 0 {cw}
Cw_fb fb 0 {cw}
Cw_up up 0 {cw}
Cw_upb upb 0 {cw}
Cw_dn dn 0 {cw}
Cw_dnb dnb 0 {cw}
.control
set noaskquit
tran 0.5p 33n 0 2p uic
let tlast = time[length(time) - 1]
let run_ok = 0
if tlast > 32.99e-9
  let run_ok = 1
end
let vsup = v(vdd)[0]
let vh = 0.5 * vsup
let offs = vector(7)
let offs[0] = -100e-12
let offs[1] = -20e-12
let offs[2] = -5e-12
let offs[3] = 0
let offs[4] = 5e-12
let offs[5] = 20e-12
let offs[6] = 100e-12
let skew_max = 0
let err_max = 0
let k = 0
while k < 7
  let off = offs[k]
  let t0 = 4e-9 * (k + 1) + 0.5e-9
  let t1 = t0 + 4e-9
  meas tran t_upr when v(up)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran t_upf when v(up)=$&vh fall=1 from=$&t0 to=$&t1
  meas tran t_dnr when v(dn)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran t_dnf when v(dn)=$&vh fall=1 from=$&t0 to=$&t1
  meas tran t_upbf when v(upb)=$&vh fall=1 from=$&t0 to=$&t1
  meas tran t_upbr when v(upb)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran t_dnbf when v(dnb)=$&vh fall=1 from=$&t0 to=$&t1
  meas tran t_dnbr when v(dnb)=$&vh rise=1 from=$&t0 to=$&t1
  let up_ps = (t_upf - t_upr) * 1e12
  let dn_ps = (t_dnf - t_dnr) * 1e12
  let err_ps = up_ps - dn_ps - off * 1e12
  let s1 = (t_upbf - t_upr) * 1e12
  let s2 = (t_upbr - t_upf) * 1e12
  let s3 = (t_dnbf - t_dnr) * 1e12
  let s4 = (t_dnbr - t_dnf) * 1e12
  let skew = max(max(abs(s1), abs(s2)), max(abs(s3), abs(s4)))
  if skew > skew_max
    let skew_max = skew
  end
  if abs(err_ps) > err_max
    let err_max = abs(err_ps)
  end
  if off = 0
    let reset_ps = 0.5 * (up_ps + dn_ps)
    meas tran i_avg avg i(vdd) from=$&t0 to=$&t1
    let power_uw = -i_avg * vsup * 1e6
  end
  let offp = off * 1e12
  echo "off_ps = $&offp  up_ps = $&up_ps  dn_ps = $&dn_ps  diff_err_ps = $&err_ps  skew_up_ps = $&s1 $&s2  skew_dn_ps = $&s3 $&s4"
  let k = k + 1
end
echo "reset_ps = $&reset_ps"
echo "diff_err_max_ps = $&err_max"
echo "skew_max_ps = $&skew_max"
echo "power_uw = $&power_uw"
echo "run_ok = $&run_ok"
.endc
.end
