* div_check_heal: self-healing checks of the prescaler (with the counters) at tt (0.70 V, 25 C), ideal
* full-swing clock with 15 ps edges. A charge kick (60 uA for 30 ps at 0.4 GHz, 10 ps at 6.6 GHz) is
* pushed into the floating node q1 in a clk-low phase, away from the level the shadow latch holds, so
* it flips q1 whichever level it has. Prints name = value lines:
*   heal_wrong_periods     wrong pout periods (expected 4 clk: N = 16, S = 0) in the 8 after the kick, 0.4 GHz,
*                          counting the period that runs across the kick
*   heal_flagged           heal latched by that flip (and low before it)
*   heal_clear_keeps_comp  a heal_clr pulse clears heal and leaves the compensators on
*   reset_clears_heal      an rstb pulse turns the compensators off
*   comp_latched_on        the compensators were on for the 6.6 GHz run that checks division with them
*   errors_comp            fb periods off by more than Tclk/2 with the compensators on (0.4 GHz after the
*                          kick, two periods of N = 16; 6.6 GHz, N = 13, four periods)
* Steps: at most 5 ps at 0.4 GHz, Tclk/50 at 6.6 GHz. Run from the repository root:
* ngspice -b benches/div_check_heal.sp.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_1x.spice
.include circuits/prescaler.sp
.include circuits/counters.sp
.temp 25
.param vdd=0.70 kr=1 kc=1
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 15p 15p 60.76p 151.52p)
vrst rstb 0 pwl(0 0 1n 0 1.015n {vdd})
vhc heal_clr 0 pwl(0 0 1 0)
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
* charge kick into the floating node q1: pushes q1 away from the value the shadow latch holds (so it
* flips q1 whichever level it has), only while vkick is 1 (a 0/1 window, off unless a run sets it)
vkick kick 0 pwl(0 0 1 0)
Bkick 0 xpre.q1 I = -60u*v(kick)*tanh((v(xpre.l) - 0.35)/0.02)
xpre clk mc rstb heal_clr pout heal vddp 0 prescaler
xcnt pout p0 p1 p2 s0 s1 s2 rstb mc fb vddc 0 counters
Cfb fb 0 3f
Cw_clk clk 0 {cw}
Cw_mc mc 0 {cw}
Cw_pout pout 0 {cw}
Cw_heal heal 0 {cw}
Cw_fb fb 0 {cw}
Cw_rstb rstb 0 {cw}
Cw_hc heal_clr 0 {cw}
.options method=trap
.control
set noaskquit
* vectors that outlive a tran are made here, in the const plot
let errors = 0
let vd = 0.7
let tc = 2.5e-9
let nn = 16
let tstop = 118e-9
let tmax = 5e-12
let comp_on = 0
let bad = 0
alter @vclk[pulse] = [ 0 0.7 0 15p 15p 1.235n 2.5n ]
* ---------------- heal: 0.4 GHz, N = 16, kick into q1 in a clk-low phase -------------------
* kick at 21.6 ns (8.64 clk periods: clk low), 30 ps; then 8 pout periods are checked (all /4:
* S = 0), and two fb periods with the compensators on; heal_clr pulse at 104 ns, then a reset pulse
* at 110 ns.
alter vp0 0
alter vp1 0
alter vp2 0.7
alter vs0 0
alter vs1 0
alter @vkick[pwl] = [ 0 0 21.6n 0 21.605n 1 21.635n 1 21.64n 0 ]
alter @vhc[pwl] = [ 0 0 104n 0 104.02n 0.7 105n 0.7 105.02n 0 ]
alter @vrst[pwl] = [ 0 0 1n 0 1.015n 0.7 110n 0.7 110.015n 0 113n 0 113.015n 0.7 ]
tran 5p 118n uic
let tk0 = 21.6e-9
let bad = 0
let tb = tk0 - 4.4*tc
let tprev = -1
let tpr2 = -1
meas tran tprev when v(pout)=0.35 rise=1 td=$&tb
meas tran tpr2 when v(pout)=0.35 rise=2 td=$&tb
if tpr2 gt 0 and tpr2 lt tk0
  let tprev = tpr2
end
let k = 1
while k lt 9
  let tk = -1
  meas tran tk when v(pout)=0.35 rise=$&k td=$&tk0
  if tprev lt 0 or tk lt 0
    let bad = bad + 1
  else
    if abs(tk - tprev - 4*tc) gt tc/2
      let bad = bad + 1
    end
  end
  let tprev = tk
  let k = k + 1
end
echo "heal_wrong_periods = $&bad"
meas tran hk find v(heal) at=99n
meas tran ek find v(xpre.en) at=99n
meas tran h0 find v(heal) at=21n
let flagged = (hk gt 0.35) * (h0 lt 0.35)
echo "heal_flagged = $&flagged"
meas tran hc find v(heal) at=108n
meas tran ec find v(xpre.en) at=108n
let keeps = (hc lt 0.35) * (ec gt 0.35)
echo "heal_clear_keeps_comp = $&keeps"
meas tran er find v(xpre.en) at=117n
let rclr = (er lt 0.35)
echo "reset_clears_heal = $&rclr"
* fb after the kick, compensators on: two periods of 16 clk
let f1 = -1
let f2 = -1
meas tran f1 when v(fb)=0.35 rise=1 td=22n
meas tran f2 when v(fb)=0.35 rise=2 td=22n
let badh = 0
if f1 lt 0 or f2 lt 0
  let badh = 1
else
  if abs(f2 - f1 - 16*tc) gt tc/2
    let badh = 1
  end
end
set b_run = "$&badh"
destroy all
let errors = errors + $b_run
alter @vkick[pwl] = [ 0 0 1 0 ]
alter @vhc[pwl] = [ 0 0 1 0 ]
alter @vrst[pwl] = [ 0 0 1n 0 1.015n 0.7 ]
* ---------------- 6.6 GHz with the compensators latched on (N = 13) -------------------------
let tc = 151.52e-12
alter @vclk[pulse] = [ 0 0.7 0 15p 15p 60.76p 151.52p ]
alter vp0 0.7
alter vp1 0.7
alter vp2 0
alter vs0 0.7
alter vs1 0
alter @vkick[pwl] = [ 0 0 1.6058n 0 1.6078n 1 1.6178n 1 1.6198n 0 ]
let nn = 13
let tstop = 1.7e-9 + 5.4*nn*tc
let tmax = tc/50
tran $&tmax $&tstop uic
meas tran ekon find v(xpre.en) at=$&tstop
let comp_on = 0
if ekon gt 0.35
  let comp_on = 1
end
echo "comp_latched_on = $&comp_on"
let bad = 0
if comp_on lt 1
  let bad = 1
end
let tprev = -1
meas tran tprev when v(fb)=0.35 rise=1
let k = 2
while k lt 6
  let tk = -1
  meas tran tk when v(fb)=0.35 rise=$&k
  if tprev lt 0 or tk lt 0
    let bad = bad + 1
  else
    if abs(tk - tprev - nn*tc) gt tc/2
      let bad = bad + 1
    end
  end
  let tprev = tk
  let k = k + 1
end
set b_run = "$&bad"
destroy all
let errors = errors + $b_run
alter @vkick[pwl] = [ 0 0 1 0 ]
echo "errors_comp = $&errors"
rusage time
.endc
.end
