* refmon_cases: the reference monitor's duties at one corner, nominal devices, one 400 ns transient.
* Cases of the second review (S1: fbdead must mean that fb has stopped; S3: lor sticky until clr) and the plan's
* reset and hold/gate duties. Run by benches/run_deck.py (which puts the corner's header and the cells ahead of it,
* and tries a smaller maximum step if ngspice stalls): signoff sim signoff/pll.toml refmon_cases --corner tt
* Timeline (ref rising edges at 1 + 4k ns):
*   0..10.5 ns  rst_n low; rstb_a must rise just after the 17 ns reference edge (the second after release)
*   24..104 ns  fb in lock, its edges on the reference edges with +-2 ps of jitter (a slow sine on its phase)
*   104..184 ns fb at 125 MHz (N = 24 with the ring at 3 GHz): every second reference interval has no fb edge
*   184..232 ns fb stopped (last edge at the 177 ns reference edge, +-2 ps): fbdead after 8 reference edges
*               with no fb edge, counted from the first reference edge after fb's last edge
*   232 ns on   fb in lock again; clr at 240..244 ns: fbdead must have held until then, and clear
*   288..336 ns ref stopped (last edge 285 ns): lor within 3..8 periods; clr at 319..323 ns with ref still
*               absent: lor falls and rises again; ref back at 337 ns: lor must stay high until clr at 374 ns
*   hold_l, gate_l: all four combinations while lor = fbdead = 0 (checked at 40, 70, 130, 170 ns); with fbdead
*               (228 ns) or lor (316 ns) high, hold = 1 and gate = 0 whatever hold_l and gate_l say.
* Prints rstb_a_release_ok, fbdead_false_trips, fbdead_trip_periods, fbdead_held, fbdead_clear_ok,
* lor_false_trips, lor_trip_periods, lor_reraise_ok, lor_held, lor_clear_ok, hold_gate_errors, run_ok.
.options method=trap
* From power-on (uic: every node at 0, the supply ramps in 0.2 ns, rst_n low): the TSPC nodes and latches have
* no operating point that converges at the cold corners.
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Vss vss 0 0
Vrefraw refraw 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)
Vrefen refen 0 pwl(0 1 288n 1 288.01n 0 336n 0 336.01n 1)
Bref ref 0 v = v(refraw)*v(refen)
Vm1 m1 0 pwl(0 0 24n 0 24.01n 1 104n 1 104.01n 0 232n 0 232.01n 1)
Vm2 m2 0 pwl(0 0 104n 0 104.01n 1 184n 1 184.01n 0)
Bfb fb 0 v = {vdd}*( v(m1)*0.5*(1+tanh(50*sin(2*pi*(time-1n+2p*sin(2*pi*23.3e6*time))/4n)))
+ + v(m2)*0.5*(1+tanh(100*sin(2*pi*(time-1n+2p*sin(2*pi*17.9e6*time))/8n))) )
Vrst_n rst_n 0 pwl(0 0 10.5n 0 10.51n {vdd})
Vclr clr 0 pwl(0 0 240n 0 240.02n {vdd} 244n {vdd} 244.02n 0 319n 0 319.02n {vdd} 323n {vdd} 323.02n 0
+ 374n 0 374.02n {vdd} 378n {vdd} 378.02n 0)
Vhold_l hold_l 0 pwl(0 {vdd} 60n {vdd} 60.02n 0 120n 0 120.02n {vdd} 150n {vdd} 150.02n 0)
Vgate_l gate_l 0 pwl(0 0 100n 0 100.02n {vdd})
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
.tran 1p 400n 0 5p uic
.control
run
let h = v(vdd)[length(time)-1]/2
* a run that stops short (aborted) counts as a failure
let run_ok = time[length(time)-1] gt 399n
meas tran ra_t when v(rstb_a)=h rise=1
meas tran ra_pre max v(rstb_a) from=10.6n to=16.99n
let rstb_a_release_ok = (ra_t gt 17n) and (ra_t lt 17.2n) and (ra_pre lt h)
meas tran fd_a max v(fbdead) from=30n to=104n
meas tran fd_b max v(fbdead) from=104n to=184n
let fbdead_false_trips = (fd_a gt h) + (fd_b gt h)
meas tran fd_t when v(fbdead)=h rise=1 td=184n
* the last fb edge sits within 2 ps of the 177 ns reference edge: that edge counts when fb came before it
meas tran fb_last when v(fb)=h rise=1 td=176n
meas tran ref_177 when v(ref)=h rise=1 td=176n
let first_empty = 181n - 4n*(fb_last lt ref_177)
let fbdead_trip_periods = floor((fd_t - first_empty)/4n) + 1
meas tran fd_h min v(fbdead) from=225n to=239n
meas tran fd_c max v(fbdead) from=250n to=286n
let fbdead_held = fd_h gt h
let fbdead_clear_ok = fd_c lt h
meas tran lr_a max v(lor) from=20n to=286n
let lor_false_trips = lr_a gt h
meas tran lr_t when v(lor)=h rise=1 td=286n
let lor_trip_periods = (lr_t - 285n)/4n
meas tran lr_d min v(lor) from=320n to=323n
meas tran lr_e min v(lor) from=330n to=373n
let lor_reraise_ok = (lr_d lt h) and (lr_e gt h)
let lor_held = lr_e gt h
meas tran lr_c max v(lor) from=385n to=400n
let lor_clear_ok = lr_c lt h
let e = 0
meas tran hx find v(hold) at=40n
meas tran gx find v(gate) at=40n
let e = e + (hx lt h) + (gx gt h)
meas tran hx find v(hold) at=70n
meas tran gx find v(gate) at=70n
let e = e + (hx gt h) + (gx gt h)
meas tran hx find v(hold) at=130n
meas tran gx find v(gate) at=130n
let e = e + (hx lt h) + (gx lt h)
meas tran hx find v(hold) at=170n
meas tran gx find v(gate) at=170n
let e = e + (hx gt h) + (gx lt h)
meas tran hx find v(hold) at=228n
meas tran gx find v(gate) at=228n
let e = e + (hx lt h) + (gx gt h)
meas tran hx find v(hold) at=316n
meas tran gx find v(gate) at=316n
let e = e + (hx lt h) + (gx gt h)
let hold_gate_errors = e
echo "rstb_a_release_ok = $&rstb_a_release_ok"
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
echo "run_ok = $&run_ok"
.endc
