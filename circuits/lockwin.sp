* lockwin: lock-window detector
.subckt lockwin ref fb rstb inwin vdd vss
* delay ref
Nra1p ra1 ref vdd vdd pmos_lvt l=21n nfin=1 ; 1 fin: a slow edge into Nca1 makes most of the window
Nra1n ra1 ref vss vss nmos_lvt l=21n nfin=1 ; 1 fin, same as the pmos (sizing/inv_delay_tt.csv: 1 fin row)
Nca1 vss ra1 vss vss nmos_lvt l=21n nfin=38 ; MOS capacitor, the window trim: 38 fins (about 2.4 fF) for a 40..45 ps window at tt (bench lockwin); a gate capacitor, not an ideal C: no kc spread
Nra2p refd ra1 vdd vdd pmos_lvt l=21n nfin=2 ; 2 fins: sharp clock edge into flop A's three clock gates
Nra2n refd ra1 vss vss nmos_lvt l=21n nfin=2 ; 2 fins: 4.3 ps into 0.5 fF (sizing/inv_delay_tt.csv)
* delay fb
Nfa1p fa1 fb vdd vdd pmos_lvt l=21n nfin=1 ; copy of Nra1p
Nfa1n fa1 fb vss vss nmos_lvt l=21n nfin=1 ; copy of Nra1n
Ncb1 vss fa1 vss vss nmos_lvt l=21n nfin=38 ; copy of Nca1 (window trim)
Nfa2p fbd fa1 vdd vdd pmos_lvt l=21n nfin=2 ; copy of Nra2p
Nfa2n fbd fa1 vss vss nmos_lvt l=21n nfin=2 ; copy of Nra2n
* sample fb on delayed ref
NAp1 xa1 fb vdd vdd pmos_lvt l=21n nfin=1 ; input p-latch, 1 fin: at 250 MHz speed is no issue, least load on fb
NAp2 xa refd xa1 vdd pmos_lvt l=21n nfin=1 ; clocked pmos of the input latch
NAn1 xa fb vss vss nmos_lvt l=21n nfin=1 ; input latch pull-down
NAp3 ya refd vdd vdd pmos_lvt l=21n nfin=1 ; precharge while refd is low
NAn2 ya xa yam vss nmos_lvt l=21n nfin=1 ; evaluate stack, 1 fin
NAn3 yam refd vss vss nmos_lvt l=21n nfin=1 ; clocked foot
NAp4 qa_n ya vdd vdd pmos_lvt l=21n nfin=1 ; output stage, drives only the NOR below
NAn4 qa_n refd qam vss nmos_lvt l=21n nfin=1 ; clocked output pull-down
NAn5 qam ya vss vss nmos_lvt l=21n nfin=1 ; output pull-down
* sample ref on delayed fb
NBp1 xb1 ref vdd vdd pmos_lvt l=21n nfin=1 ; copy of NAp1
NBp2 xb fbd xb1 vdd pmos_lvt l=21n nfin=1 ; copy of NAp2
NBn1 xb ref vss vss nmos_lvt l=21n nfin=1 ; copy of NAn1
NBp3 yb fbd vdd vdd pmos_lvt l=21n nfin=1 ; copy of NAp3
NBn2 yb xb ybm vss nmos_lvt l=21n nfin=1 ; copy of NAn2
NBn3 ybm fbd vss vss nmos_lvt l=21n nfin=1 ; copy of NAn3
NBp4 qb_n yb vdd vdd pmos_lvt l=21n nfin=1 ; copy of NAp4
NBn4 qb_n fbd qbm vss nmos_lvt l=21n nfin=1 ; copy of NAn4
NBn5 qbm yb vss vss nmos_lvt l=21n nfin=1 ; copy of NAn5
* combine both verdicts
Ngp1 gm qa_n vdd vdd pmos_lvt l=21n nfin=1 ; NOR2 series pmos; 1 fin: inl has 2 ns to settle
Ngp2 inl qb_n gm vdd pmos_lvt l=21n nfin=1 ; NOR2 series pmos
Ngn1 inl qa_n vss vss nmos_lvt l=21n nfin=1 ; NOR2 pull-down
Ngn2 inl qb_n vss vss nmos_lvt l=21n nfin=1 ; NOR2 pull-down
* register on falling ref
NCn1 xc1 inl vss vss nmos_lvt l=21n nfin=1 ; input n-latch, transparent while ref is high
NCn2 xc ref xc1 vss nmos_lvt l=21n nfin=1 ; clocked nmos of the input latch
NCp1 xc inl vdd vdd pmos_lvt l=21n nfin=1 ; input latch pull-up
NCn3 yc ref vss vss nmos_lvt l=21n nfin=1 ; pre-discharge while ref is high
NCp2 yc xc ycm vdd pmos_lvt l=21n nfin=1 ; evaluate stack while ref is low
NCp3 ycm ref vdd vdd pmos_lvt l=21n nfin=1 ; clocked head
NCn4 qc_n yc qcm vss nmos_lvt l=21n nfin=1 ; output pull-down
NCn6 qcm rstb vss vss nmos_lvt l=21n nfin=1 ; clear: cuts the pull-down while rstb is low
NCp4 qc_n ref qcp vdd pmos_lvt l=21n nfin=1 ; clocked output pull-up
NCp5 qcp yc vdd vdd pmos_lvt l=21n nfin=1 ; output pull-up
NCp6 qc_n rstb vdd vdd pmos_lvt l=21n nfin=1 ; clear: holds qc_n high (inwin low) while rstb is low
* drive inwin
Nop inwin qc_n vdd vdd pmos_lvt l=21n nfin=2 ; 2 fins: 6.7 ps into 1 fF of logic input and wire (sizing/inv_delay_tt.csv)
Non inwin qc_n vss vss nmos_lvt l=21n nfin=2 ; 2 fins, as the pmos
* add wire loads
Cw_ra1 ra1 vss {cw}
Cw_refd refd vss {cw}
Cw_fa1 fa1 vss {cw}
Cw_fbd fbd vss {cw}
Cw_xa1 xa1 vss {cw}
Cw_xa xa vss {cw}
Cw_ya ya vss {cw}
Cw_yam yam vss {cw}
Cw_qa_n qa_n vss {cw}
Cw_qam qam vss {cw}
Cw_xb1 xb1 vss {cw}
Cw_xb xb vss {cw}
Cw_yb yb vss {cw}
Cw_ybm ybm vss {cw}
Cw_qb_n qb_n vss {cw}
Cw_qbm qbm vss {cw}
Cw_gm gm vss {cw}
Cw_inl inl vss {cw}
Cw_xc1 xc1 vss {cw}
Cw_xc xc vss {cw}
Cw_yc yc vss {cw}
Cw_ycm ycm vss {cw}
Cw_qc_n qc_n vss {cw}
Cw_qcm qcm vss {cw}
Cw_qcp qcp vss {cw}
.ends lockwin
