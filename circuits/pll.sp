* pll: the ten leaves joined
.subckt pll ref iref rst_n b0 b1 b2 b3 p0 p1 p2 s0 s1 s2 icp0 icp1 icp2 sel0 sel1 gate_l hold_l clr heal_clr
+ clk_tile fb inwin refwin lor fbdead gate heal vhi vlo vdd vss
xpfd ref fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb hold vmid vctrl pb nb icp0 icp1 icp2 vdd vss cp
xlpf vctrl vss lpf
xbias iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss bias
xvco vbp vbn b0 b1 b2 b3 osc vdd vss vco
xpre osc mc rstb_a heal_clr pout heal vdd vss prescaler
xcnt pout p0 p1 p2 s0 s1 s2 rstb_a mc fb vdd vss counters
xlw ref fb rstb_a inwin vdd vss lockwin
xrm ref fb rst_n clr hold_l gate_l refwin lor fbdead rstb_a hold gate vdd vss refmon
xpd osc sel0 sel1 gate rstb_a clk_tile vdd vss postdiv
Cw_up up vss {cw}
Cw_upb upb vss {cw}
Cw_dn dn vss {cw}
Cw_dnb dnb vss {cw}
Cw_hold hold vss {cw}
Cw_vmid vmid vss {cw}
Cw_vctrl vctrl vss {cw}
Cw_pb pb vss {cw}
Cw_nb nb vss {cw}
Cw_vbp vbp vss {cw}
Cw_vbn vbn vss {cw}
Cw_osc osc vss {cw}
Cw_pout pout vss {cw}
Cw_mc mc vss {cw}
Cw_rstb_a rstb_a vss {cw}
Cw_gate gate vss {cw}
.ends pll
