* refmon_check: the reference monitor at tt, one 840 ns transient on a fixed timeline.
* ref: 250 MHz, rising edges at 1 + 4k ns, gated off (in a low phase) from 704 to 752 ns: its last
* edge before the gap is at 701 ns. fb: in lock from 24 ns, its edges at the reference edges with a
* deterministic +-2 ps jitter (a slow sine on the phase); 125 MHz from 296 ns (edges on every other
* reference edge, with +-2 ps); stopped from 552 ns (last edge at 545 ns, so the first reference edge
* after it is at 549 ns); in lock again from 616 ns. Mode switches fall where every fb form is low.
*   0..10.5 ns  rst_n low; rstb_a must rise just after the 17 ns reference edge (second after release)
*   640..644 ns clr (fb back since 616 ns: fbdead must have held until then, and clear)
*   735..739 ns clr while ref is still absent: lor must fall, then rise again
*   790..794 ns clr after ref returned at 753 ns: lor must clear and stay clear
*   hold_l, gate_l step through all four combinations while lor = fbdead = 0 (checked at 120, 170,
*   220, 270 and 830 ns), and are 0, 1 while fbdead (590 ns) and lor (730 ns) are high.
* Prints rstb_a_release_ok, refwin_period_ns, refwin_high_ns, refwin_launch_ps (refwin's rise after
* the reference's falling edge), fbdead_false_trips, fbdead_trip_periods, fbdead_held, fbdead_clear_ok,
* lor_false_trips, lor_trip_periods, lor_reraise_ok, lor_held, lor_clear_ok, hold_gate_errors.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/wires_1x.spice
.include ../circuits/refmon.sp
.param vdd=0.70 kr=1.0 kc=1.0
.temp 25
.options method=trap rshunt=1e11
* rshunt: TSPC nodes float at DC; at ff_cold (and ss_cold) the operating point fails without a
* shunt (1e12 is not enough at ff_cold). 1e11 ohm is 7 pA at 0.7 V, under the devices' leakage.
* 5 ps steps: with 20 ps steps the run aborts at reference edges (timestep too small at refb)
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefraw refraw 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
Vrefen refen 0 pwl(0 1 704n 1 704.01n 0 752n 0 752.01n 1)
Bref ref 0 v = v(refraw)*v(refen)
* fb modes: m1 = 250 MHz in lock, m2 = 125 MHz
Vm1 m1 0 pwl(0 0 24n 0 24.01n 1 296n 1 296.01n 0 616n 0 616.01n 1)
Vm2 m2 0 pwl(0 0 296n 0 296.01n 1 552n 1 552.01n 0)
Bfb fb 0 v = {vdd}*( v(m1)*0.5*(1+tanh(50*sin(2*pi*(time-1n+2p*sin(2*pi*23.3e6*time))/4n)))
+ + v(m2)*0.5*(1+tanh(100*sin(2*pi*(time-1n+2p*sin(2*pi*17.9e6*time))/8n))) )
Vrst_n rst_n 0 pwl(0 0 10.5n 0 10.51n {vdd})
Vclr clr 0 pwl(0 0 640n 0 640.02n {vdd} 644n {vdd} 644.02n 0 735n 0 735.02n {vdd} 739n {vdd} 739.02n 0
+ 790n 0 790.02n {vdd} 794n {vdd} 794.02n 0)
Vhold_l hold_l 0 pwl(0 {vdd} 100n {vdd} 100.02n 0 200n 0 200.02n {vdd} 250n {vdd} 250.02n 0)
Vgate_l gate_l 0 pwl(0 0 150n 0 150.02n {vdd})
Xrm ref fb rst_n clr hold_l gate_l refwin lor fbdead rstb_a hold gate vdd vss refmon
Cw_ref ref vss {cw}
Cw_fb fb vss {cw}
Cw_rst_n rst_n vss {cw}
Cw_clr clr vss {cw}
Cw_hold_l hold_l vss {cw}
Cw_gate_l gate_l vss {cw}
Cw_refwin refwin vss {cw}
Cw_lor lor vss {cw}
Cw_fbdead fbdead vss {cw}
Cw_rstb_a rstb_a vss {cw}
Cw_hold hold vss {cw}
Cw_gate gate vss {cw}
.control
let vd = 0.70
let h = vd/2
tran 5p 840n
* a run that stops short (aborted) counts as a failure; its figures are then void
let fails = 1
if time[length(time)-1] gt 839n
  let fails = 0
end
* rstb_a: low before the 17 ns edge, high within 100 ps after it
meas tran ra_t when v(rstb_a)=h rise=1
meas tran ra_pre max v(rstb_a) from=10.6n to=16.99n
let rstb_a_release_ok = (ra_t gt 17n) and (ra_t lt 17.1n) and (ra_pre lt h)
* refwin
meas tran rw_r1 when v(refwin)=h rise=1
meas tran rw_r2 when v(refwin)=h rise=2
meas tran rw_f1 when v(refwin)=h fall=1 td=rw_r1
let refwin_period_ns = (rw_r2 - rw_r1)*1e9
let refwin_high_ns = (rw_f1 - rw_r1)*1e9
let refwin_launch_ps = ((rw_r1 - 3n) - 4n*floor((rw_r1 - 3n)/4n))*1e12
* fbdead: no trip in lock (30..296 ns) or at 125 MHz (296..560 ns)
meas tran fd_a max v(fbdead) from=30n to=296n
meas tran fd_b max v(fbdead) from=296n to=560n
let fbdead_false_trips = (fd_a gt h) + (fd_b gt h)
meas tran fd_t when v(fbdead)=h rise=1 td=560n
let fbdead_trip_periods = floor((fd_t - 549n)/4n) + 1
meas tran fd_h min v(fbdead) from=600n to=639n
meas tran fd_c max v(fbdead) from=650n to=700n
let fbdead_held = fd_h gt h
let fbdead_clear_ok = fd_c lt h
* lor
meas tran lr_a max v(lor) from=20n to=702n
let lor_false_trips = lr_a gt h
meas tran lr_t when v(lor)=h rise=1 td=702n
let lor_trip_periods = (lr_t - 701n)/4n
meas tran lr_d min v(lor) from=736n to=739n
meas tran lr_e min v(lor) from=745n to=789n
let lor_reraise_ok = (lr_d lt h) and (lr_e gt h)
let lor_held = lr_e gt h
meas tran lr_c max v(lor) from=800n to=840n
let lor_clear_ok = lr_c lt h
* hold and gate truth
let e = 0
meas tran hx find v(hold) at=120n
meas tran gx find v(gate) at=120n
let e = e + (hx gt h) + (gx gt h)
meas tran hx find v(hold) at=170n
meas tran gx find v(gate) at=170n
let e = e + (hx gt h) + (gx lt h)
meas tran hx find v(hold) at=220n
meas tran gx find v(gate) at=220n
let e = e + (hx lt h) + (gx lt h)
meas tran hx find v(hold) at=270n
meas tran gx find v(gate) at=270n
let e = e + (hx gt h) + (gx lt h)
meas tran hx find v(hold) at=590n
meas tran gx find v(gate) at=590n
let e = e + (hx lt h) + (gx gt h)
meas tran hx find v(hold) at=730n
meas tran gx find v(gate) at=730n
let e = e + (hx lt h) + (gx gt h)
meas tran hx find v(hold) at=830n
meas tran gx find v(gate) at=830n
let e = e + (hx gt h) + (gx lt h)
let hold_gate_errors = e
* supply current, for the power
meas tran ivdd avg i(vdd) from=30n to=290n
let power_uw = -ivdd*vd*1e6
echo "rstb_a_release_ok = $&rstb_a_release_ok"
echo "refwin_period_ns = $&refwin_period_ns"
echo "refwin_high_ns = $&refwin_high_ns"
echo "refwin_launch_ps = $&refwin_launch_ps"
echo "fbdead_false_trips = $&fbdead_false_trips"
echo "fbdead_trip_periods = $&fbdead_trip_periods"
echo "fbdead_held = $&fbdead_held"
echo "fbdead_clear_ok = $&fbdead_clear_ok"
echo "lor_false_trips = $&lor_false_trips"
echo "lor_trip_periods = $&lor_trip_periods"
echo "lor_reraise_ok = $&lor_reraise_ok"
echo "lor_held = $&lor_held"
echo "lor_clear_ok = $&lor_clear_ok"
echo "hold_gate_errors = $&hold_gate_errors"
echo "power_uw = $&power_uw"
echo "sim_failures = $&fails"
.endc
.end
