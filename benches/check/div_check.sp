* div_check: prescaler and counters together at tt (0.70 V, 25 C), driven by an ideal full-swing clock
* with 15 ps edges and 50 % duty; division and timing. Prints name = value lines:
*   errors                 fb periods that differ from N x Tclk by more than Tclk/2, over the 6.6 and 0.4 GHz runs
*   fb_period_ps_nNN       mean fb period at 6.6 GHz for each N (expected N x 151.5 ps)
*   f_low_ghz, f_high_ghz  lowest and highest input rates at which every tested N divided right
*   mc_settle_ps, mc_slack_ps  mc path at 6.6 GHz: clk edge to mc settled, and slack to the edge that reads it
*   fb_high_ps, fb_rise_ps fb's high time and 20-80 % rise into 3 fF at 6.6 GHz, N = 24
*   power_*_mw             prescaler and counters at 6.6 GHz, N = 24 (an upper bound for the 6.0 GHz budget)
*   heal_false_flags       6.6 and 0.4 GHz runs that ended with heal set (expected 0)
* Runs: 6.6 GHz for N = 12 13 15 16 19 24 (four fb periods each); 0.4 GHz for N = 12 16 24 (three
* periods each); reach at 8 to 12 GHz (N = 13: both moduli, three periods) until the first failure.
* Steps: at most Tclk/50, and at most 5 ps (larger steps stop ngspice with "Timestep too small").
* The heal checks are benches/div_check_heal.sp. Run from the repository root:
* make check-div_check (ngspice from the project root, with the kit's OSDI models loaded).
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
vhc heal_clr 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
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
* Loop state lives in the const plot. Each run measures in its own tran plot, passes its result out
* through a shell variable, and is destroyed ("destroy all" makes const the current plot again), so
* every update below lands in const.
let errors = 0
let falseheal = 0
let fast_ok = 1
let slow_ok = 1
let fhigh = 0
let flow = 99
let going = 0
let vd = 0.7
let tc = 151.52e-12
let nn = 0
let i = 0
compose plist values 3 3 3 4 4 6
compose slist values 0 1 3 0 3 0
compose plow values 3 4 6
compose flist values 8 9 10 11 12
* ---------------- 6.6 GHz, every N: four fb periods from the first rising edge ------------
alter @vclk[pulse] = [ 0 0.7 0 15p 15p 60.76p 151.52p ]
let i = 0
while i lt 6
  let pp = plist[i]
  let ss = slist[i]
  let v0 = vd*(pp - 2*floor(pp/2))
  let v1 = vd*(floor(pp/2) - 2*floor(pp/4))
  let v2 = vd*floor(pp/4)
  let w0 = vd*(ss - 2*floor(ss/2))
  let w1 = vd*floor(ss/2)
  alter vp0 $&v0
  alter vp1 $&v1
  alter vp2 $&v2
  alter vs0 $&w0
  alter vs1 $&w1
  let nn = 4*pp + ss
  let tstop = 1.2e-9 + 5.4*nn*tc
  let tmax = tc/50
  tran $&tmax $&tstop uic
  let t1 = -1
  let t5 = -1
  meas tran t1 when v(fb)=0.35 rise=1
  meas tran t5 when v(fb)=0.35 rise=5
  let k = 2
  let bad = 0
  let tprev = t1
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
  meas tran hf find v(heal) at=$&tstop
  let hflag = hf gt 0.35
  let fbper = 1e12*(t5 - t1)/4
  echo "fb_period_ps_n$&nn = $&fbper"
  if nn = 13
*   mc path: from the clk edge at which pout rises to mc crossing mid-supply, against one pout
*   cycle (4 clk): the prescaler reads mc on the clk edge at which pout next rises
    let found = 0
    let r = 8
    while r lt 16
      if found = 0
        let tpr = -1
        meas tran tpr when v(pout)=0.35 rise=$&r
        let tmc = -1
        meas tran tmc when v(mc)=0.35 cross=1 td=$&tpr
        if tmc gt tpr and tmc lt tpr + 4*tc
          let found = 1
          let tedge = tc*floor((tpr - 7.5e-12)/tc) + 7.5e-12
          let mcs = 1e12*(tmc - tedge)
          let mcslack = 1e12*4*tc - mcs
          echo "mc_settle_ps = $&mcs"
          echo "mc_slack_ps = $&mcslack"
        end
      end
      let r = r + 1
    end
  end
  if nn = 24
    meas tran fbf when v(fb)=0.35 fall=3
    meas tran fbr when v(fb)=0.35 rise=3
    let fbh = 1e12*(fbf - fbr)
    meas tran fbr1 when v(fb)=0.14 rise=3
    meas tran fbr2 when v(fb)=0.56 rise=3
    let fbrise = 1e12*(fbr2 - fbr1)
    meas tran ip avg i(vddp) from=$&t1 to=$&t5
    meas tran ic avg i(vddc) from=$&t1 to=$&t5
    let pwp = -1e3*ip*vd
    let pwc = -1e3*ic*vd
    echo "fb_high_ps = $&fbh"
    echo "fb_rise_ps = $&fbrise"
    echo "power_prescaler_mw = $&pwp"
    echo "power_counters_mw = $&pwc"
  end
  set b_run = "$&bad"
  set h_run = "$&hflag"
  destroy all
  let errors = errors + $b_run
  if $b_run gt 0
    let fast_ok = 0
  end
  let falseheal = falseheal + $h_run
  let i = i + 1
end
* ---------------- 0.4 GHz, N = 12 16 24 (S = 0): three fb periods ---------------------------
let tc = 2.5e-9
alter @vclk[pulse] = [ 0 0.7 0 15p 15p 1.235n 2.5n ]
alter vs0 0
alter vs1 0
let i = 0
while i lt 3
  let pp = plow[i]
  let v0 = vd*(pp - 2*floor(pp/2))
  let v1 = vd*(floor(pp/2) - 2*floor(pp/4))
  let v2 = vd*floor(pp/4)
  alter vp0 $&v0
  alter vp1 $&v1
  alter vp2 $&v2
  let nn = 4*pp
  let tstop = 1.2e-9 + 4.4*nn*tc
  tran 5p $&tstop uic
  let k = 2
  let bad = 0
  let tprev = -1
  meas tran tprev when v(fb)=0.35 rise=1
  while k lt 5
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
  meas tran hf find v(heal) at=$&tstop
  let hflag = hf gt 0.35
  set b_run = "$&bad"
  set h_run = "$&hflag"
  destroy all
  let errors = errors + $b_run
  if $b_run gt 0
    let slow_ok = 0
  end
  let falseheal = falseheal + $h_run
  let i = i + 1
end
* ---------------- reach: 8 to 12 GHz, N = 13, three fb periods, until the first failure ------
alter vp0 0.7
alter vp1 0.7
alter vp2 0
alter vs0 0.7
alter vs1 0
let nn = 13
if fast_ok gt 0
  let fhigh = 6.6
end
let going = fast_ok
let i = 0
while i lt 5
  if going gt 0
    let ff = flist[i]
    let tc = 1e-9/ff
    let pw = tc/2 - 15e-12
    alter @vclk[pulse] = [ 0 0.7 0 15p 15p $&pw $&tc ]
    let tstop = 1.2e-9 + 4.4*nn*tc
    let tmax = tc/50
    tran $&tmax $&tstop uic
    let bad = 0
    let tprev = -1
    meas tran tprev when v(fb)=0.35 rise=1
    let k = 2
    while k lt 5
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
    if $b_run gt 0
      let going = 0
    else
      let fhigh = ff
    end
  end
  let i = i + 1
end
if slow_ok gt 0
  let flow = 0.4
end
echo "errors = $&errors"
echo "f_low_ghz = $&flow"
echo "f_high_ghz = $&fhigh"
echo "heal_false_flags = $&falseheal"
rusage time
.endc
.end
