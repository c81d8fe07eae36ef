* lockwin: the lock window from kit drivers into its next stage
.include stimulus.spice
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Vss vss 0 0

* drive fb as the divider's output does
.subckt fbdrive in out vdd vss
xa vss vdd in fbn INVx1_ASAP7_75t_L ; stands for the divider's 1-fin NAND gate
xb vss vdd fbn out INVx1_ASAP7_75t_L ; 3 fins, the kit's nearest to the divider's 4-fin output inverter
Cw_fbn fbn vss {cw}
.ends fbdrive

* drive the inputs
Xdref sref ref vdd vss drive
Xdfb sfb fb vdd vss fbdrive
Xdrst vss vdd srstb_n rstb INVx1_ASAP7_75t_L

Xlw ref fb rstb inwin vdd vss lockwin

* load inwin with the logic's synchroniser, ref and fb with their other gates
Xlin vss vdd inwin inwin_y INVx1_ASAP7_75t_L
Cgref ref vss 0.64f ; the PFD's and refmon's inputs, 16 fins at 0.04 fF
Cgfb fb vss 0.72f ; the PFD's, refmon's and the logic's clock inputs, about 18 fins

* wire loads on the nets joined here
Cw_ref ref vss {cw}
Cw_fb fb vss {cw}
Cw_rstb rstb vss {cw}
Cw_inwin inwin vss {cw}
Cw_inwin_y inwin_y vss {cw}
Cw_srstb_n srstb_n vss {cw}

* from power-on: the TSPC nodes have no operating point, so the run starts at 0 V
* a shunt for the MOS capacitors' inner nodes, singular at 0 V (1e11 ohm: 7 pA at 0.7 V, under their leakage);
* gear: trap stalled at the delay lines' and flops' edges at ff_cold and ff_hot, and in the slow settling of a
* flop near its window's edge at ss_hot, at every maximum step down to 50 ps;
* chgtol and trtol as benches/lockwin.py sets them over the run
.options method=gear chgtol=CHGTOL trtol=TRTOL rshunt=1e11
.options klu
.save v(ref) v(fb) v(rstb) v(inwin)
.tran 1p TSTOP 0 MAXSTEP uic
.control
RUN
set wr_singlescale
wrdata waves.txt v(ref) v(fb) v(rstb) v(inwin)
.endc
