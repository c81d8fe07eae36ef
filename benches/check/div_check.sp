* div_check: prescaler and counters at 6.6 GHz
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_1x.spice
.include circuits/prescaler.sp
.include circuits/counters.sp
.temp 25
.param vdd=0.70 kr=1 kc=1
vdd vdd 0 pwl(0 0 0.2n {vdd})
vin in 0 pulse(0 {vdd} 0.3n 10p 10p 58.5p 151.52p)
vrst rstb 0 pwl(0 0 1n 0 1.01n {vdd})
vhc heal_clr 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0

* drive clk through two inverters, as the ring buffer does
Ndp1 inb in vdd vdd pmos_lvt l=21n nfin=2
Ndn1 inb in 0 0 nmos_lvt l=21n nfin=2
Ndp2 clk inb vdd vdd pmos_lvt l=21n nfin=4
Ndn2 clk inb 0 0 nmos_lvt l=21n nfin=4

xpre clk mc rstb heal_clr pout heal vdd 0 prescaler
xcnt pout p0 p1 p2 s0 s1 s2 rstb mc fb vdd 0 counters
Cfb fb 0 3f
Cw_inb inb 0 {cw}
Cw_clk clk 0 {cw}
Cw_mc mc 0 {cw}
Cw_pout pout 0 {cw}
Cw_heal heal 0 {cw}
Cw_fb fb 0 {cw}
.options method=trap
.control
set noaskquit
let tc = 151.52e-12
let vd = 0.7
compose plist values 4 5 5 6
compose slist values 4 0 3 0
let i = 0
while i lt 4
  let pp = plist[i]
  let ss = slist[i]
  let v0 = vd*(pp - 2*floor(pp/2))
  let v1 = vd*(floor(pp/2) - 2*floor(pp/4))
  let v2 = vd*floor(pp/4)
  let w0 = vd*(ss - 2*floor(ss/2))
  let w1 = vd*(floor(ss/2) - 2*floor(ss/4))
  let w2 = vd*floor(ss/4)
  alter vp0 $&v0
  alter vp1 $&v1
  alter vp2 $&v2
  alter vs0 $&w0
  alter vs1 $&w1
  alter vs2 $&w2
  let nn = 4*pp + ss
  let tstop = 1.5e-9 + 3.3*nn*tc
  tran 1p $&tstop 0 4p uic
  meas tran t1 when v(fb)=0.35 rise=1
  meas tran t3 when v(fb)=0.35 rise=3
  meas tran hmax max v(heal) from=1.2n
  let ratio = (t3 - t1)/(2*tc)
  let hh = hmax gt 0.35
  echo "n_expected_$&i = $&nn"
  echo "n_measured_$&i = $&ratio"
  echo "heal_raised_$&i = $&hh"
  destroy all
  let i = i + 1
end
rusage time
.endc
.end
