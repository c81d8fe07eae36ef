* Behavioural stand-ins for the ten leaves, with the cells' own names and ports. They are no cells of the
* design: benches/loop.py puts one in place of a transistor cell only when asked (--standin NAME,...), as the
* loop was first closed on them and then each block swapped for transistors. Never listed under [library].

* pfd: two rising-edge flops with data high, reset by up AND dn after 70 ps.
.subckt pfd ref fb up upb dn dnb vdd vss
abr [ref fb] [dref dfb] sa_adc
ahi hi sa_one
aff1 hi dref null rst qup nqup sa_dff
aff2 hi dfb null rst qdn nqdn sa_dff
aand [qup qdn] rst sa_and
adac [qup nqup qdn nqdn] [up upb dn dnb] sa_dac
.model sa_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model sa_one d_pullup(load=0)
.model sa_dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sa_and d_and(rise_delay=60e-12 fall_delay=10e-12)
.model sa_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends pfd

* cp: ideal currents Icp = 8 uA x (1 + icp), switched by up and dn; hold ties vctrl to vmid through 2 kOhm.
.subckt cp up upb dn dnb hold vmid vctrl pb nb icp0 icp1 icp2 vdd vss
Bicp vctrl vss I = -8u*(1 + (v(icp0)>{vdd/2}) + 2*(v(icp1)>{vdd/2}) + 4*(v(icp2)>{vdd/2}))
+ * (1 - (v(hold)>{vdd/2})) * (min(max(v(up)/{vdd},0),1) - min(max(v(dn)/{vdd},0),1))
Shold vctrl vmid hold vss sa_sw
.model sa_sw sw(vt={vdd/2} vh=0.01 ron=2k roff=1e12)
.ends cp

* lpf is an ideal circuit already: no stand-in.

* bias: vmid = vdd/2; vbn follows vctrl (the vco stand-in reads it); pb, nb unused; vhi/vlo comparators.
.subckt bias iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss
Viref vdd iref dc 0
Emid vmid vss vdd vss 0.5
Evbn vbn vss vctrl vss 1
Evbp vbp vss vctrl vss 1
Bhi vhi vss V = {vdd}*(v(vctrl) > 0.75*{vdd})
Blo vlo vss V = {vdd}*(v(vctrl) < 0.25*{vdd})
Rpb pb vss 1meg
Rnb nb vss 1meg
.ends bias

* vco: phase integrator. f = f_b (1 + kvf (vbn - vdd/2)), f_b = 2.6 GHz x 1.075^b, Kvco/f = kvf = 0.83 /V.
.subckt vco vbp vbn b0 b1 b2 b3 osc vdd vss
Bf ph vss I = -2.6 * pwr(1.075, (v(b0)>{vdd/2}) + 2*(v(b1)>{vdd/2}) + 4*(v(b2)>{vdd/2}) + 8*(v(b3)>{vdd/2}))
+ * (1 + 0.83*(v(vbn) - {vdd/2}))
Cph ph vss 1e-9
Rph ph vss 1e15
Bosc osc vss V = {vdd/2} * (1 + tanh(8*sin(6.283185307*v(ph))))
.ic v(ph)=0
.ends vco

* prescaler and counters: the stand-in divides by 4 and then by P (S = 0 only: the loop bench's N = 24).
.subckt prescaler clk mc rstb heal_clr pout heal vdd vss
abr [clk] [dclk] sa_adc
adiv dclk dpout sa_div4
adac [dpout] [pout] sa_dac
Vheal heal vss 0
.model sa_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model sa_div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model sa_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends prescaler

.subckt counters pout p0 p1 p2 s0 s1 s2 rstb mc fb vdd vss
abr [pout] [dpout] sa_adc
adiv dpout dfb sa_div6
adac [dfb] [fb] sa_dac
Vmc mc vss 0
.model sa_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model sa_div6 d_fdiv(div_factor=6 high_cycles=3 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model sa_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends counters

* lockwin, refmon, postdiv: pass-throughs that keep the loop's pins defined.
.subckt lockwin ref fb rstb inwin vdd vss
Vin inwin vss 0
.ends lockwin

.subckt refmon ref fb rst_n clr hold_l gate_l refwin lor fbdead rstb_a hold gate vdd vss
Erst rstb_a vss rst_n vss 1
Ehold hold vss hold_l vss 1
Egate gate vss gate_l vss 1
Vwin refwin vss 0
Vlor lor vss 0
Vdead fbdead vss 0
.ends refmon

.subckt postdiv osc sel0 sel1 gate rstb clk_tile vdd vss
Eout clk_tile vss osc vss 1
.ends postdiv
