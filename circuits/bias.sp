* bias: pump references and the ring current
.subckt bias iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss

* take iref in five diode instances, so that their offsets average in every copy
* Every copy below is taken straight from this diode: one mirror to the floor, the tails and nb
Nri0a iref iref ri0m vdd pmos_lvt l=21n nfin=1 ; 4 uA in a 1-fin stack at |VGS| 0.41 V (pmos stack2); five instances take 20 uA
Nri0b ri0m iref vdd vdd pmos_lvt l=21n nfin=1
Nri1a iref iref ri1m vdd pmos_lvt l=21n nfin=1
Nri1b ri1m iref vdd vdd pmos_lvt l=21n nfin=1
Nri2a iref iref ri2m vdd pmos_lvt l=21n nfin=1
Nri2b ri2m iref vdd vdd pmos_lvt l=21n nfin=1
Nri3a iref iref ri3m vdd pmos_lvt l=21n nfin=1
Nri3b ri3m iref vdd vdd pmos_lvt l=21n nfin=1
Nri4a iref iref ri4m vdd pmos_lvt l=21n nfin=1
Nri4b ri4m iref vdd vdd pmos_lvt l=21n nfin=1
Cref iref vdd {50f*kc} ; holds the mirrors' gate line against the ring's kicks (ngspice stalled on iref without it)

* set nb, the pump's unit gate: five iref copies into eight 1-fin diodes, averaged like the units
* The pump's dn units copy nb directly (two mirrors from iref to Icp, not four)
Nrn0a nb iref rn0m vdd pmos_lvt l=21n nfin=1 ; 4 uA each, 20 uA in all
Nrn0b rn0m iref vdd vdd pmos_lvt l=21n nfin=1
Nrn1a nb iref rn1m vdd pmos_lvt l=21n nfin=1
Nrn1b rn1m iref vdd vdd pmos_lvt l=21n nfin=1
Nrn2a nb iref rn2m vdd pmos_lvt l=21n nfin=1
Nrn2b rn2m iref vdd vdd pmos_lvt l=21n nfin=1
Nrn3a nb iref rn3m vdd pmos_lvt l=21n nfin=1
Nrn3b rn3m iref vdd vdd pmos_lvt l=21n nfin=1
Nrn4a nb iref rn4m vdd pmos_lvt l=21n nfin=1
Nrn4b rn4m iref vdd vdd pmos_lvt l=21n nfin=1
Nnd0a nb nb nd0m vss nmos_lvt l=21n nfin=1 ; 2.5 uA a fin at VGS 0.34 V (nmos stack2): a 2-fin unit copies 5 uA;
Nnd0b nd0m nb vss vss nmos_lvt l=21n nfin=1 ; a low density keeps the units' drop small at vctrl 0.2 V (ss_hot)
Nnd1a nb nb nd1m vss nmos_lvt l=21n nfin=1
Nnd1b nd1m nb vss vss nmos_lvt l=21n nfin=1
Nnd2a nb nb nd2m vss nmos_lvt l=21n nfin=1
Nnd2b nd2m nb vss vss nmos_lvt l=21n nfin=1
Nnd3a nb nb nd3m vss nmos_lvt l=21n nfin=1
Nnd3b nd3m nb vss vss nmos_lvt l=21n nfin=1
Nnd4a nb nb nd4m vss nmos_lvt l=21n nfin=1
Nnd4b nd4m nb vss vss nmos_lvt l=21n nfin=1
Nnd5a nb nb nd5m vss nmos_lvt l=21n nfin=1
Nnd5b nd5m nb vss vss nmos_lvt l=21n nfin=1
Nnd6a nb nb nd6m vss nmos_lvt l=21n nfin=1
Nnd6b nd6m nb vss vss nmos_lvt l=21n nfin=1
Nnd7a nb nb nd7m vss nmos_lvt l=21n nfin=1
Nnd7b nd7m nb vss vss nmos_lvt l=21n nfin=1

* set pb: a 7.5 uA nb copy into the pb cell
Nr2a pb nb r2m vss nmos_lvt l=21n nfin=3 ; 3 fins at nb's 2.5 uA a fin: 7.5 uA
Nr2b r2m nb vss vss nmos_lvt l=21n nfin=3
Npbda pb pb pbdm vdd pmos_lvt l=21n nfin=1 ; pb cell: 7.5 uA in 1 fin at |VGS| 0.49 V (pmos stack2, gm/ID 5.7 /V); the pump's
Npbdb pbdm pb vdd vdd pmos_lvt l=21n nfin=1 ; up-side tail and vhi's load copy it

* set the floor: 52 uA from iref into the vbn diode, in four averaged instances
* At vctrl = vmid the pair below takes its 16 uA tail back out of vbn: 36 uA remain, as the bands were sized
Nfl0a vbn iref fl0m vdd pmos_lvt l=21n nfin=3 ; 12 uA
Nfl0b fl0m iref vdd vdd pmos_lvt l=21n nfin=3
Nfl1a vbn iref fl1m vdd pmos_lvt l=21n nfin=3
Nfl1b fl1m iref vdd vdd pmos_lvt l=21n nfin=3
Nfl2a vbn iref fl2m vdd pmos_lvt l=21n nfin=3
Nfl2b fl2m iref vdd vdd pmos_lvt l=21n nfin=3
Nfl3a vbn iref fl3m vdd pmos_lvt l=21n nfin=4 ; 16 uA
Nfl3b fl3m iref vdd vdd pmos_lvt l=21n nfin=4

* steer the control current: vctrl against vmid, split tails, Rs between the sources
* Only the vmid half's drain is on vbn, so no mirror carries the slope: dI/dvctrl = 1 / (Rs + 2/gm).
* The pair runs in weak inversion, where 1/gm = Ut/I: Ut/kr is within 5 % at every corner, so
* kr x Kvco/f is flat and Icp R1 Kvco/f does not move with kr. No DC current flows in Rs at vmid, so the
* sources keep 0.11 V for the tails at ss_cold
Nc1x0 vdd vctrl c1s vss nmos_lvt l=21n nfin=200 ; 16 uA in 200 fins, weak inversion (gm/ID 29..49 /V over the corners)
Nc1x1 vdd vctrl c1s vss nmos_lvt l=21n nfin=200 ; two instances a side: about 14 mV of pair offset
Nc2x0 vbn vmid c2s vss nmos_lvt l=21n nfin=200
Nc2x1 vbn vmid c2s vss nmos_lvt l=21n nfin=200
Rs c1s c2s {9k*kr} ; slope about 70 uA/V at tt: Kvco/f near 2 /V at vmid in the bias current
* take each tail from a diode of its own density
Nrt0a td iref rt0m vdd pmos_lvt l=21n nfin=1 ; 16 uA into the tail diode in four 4 uA copies
Nrt0b rt0m iref vdd vdd pmos_lvt l=21n nfin=1
Nrt1a td iref rt1m vdd pmos_lvt l=21n nfin=1
Nrt1b rt1m iref vdd vdd pmos_lvt l=21n nfin=1
Nrt2a td iref rt2m vdd pmos_lvt l=21n nfin=1
Nrt2b rt2m iref vdd vdd pmos_lvt l=21n nfin=1
Nrt3a td iref rt3m vdd pmos_lvt l=21n nfin=1
Nrt3b rt3m iref vdd vdd pmos_lvt l=21n nfin=1
Ntd0 td td vss vss nmos_lvt l=21n nfin=1 ; tail diode: 2 uA a fin, single devices so that the tails stay saturated
Ntd1 td td vss vss nmos_lvt l=21n nfin=1 ; with 0.11 V at ss_cold; that is weak inversion (gm/ID near 30 /V), where
Ntd2 td td vss vss nmos_lvt l=21n nfin=1 ; a 20 mV offset moves a device's current by 60 %, and the ring current at
Ntd3 td td vss vss nmos_lvt l=21n nfin=1 ; vmid is the floor less a tail: eight 1-fin instances, here and in each
Ntd4 td td vss vss nmos_lvt l=21n nfin=1 ; tail, average it (bias alone at tt, 8 seeds: 29.6..40.7 uA at vmid,
Ntd5 td td vss vss nmos_lvt l=21n nfin=1 ; 14.7..44.5 uA with two 4-fin instances)
Ntd6 td td vss vss nmos_lvt l=21n nfin=1
Ntd7 td td vss vss nmos_lvt l=21n nfin=1
Nt1x0 c1s td vss vss nmos_lvt l=21n nfin=1 ; 2 uA each, 16 uA a side; at vctrl = vdd the pair clamps the ring
Nt1x1 c1s td vss vss nmos_lvt l=21n nfin=1 ; current at the floor, 52 uA
Nt1x2 c1s td vss vss nmos_lvt l=21n nfin=1
Nt1x3 c1s td vss vss nmos_lvt l=21n nfin=1
Nt1x4 c1s td vss vss nmos_lvt l=21n nfin=1
Nt1x5 c1s td vss vss nmos_lvt l=21n nfin=1
Nt1x6 c1s td vss vss nmos_lvt l=21n nfin=1
Nt1x7 c1s td vss vss nmos_lvt l=21n nfin=1
Nt2x0 c2s td vss vss nmos_lvt l=21n nfin=1
Nt2x1 c2s td vss vss nmos_lvt l=21n nfin=1
Nt2x2 c2s td vss vss nmos_lvt l=21n nfin=1
Nt2x3 c2s td vss vss nmos_lvt l=21n nfin=1
Nt2x4 c2s td vss vss nmos_lvt l=21n nfin=1
Nt2x5 c2s td vss vss nmos_lvt l=21n nfin=1
Nt2x6 c2s td vss vss nmos_lvt l=21n nfin=1
Nt2x7 c2s td vss vss nmos_lvt l=21n nfin=1

* take the ring current in the vbn diode
* Each diode and copy below in four instances, as the ring's legs: their offsets
* average, so the seeds move the n legs against the p legs (the duty) and the ring's rate less
* Each pair on its own middle node: with one node shared, the flags' sweep from vctrl = 0 met a singular matrix (ss_cold)
Nd0a vbn vbn d0m vss nmos_lvt l=21n nfin=3 ; four 3-fin stacked pairs, 3 uA a fin: the ring's 4 x 126-fin legs
Nd0b d0m vbn vss vss nmos_lvt l=21n nfin=3 ; carry 42 x
Nd1a vbn vbn d1m vss nmos_lvt l=21n nfin=3
Nd1b d1m vbn vss vss nmos_lvt l=21n nfin=3
Nd2a vbn vbn d2m vss nmos_lvt l=21n nfin=3
Nd2b d2m vbn vss vss nmos_lvt l=21n nfin=3
Nd3a vbn vbn d3m vss nmos_lvt l=21n nfin=3
Nd3b d3m vbn vss vss nmos_lvt l=21n nfin=3

* copy it to the vbp diode
Ne0a vbp vbn e0m vss nmos_lvt l=21n nfin=3 ; copies of the vbn diode's pairs
Ne0b e0m vbn vss vss nmos_lvt l=21n nfin=3
Ne1a vbp vbn e1m vss nmos_lvt l=21n nfin=3
Ne1b e1m vbn vss vss nmos_lvt l=21n nfin=3
Ne2a vbp vbn e2m vss nmos_lvt l=21n nfin=3
Ne2b e2m vbn vss vss nmos_lvt l=21n nfin=3
Ne3a vbp vbn e3m vss nmos_lvt l=21n nfin=3
Ne3b e3m vbn vss vss nmos_lvt l=21n nfin=3
Np0a vbp vbp p0m vdd pmos_lvt l=21n nfin=4 ; vbp diode: four 4-fin stacked pairs, 1/42 of the ring's
Np0b p0m vbp vdd vdd pmos_lvt l=21n nfin=4 ; 4 x 168-fin pmos legs
Np1a vbp vbp p1m vdd pmos_lvt l=21n nfin=4
Np1b p1m vbp vdd vdd pmos_lvt l=21n nfin=4
Np2a vbp vbp p2m vdd pmos_lvt l=21n nfin=4
Np2b p2m vbp vdd vdd pmos_lvt l=21n nfin=4
Np3a vbp vbp p3m vdd pmos_lvt l=21n nfin=4
Np3b p3m vbp vdd vdd pmos_lvt l=21n nfin=4

* give vmid = vdd/2
Rm1 vdd vmid {10k*kr} ; 35 uA
Rm2 vmid vss {10k*kr}
Cm vmid vss {1p*kc} ; takes the first charge from the filter's C2 when hold closes

* flag vctrl high: nmos on vctrl against five pb cells (38 uA), trips near 0.51 V at tt
Nhd hd vctrl hdm vss nmos_lvt l=21n nfin=3
Nhe hdm vctrl vss vss nmos_lvt l=21n nfin=3
Nhl hd pb hl vdd pmos_lvt l=21n nfin=5
Nhm hl pb vdd vdd pmos_lvt l=21n nfin=5
Nhi vhi hd vdd vdd pmos_lvt l=21n nfin=1 ; restores a full-swing flag
Nhj vhi hd vss vss nmos_lvt l=21n nfin=1

* flag vctrl low: pmos on vctrl against a 5 uA nb copy, clears near 0.21 V at tt
Nld ld vctrl ldm vdd pmos_lvt l=21n nfin=1
Nle ldm vctrl vdd vdd pmos_lvt l=21n nfin=1
Nll ld nb ll vss nmos_lvt l=21n nfin=2 ; 2 fins at nb's 2.5 uA a fin (3 fins gave a singular matrix in the operating point at ff_hot)
Nlm ll nb vss vss nmos_lvt l=21n nfin=2
Nli lb ld vdd vdd pmos_lvt l=21n nfin=1 ; two inverters: vlo = 1 when vctrl is low
Nlj lb ld vss vss nmos_lvt l=21n nfin=1
Nlk vlo lb vdd vdd pmos_lvt l=21n nfin=1
Nln vlo lb vss vss nmos_lvt l=21n nfin=1

Cw_ri0m ri0m vss {cw}
Cw_ri1m ri1m vss {cw}
Cw_ri2m ri2m vss {cw}
Cw_ri3m ri3m vss {cw}
Cw_ri4m ri4m vss {cw}
Cw_rn0m rn0m vss {cw}
Cw_rn1m rn1m vss {cw}
Cw_rn2m rn2m vss {cw}
Cw_rn3m rn3m vss {cw}
Cw_rn4m rn4m vss {cw}
Cw_nd0m nd0m vss {cw}
Cw_nd1m nd1m vss {cw}
Cw_nd2m nd2m vss {cw}
Cw_nd3m nd3m vss {cw}
Cw_nd4m nd4m vss {cw}
Cw_nd5m nd5m vss {cw}
Cw_nd6m nd6m vss {cw}
Cw_nd7m nd7m vss {cw}
Cw_r2m r2m vss {cw}
Cw_pbdm pbdm vss {cw}
Cw_fl0m fl0m vss {cw}
Cw_fl1m fl1m vss {cw}
Cw_fl2m fl2m vss {cw}
Cw_fl3m fl3m vss {cw}
Cw_rt0m rt0m vss {cw}
Cw_rt1m rt1m vss {cw}
Cw_rt2m rt2m vss {cw}
Cw_rt3m rt3m vss {cw}
Cw_c1s c1s vss {cw}
Cw_c2s c2s vss {cw}
Cw_td td vss {cw}
Cw_d0m d0m vss {cw}
Cw_d1m d1m vss {cw}
Cw_d2m d2m vss {cw}
Cw_d3m d3m vss {cw}
Cw_e0m e0m vss {cw}
Cw_e1m e1m vss {cw}
Cw_e2m e2m vss {cw}
Cw_e3m e3m vss {cw}
Cw_p0m p0m vss {cw}
Cw_p1m p1m vss {cw}
Cw_p2m p2m vss {cw}
Cw_p3m p3m vss {cw}
Cw_hd hd vss {cw}
Cw_hdm hdm vss {cw}
Cw_hl hl vss {cw}
Cw_ld ld vss {cw}
Cw_ldm ldm vss {cw}
Cw_ll ll vss {cw}
Cw_lb lb vss {cw}
.ends bias
