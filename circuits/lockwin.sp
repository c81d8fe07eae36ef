* lockwin: lock-window detector
.subckt lockwin ref fb rstb inwin vdd vss
* bias the resistors' bypass devices
Rb1 vdd nb {114k*kr} ; with Rb2, nb at 0.43 vdd whatever kr; 3.5 uA
Rb2 nb vss {86k*kr}
Nbc vss nb vss vss nmos_lvt l=21n nfin=4 ; MOS capacitor, holds nb against the edges coupled through Nrb and Nfb
* delay ref
Nra1p ra1 ref vdd vdd pmos_lvt l=21n nfin=1 ; resets the line in ref's low phase, off the judged edge
Nra1n ra1 ref vss vss nmos_lvt l=21n nfin=2 ; 2 fins: its on-resistance, slow at ss and hot, a small share beside Rra
Rra ra1 ra2 {19k*kr} ; sets most of the window: 19k puts it at 32..49 ps over corners and crossings (bench lockwin)
Nrb ra2 nb ra1 vss nmos_lvt l=21n nfin=1 ; 1 fin near threshold bypasses Rra more when hot, where the rest is slow
Nrac vss ra2 vss vss nmos_lvt l=21n nfin=1 ; MOS capacitor, 1 fin: the detector's gates are most of the load
Nra3p0 refd ra2 vdd vdd pmos_lvt l=21n nfin=1 ; detector pull-up, two 1-fin instances whose offsets average
Nra3p1 refd ra2 vdd vdd pmos_lvt l=21n nfin=1
Nra3n0 refd ra2 vss vss nmos_lvt l=21n nfin=3 ; 12 fins against 2: switches near the nmos threshold, lower where devices are fast
Nra3n1 refd ra2 vss vss nmos_lvt l=21n nfin=3 ; four instances, whose offsets average
Nra3n2 refd ra2 vss vss nmos_lvt l=21n nfin=3
Nra3n3 refd ra2 vss vss nmos_lvt l=21n nfin=3
* delay fb
Nfa1p fa1 fb vdd vdd pmos_lvt l=21n nfin=1 ; copy of Nra1p
Nfa1n fa1 fb vss vss nmos_lvt l=21n nfin=2 ; copy of Nra1n
Rfa fa1 fa2 {18.1k*kr} ; 5 % under Rra: fb's edge, from the divider's weaker driver, is the slower
Nfb fa2 nb fa1 vss nmos_lvt l=21n nfin=1 ; copy of Nrb
Nfac vss fa2 vss vss nmos_lvt l=21n nfin=1 ; copy of Nrac
Nfa3p0 fbd fa2 vdd vdd pmos_lvt l=21n nfin=1 ; copy of Nra3p0
Nfa3p1 fbd fa2 vdd vdd pmos_lvt l=21n nfin=1
Nfa3n0 fbd fa2 vss vss nmos_lvt l=21n nfin=3 ; copies of Nra3n0..3
Nfa3n1 fbd fa2 vss vss nmos_lvt l=21n nfin=3
Nfa3n2 fbd fa2 vss vss nmos_lvt l=21n nfin=3
Nfa3n3 fbd fa2 vss vss nmos_lvt l=21n nfin=3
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
* register on falling ref: the master closes a regenerative loop at ref's falling edge, so that an inl left between
* the rails by flop A or B resolves to a rail; the slave passes it while ref is low
NCbp refb ref vdd vdd pmos_lvt l=21n nfin=1 ; refb = not ref for the pass gates and keepers
NCbn refb ref vss vss nmos_lvt l=21n nfin=1 ; 1 fin: three gates of load
NCm1n inl ref cm vss nmos_lvt l=21n nfin=1 ; master pass gate, open while ref is high
NCm1p inl refb cm vdd pmos_lvt l=21n nfin=1 ; master pass gate, pmos half
NCm2p cmb cm vdd vdd pmos_lvt l=21n nfin=1 ; cmb = NAND2(cm, rstb)
NCm3p cmb rstb vdd vdd pmos_lvt l=21n nfin=1 ; clear forces cmb high
NCm2n cmb cm cmx vss nmos_lvt l=21n nfin=1 ; NAND2 series nmos
NCm3n cmx rstb vss vss nmos_lvt l=21n nfin=1 ; NAND2 series nmos (clear)
NCm4p cmf1 cmb vdd vdd pmos_lvt l=21n nfin=1 ; master keeper, on while ref is low: no fight with the pass gate
NCm5p cm ref cmf1 vdd pmos_lvt l=21n nfin=1 ; keeper clock pmos
NCm4n cm refb cmf2 vss nmos_lvt l=21n nfin=1 ; keeper clock nmos
NCm5n cmf2 cmb vss vss nmos_lvt l=21n nfin=1 ; keeper nmos
NCs1n cmb refb qc_n vss nmos_lvt l=21n nfin=1 ; slave pass gate, open while ref is low
NCs1p cmb ref qc_n vdd pmos_lvt l=21n nfin=1 ; slave pass gate, pmos half; qc_n holds its rail while ref is high
NCs2p qc_n rstb vdd vdd pmos_lvt l=21n nfin=1 ; clear: holds qc_n high (inwin low) while rstb is low
* drive inwin
Nop inwin qc_n vdd vdd pmos_lvt l=21n nfin=2 ; 2 fins: 6.7 ps into 1 fF of logic input and wire (sizing/inv_delay_tt.csv)
Non inwin qc_n vss vss nmos_lvt l=21n nfin=2 ; 2 fins, as the pmos
* add wire loads
Cw_nb nb vss {cw}
Cw_ra1 ra1 vss {cw}
Cw_ra2 ra2 vss {cw}
Cw_refd refd vss {cw}
Cw_fa1 fa1 vss {cw}
Cw_fa2 fa2 vss {cw}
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
Cw_refb refb vss {cw}
Cw_cm cm vss {cw}
Cw_cmb cmb vss {cw}
Cw_cmx cmx vss {cw}
Cw_cmf1 cmf1 vss {cw}
Cw_cmf2 cmf2 vss {cw}
Cw_qc_n qc_n vss {cw}
.ends lockwin
