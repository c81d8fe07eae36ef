* bias: pump references and the ring current
.subckt bias iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss

* mirror iref into the pump's unit cells
Nria ria iref vdd vdd pmos_lvt l=21n nfin=5 ; iref diode: 20 uA in 5 fins, 4 uA a fin at |VGS| 0.41 V (pmos stack2)
Nrib iref iref ria vdd pmos_lvt l=21n nfin=5
Cref iref vdd {50f*kc} ; holds the mirrors' gate line against the ring's kicks (ngspice stalled on iref without it)
Nr1a r1a iref vdd vdd pmos_lvt l=21n nfin=2 ; 2 of the 5 fins: 8 uA into the nb cell
Nr1b nb iref r1a vdd pmos_lvt l=21n nfin=2
Nnbb nb nb nbm vss nmos_lvt l=21n nfin=1 ; nb unit cell: 8 uA in 1 fin at VGS 0.45 V (nmos stack2, gm/ID 6.6 /V)
Nnba nbm nb vss vss nmos_lvt l=21n nfin=1 ; the pump's dn cells and the control pair's tail copy it
Nr2b pb nb r2m vss nmos_lvt l=21n nfin=1 ; a copy of the nb cell: 8 uA into the pb cell
Nr2a r2m nb vss vss nmos_lvt l=21n nfin=1
Npbb pb pb pba vdd pmos_lvt l=21n nfin=1 ; pb unit cell: 8 uA in 1 fin at |VGS| 0.50 V (pmos stack2, gm/ID 5.5 /V)
Npba pba pb vdd vdd pmos_lvt l=21n nfin=1 ; the pump's up cells and vhi's load copy it

* set the floor: three iref copies into the vbn diode, 36 uA
* Straight from the iref diode (one mirror, not four): at vmid the ring current is this floor alone
Nf0a f0a iref vdd vdd pmos_lvt l=21n nfin=3 ; 12 uA each; three instances so that their offsets average
Nf0b vbn iref f0a vdd pmos_lvt l=21n nfin=3
Nf1a f1a iref vdd vdd pmos_lvt l=21n nfin=3
Nf1b vbn iref f1a vdd pmos_lvt l=21n nfin=3
Nf2a f2a iref vdd vdd pmos_lvt l=21n nfin=3
Nf2b vbn iref f2a vdd pmos_lvt l=21n nfin=3

* steer the control current: a degenerated pair, vctrl against vmid
* Equal halves at vctrl = vmid add nothing to the floor, at any corner; the tail (three nb cells, 24 uA)
* is the clamp: at vctrl = vdd the ring current is at most the floor plus 24 uA
Nc1 qd vctrl c1s vss nmos_lvt l=21n nfin=6 ; 6 fins: about 2 uA a fin at vmid, moderate inversion
Rc1 c1s ct {4k*kr} ; degeneration: slope about 40 uA/V at vmid, Kvco/f near 1.2 /V
Nc2 vbn vmid c2s vss nmos_lvt l=21n nfin=6 ; takes its half from the vbn diode's node
Rc2 c2s ct {4k*kr}
Ntb ct nb tm vss nmos_lvt l=21n nfin=3 ; tail: three nb cells (triode near vmid, saturated above)
Nta tm nb vss vss nmos_lvt l=21n nfin=3
Nqd qd qd vdd vdd pmos_lvt l=21n nfin=4 ; the vctrl half's diode
Nqc vbn qd vdd vdd pmos_lvt l=21n nfin=4 ; and its copy into the vbn diode

* take the ring current in the vbn diode
Nd0a vbn vbn d0m vss nmos_lvt l=21n nfin=6 ; two 6-fin stacked pairs, 3 uA a fin: the ring's 504-fin legs
Nd0b d0m vbn vss vss nmos_lvt l=21n nfin=6 ; carry 42 x, and the floor's pmos keep 0.25 V of headroom at 0.665 V
Nd1a vbn vbn d1m vss nmos_lvt l=21n nfin=6
Nd1b d1m vbn vss vss nmos_lvt l=21n nfin=6

* copy it to the vbp diode
Ne0a vbp vbn e0m vss nmos_lvt l=21n nfin=6 ; copies of the vbn diode's pairs
Ne0b e0m vbn vss vss nmos_lvt l=21n nfin=6
Ne1a vbp vbn e1m vss nmos_lvt l=21n nfin=6
Ne1b e1m vbn vss vss nmos_lvt l=21n nfin=6
Np0a p0a vbp vdd vdd pmos_lvt l=21n nfin=8 ; vbp diode: two 8-fin stacked pairs, 1/42 of the ring's
Np0b vbp vbp p0a vdd pmos_lvt l=21n nfin=8 ; 672-fin pmos legs
Np1a p1a vbp vdd vdd pmos_lvt l=21n nfin=8
Np1b vbp vbp p1a vdd pmos_lvt l=21n nfin=8

* give vmid = vdd/2
Rm1 vdd vmid {10k*kr} ; 35 uA
Rm2 vmid vss {10k*kr}
Cm vmid vss {1p*kc} ; takes the first charge from the filter's C2 when hold closes

* flag vctrl high: nmos on vctrl against five pb cells (40 uA), trips near 0.51 V at tt
Nhd hd vctrl hdm vss nmos_lvt l=21n nfin=3
Nhe hdm vctrl vss vss nmos_lvt l=21n nfin=3
Nhl hd pb hl vdd pmos_lvt l=21n nfin=5
Nhm hl pb vdd vdd pmos_lvt l=21n nfin=5
Nhi vhi hd vdd vdd pmos_lvt l=21n nfin=1 ; restores a full-swing flag
Nhj vhi hd vss vss nmos_lvt l=21n nfin=1

* flag vctrl low: pmos on vctrl against one nb cell (8 uA), clears near 0.20 V at tt
Nld ld vctrl ldm vdd pmos_lvt l=21n nfin=1
Nle ldm vctrl vdd vdd pmos_lvt l=21n nfin=1
Nll ld nb ll vss nmos_lvt l=21n nfin=1
Nlm ll nb vss vss nmos_lvt l=21n nfin=1
Nli lb ld vdd vdd pmos_lvt l=21n nfin=1 ; two inverters: vlo = 1 when vctrl is low
Nlj lb ld vss vss nmos_lvt l=21n nfin=1
Nlk vlo lb vdd vdd pmos_lvt l=21n nfin=1
Nln vlo lb vss vss nmos_lvt l=21n nfin=1

Cw_ria ria vss {cw}
Cw_r1a r1a vss {cw}
Cw_nbm nbm vss {cw}
Cw_r2m r2m vss {cw}
Cw_pba pba vss {cw}
Cw_f0a f0a vss {cw}
Cw_f1a f1a vss {cw}
Cw_f2a f2a vss {cw}
Cw_c1s c1s vss {cw}
Cw_c2s c2s vss {cw}
Cw_ct ct vss {cw}
Cw_tm tm vss {cw}
Cw_qd qd vss {cw}
Cw_d0m d0m vss {cw}
Cw_d1m d1m vss {cw}
Cw_e0m e0m vss {cw}
Cw_e1m e1m vss {cw}
Cw_p0a p0a vss {cw}
Cw_p1a p1a vss {cw}
Cw_hd hd vss {cw}
Cw_hdm hdm vss {cw}
Cw_hl hl vss {cw}
Cw_ld ld vss {cw}
Cw_ldm ldm vss {cw}
Cw_ll ll vss {cw}
Cw_lb lb vss {cw}
.ends bias
