* refmon_cases: the reference monitor from kit drivers into its next stages
.include stimulus.spice
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Vss vss 0 0

* drive every input through kit inverters
Xdref sref ref vdd vss drive
Xdfb sfb fb vdd vss drive
Xdrst srst_n rst_n vdd vss drive
Xdclr sclr clr vdd vss drive
Xdhl shold_l hold_l vdd vss drive
Xdgl sgate_l gate_l vdd vss drive

Xrm ref fb rst_n clr hold_l gate_l refwin lor fbdead rstb_a hold gate vdd vss refmon

* load each output with its next stage
Xlhold vss vdd hold hold_y INVx4_ASAP7_75t_L ; the pump's hold switches, about 22 fins
Xlrst vss vdd rstb_a rstb_y INVx4_ASAP7_75t_L ; four blocks' resets, about 20 fins
Xlgate vss vdd gate gate_y INVx1_ASAP7_75t_L ; postdiv's gate synchroniser
Xlrw vss vdd refwin refwin_y INVx1_ASAP7_75t_L ; the logic's synchronisers
Xllor vss vdd lor lor_y INVx1_ASAP7_75t_L ; as refwin
Xlfd vss vdd fbdead fbdead_y INVx1_ASAP7_75t_L ; as refwin

* wire loads on the nets joined here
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

* from power-on: the TSPC nodes and latches have no operating point that converges
* a charge tolerance under the 0.15 fF nodes' charge: with the default, ngspice stalls at the first edges;
* chgtol and trtol as benches/refmon.py sets them over the run
.options method=trap chgtol=CHGTOL trtol=TRTOL
.options klu ; the kit cells' parasitic nets make most of the matrix: Sparse's time points, a tenth less CPU
.save v(ref) v(fb) v(rst_n) v(clr) v(hold_l) v(gate_l) v(refwin) v(lor) v(fbdead) v(rstb_a) v(hold) v(gate) v(xrm.b1) v(xrm.b2) v(xrm.b3) v(xrm.b4)
.tran 1p TSTOP 0 MAXSTEP uic
.control
RUN
set wr_singlescale
wrdata waves.txt v(ref) v(fb) v(rst_n) v(clr) v(hold_l) v(gate_l) v(refwin) v(lor) v(fbdead) v(rstb_a) v(hold) v(gate) v(xrm.b1) v(xrm.b2) v(xrm.b3) v(xrm.b4)
.endc
