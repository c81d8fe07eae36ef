* div_check_heal: a charge kick on q1 at 0.4 GHz, tt, N = 13
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include circuits/wires_1x.spice
.include circuits/prescaler.sp
.include circuits/counters.sp
.temp 25
.param vdd=0.70 kr=1 kc=1
vdd vdd 0 pwl(0 0 0.2n {vdd})
vin in 0 pulse(0 {vdd} 0.3n 10p 10p 1.24n 2.5n)
* rstb and heal_clr through inverters: the sources give the inverted levels
vrst rstin 0 pwl(0 {vdd} 4n {vdd} 4.01n 0 60n 0 60.01n {vdd} 66n {vdd} 66.01n 0)
vhc hcin 0 pwl(0 {vdd} 50n {vdd} 50.01n 0 51n 0 51.01n {vdd})
vp0 p0 0 {vdd}
vp1 p1 0 {vdd}
vp2 p2 0 0
vs0 s0 0 {vdd}
vs1 s1 0 0
vs2 s2 0 0

* drive clk through two inverters, as the ring buffer does
Ndp1 inb in vdd vdd pmos_lvt l=21n nfin=2
Ndn1 inb in 0 0 nmos_lvt l=21n nfin=2
Ndp2 clk inb vdd vdd pmos_lvt l=21n nfin=4
Ndn2 clk inb 0 0 nmos_lvt l=21n nfin=4
Nrp rstb rstin vdd vdd pmos_lvt l=21n nfin=1
Nrn rstb rstin 0 0 nmos_lvt l=21n nfin=1
Nhp heal_clr hcin vdd vdd pmos_lvt l=21n nfin=1
Nhn heal_clr hcin 0 0 nmos_lvt l=21n nfin=1

* load heal with the logic's synchroniser input, an inverter
Nlp healb heal vdd vdd pmos_lvt l=21n nfin=1
Nln healb heal 0 0 nmos_lvt l=21n nfin=1

* push q1 away from the shadow latch's level for 30 ps, mid-way through a clk-low phase
vkick kick 0 pwl(0 0 22.45n 0 22.452n 1 22.48n 1 22.482n 0)
Bkick 0 xpre.q1 i = 60u*v(kick)*tanh((0.35 - v(xpre.l))/0.02)

xpre clk mc rstb heal_clr pout heal vdd 0 prescaler
xcnt pout p0 p1 p2 s0 s1 s2 rstb mc fb vdd 0 counters
Cfb fb 0 3f
Cw_inb inb 0 {cw}
Cw_clk clk 0 {cw}
Cw_mc mc 0 {cw}
Cw_pout pout 0 {cw}
Cw_heal heal 0 {cw}
Cw_healb healb 0 {cw}
Cw_rstin rstin 0 {cw}
Cw_rstb rstb 0 {cw}
Cw_hcin hcin 0 {cw}
Cw_heal_clr heal_clr 0 {cw}
Cw_in in 0 {cw}
Cw_fb fb 0 {cw}
.options method=trap chgtol=1e-16 trtol=2
.tran 1p 70n 0 50p uic
.control
set noaskquit
run
meas tran h_before max v(heal) from=5n to=22.4n
meas tran h_after find v(heal) at=49n
meas tran en_after find v(xpre.en) at=49n
meas tran h_clear find v(heal) at=58n
meas tran en_clear find v(xpre.en) at=58n
meas tran en_reset find v(xpre.en) at=69n
let flagged = (h_before lt 0.35) * (h_after gt 0.35) * (en_after gt 0.35)
let clear_keeps = (h_clear lt 0.35) * (en_clear gt 0.35)
let reset_clears = en_reset lt 0.35
echo "heal_flagged = $&flagged"
echo "heal_clear_keeps_comp = $&clear_keeps"
echo "reset_clears_comp = $&reset_clears"
* pout periods from the one across the kick, in clk periods (N = 13 repeats 5 4 4)
let k = 1
while k lt 5
  meas tran ta when v(pout)=0.35 rise=$&k td=10n
  let k1 = k + 1
  meas tran tb when v(pout)=0.35 rise=$&k1 td=10n
  let cycles = (tb - ta)/2.5e-9
  echo "pout_period_$&k = $&cycles"
  let k = k + 1
end
rusage time
.endc
.end
