* bias: pump references and the ring current
.subckt bias iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss

* take iref in five diode instances, so that their offsets average in every copy
* Every iref copy below is taken straight from this diode (nb's feed, the floor and the limiter), each device on
* a source resistor of 100 mV at 4 uA a fin, so that its offset moves its copy less
Nri0 iref iref ri0m vdd pmos_lvt l=21n nfin=1 ; 4 uA in 1 fin
Rri0 vdd ri0m {25k*kr} ; 25k a fin, here and in each copy
Nri1 iref iref ri1m vdd pmos_lvt l=21n nfin=1
Rri1 vdd ri1m {25k*kr}
Nri2 iref iref ri2m vdd pmos_lvt l=21n nfin=1
Rri2 vdd ri2m {25k*kr}
Nri3 iref iref ri3m vdd pmos_lvt l=21n nfin=1
Rri3 vdd ri3m {25k*kr}
Nri4 iref iref ri4m vdd pmos_lvt l=21n nfin=1
Rri4 vdd ri4m {25k*kr}
Cref iref vdd {50f*kc} ; holds the mirrors' gate line against the ring's kicks (ngspice stalled on iref without it)

* set nb, the pump's unit gate: five iref copies into eight 1-fin diodes, averaged like the units
* The pump's dn units copy nb directly (two mirrors from iref to Icp, not four)
Nrn0 nb iref rn0m vdd pmos_lvt l=21n nfin=1 ; 4 uA each, 20 uA in all
Rrn0 vdd rn0m {25k*kr}
Nrn1 nb iref rn1m vdd pmos_lvt l=21n nfin=1
Rrn1 vdd rn1m {25k*kr}
Nrn2 nb iref rn2m vdd pmos_lvt l=21n nfin=1
Rrn2 vdd rn2m {25k*kr}
Nrn3 nb iref rn3m vdd pmos_lvt l=21n nfin=1
Rrn3 vdd rn3m {25k*kr}
Nrn4 nb iref rn4m vdd pmos_lvt l=21n nfin=1
Rrn4 vdd rn4m {25k*kr}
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

* filter iref's line for the floor
Rfi iref irf {1meg*kr} ; with Cfi 40 kHz: the floor's current is DC; 1 meg, since gate leakage drops 0.3 mV
Cfi irf vdd {4p*kc}

* set the floor: 144 uA from iref into the vbn diode, in four averaged instances
* At vctrl = vmid the tail copy and the pair's vmid tail below cancel, so the ring takes the floor, as the
* bands were sized
Nfl0 vbn irf fl0m vdd pmos_lvt l=21n nfin=9 ; 36 uA each: 144 uA, the ring's floor at 10.5 x
Rfl0 vdd fl0m {2.78k*kr}
Nfl1 vbn irf fl1m vdd pmos_lvt l=21n nfin=9
Rfl1 vdd fl1m {2.78k*kr}
Nfl2 vbn irf fl2m vdd pmos_lvt l=21n nfin=9
Rfl2 vdd fl2m {2.78k*kr}
Nfl3 vbn irf fl3m vdd pmos_lvt l=21n nfin=9
Rfl3 vdd fl3m {2.78k*kr}

* set the tails' reference: constant gm on a kr resistor
* Nga and Ngb run in weak inversion at densities 32:1, so Rg carries n Ut ln 32 and the tails' gm is
* (I/Iref) ln 32 / Rg: the pair's 2/gm scales with kr at every temperature, as R1 does (design review F15).
* Each device has a source resistor of 40 mV at tt (Ngb's cancel Nga's), which cuts the offsets' share
Nga0 ng ng ga0 vss nmos_lvt l=21n nfin=1 ; 1 uA a fin, the tails' density
Rga0 ga0 vss {40k*kr}
Nga1 ng ng ga1 vss nmos_lvt l=21n nfin=1 ; eight instances: their offsets set the tails
Rga1 ga1 vss {40k*kr}
Nga2 ng ng ga2 vss nmos_lvt l=21n nfin=1
Rga2 ga2 vss {40k*kr}
Nga3 ng ng ga3 vss nmos_lvt l=21n nfin=1
Rga3 ga3 vss {40k*kr}
Nga4 ng ng ga4 vss nmos_lvt l=21n nfin=1
Rga4 ga4 vss {40k*kr}
Nga5 ng ng ga5 vss nmos_lvt l=21n nfin=1
Rga5 ga5 vss {40k*kr}
Nga6 ng ng ga6 vss nmos_lvt l=21n nfin=1
Rga6 ga6 vss {40k*kr}
Nga7 ng ng ga7 vss nmos_lvt l=21n nfin=1
Rga7 ga7 vss {40k*kr}
Ngb0 pg ng gb0 vss nmos_lvt l=21n nfin=64 ; 32 x Nga's fins
Rgb0 gb0 gs {20k*kr} ; twice Nga's current an instance
Ngb1 pg ng gb1 vss nmos_lvt l=21n nfin=64
Rgb1 gb1 gs {20k*kr}
Ngb2 pg ng gb2 vss nmos_lvt l=21n nfin=64
Rgb2 gb2 gs {20k*kr}
Ngb3 pg ng gb3 vss nmos_lvt l=21n nfin=64
Rgb3 gb3 gs {20k*kr}
Rg gs vss {14.7k*kr} ; 8 uA at tt; the tails take 3 x
Npd0 pg pg pd0 vdd pmos_lvt l=21n nfin=2 ; pmos diode: 8 uA in 8 fins, 50 mV on its resistor
Rpd0 vdd pd0 {25k*kr}
Npd1 pg pg pd1 vdd pmos_lvt l=21n nfin=2
Rpd1 vdd pd1 {25k*kr}
Npd2 pg pg pd2 vdd pmos_lvt l=21n nfin=2
Rpd2 vdd pd2 {25k*kr}
Npd3 pg pg pd3 vdd pmos_lvt l=21n nfin=2
Rpd3 vdd pd3 {25k*kr}
Npf0 ng pg pf0 vdd pmos_lvt l=21n nfin=1 ; feeds Nga 1:1; eight instances, since its offsets reach the tails
Rpf0 vdd pf0 {50k*kr}
Npf1 ng pg pf1 vdd pmos_lvt l=21n nfin=1
Rpf1 vdd pf1 {50k*kr}
Npf2 ng pg pf2 vdd pmos_lvt l=21n nfin=1
Rpf2 vdd pf2 {50k*kr}
Npf3 ng pg pf3 vdd pmos_lvt l=21n nfin=1
Rpf3 vdd pf3 {50k*kr}
Npf4 ng pg pf4 vdd pmos_lvt l=21n nfin=1
Rpf4 vdd pf4 {50k*kr}
Npf5 ng pg pf5 vdd pmos_lvt l=21n nfin=1
Rpf5 vdd pf5 {50k*kr}
Npf6 ng pg pf6 vdd pmos_lvt l=21n nfin=1
Rpf6 vdd pf6 {50k*kr}
Npf7 ng pg pf7 vdd pmos_lvt l=21n nfin=1
Rpf7 vdd pf7 {50k*kr}
* start the reference: Nsb feeds ng until the reference's own current lifts su
Nsa su pg vdd vdd pmos_lvt l=21n nfin=1
Rsu su vss {1meg*kr} ; su at vdd from 1 uA
Nsb ng su vdd vdd pmos_lvt l=21n nfin=1

* filter the reference's lines for the tails and their copy
Rfp pg pgf {1meg*kr} ; 40 kHz corners, as Rfi
Cfp pgf vdd {4p*kc}
Rfn ng ngf {1meg*kr}
Cfn ngf vss {4p*kc}

* copy a tail into vbn, against the vmid tail
Ncp0 vbn pgf cp0 vdd pmos_lvt l=21n nfin=12 ; 12 uA each, 96 uA in all at tt
Rcp0 vdd cp0 {4.17k*kr}
Ncp1 vbn pgf cp1 vdd pmos_lvt l=21n nfin=12
Rcp1 vdd cp1 {4.17k*kr}
Ncp2 vbn pgf cp2 vdd pmos_lvt l=21n nfin=12
Rcp2 vdd cp2 {4.17k*kr}
Ncp3 vbn pgf cp3 vdd pmos_lvt l=21n nfin=12
Rcp3 vdd cp3 {4.17k*kr}
Ncp4 vbn pgf cp4 vdd pmos_lvt l=21n nfin=12
Rcp4 vdd cp4 {4.17k*kr}
Ncp5 vbn pgf cp5 vdd pmos_lvt l=21n nfin=12
Rcp5 vdd cp5 {4.17k*kr}
Ncp6 vbn pgf cp6 vdd pmos_lvt l=21n nfin=12
Rcp6 vdd cp6 {4.17k*kr}
Ncp7 vbn pgf cp7 vdd pmos_lvt l=21n nfin=12
Rcp7 vdd cp7 {4.17k*kr}

* steer the control current: vctrl against vmid, split tails, Rs between the sources
* Only the vmid half's drain is on vbn, so no mirror carries the slope: dI/dvctrl = 1 / (kr (Rs + 2 Rg / (12 ln 32))).
* No DC current flows in Rs at vmid, so the sources keep about 0.1 V for the tails at ss_cold
Nc1x0 cl vctrl c1s vss nmos_lvt l=21n nfin=800 ; 96 uA in 1600 fins, weak inversion as the reference
Nc1x1 cl vctrl c1s vss nmos_lvt l=21n nfin=800 ; two instances a side: about 14 mV of pair offset
* limit the vctrl half to its tail and 80 uA, so that the vbn diode stops at most 80 uA over the floor at vctrl = vdd
* (210 uA at tt) and cannot outrun the divider; at the cold corners the vmid tail,
* under 80 uA, runs out first
Nlg0 cl pgf lg0 vdd pmos_lvt l=21n nfin=12 ; the vctrl tail's copy
Rlg0 vdd lg0 {4.17k*kr}
Nlg1 cl pgf lg1 vdd pmos_lvt l=21n nfin=12
Rlg1 vdd lg1 {4.17k*kr}
Nlg2 cl pgf lg2 vdd pmos_lvt l=21n nfin=12
Rlg2 vdd lg2 {4.17k*kr}
Nlg3 cl pgf lg3 vdd pmos_lvt l=21n nfin=12
Rlg3 vdd lg3 {4.17k*kr}
Nlg4 cl pgf lg4 vdd pmos_lvt l=21n nfin=12
Rlg4 vdd lg4 {4.17k*kr}
Nlg5 cl pgf lg5 vdd pmos_lvt l=21n nfin=12
Rlg5 vdd lg5 {4.17k*kr}
Nlg6 cl pgf lg6 vdd pmos_lvt l=21n nfin=12
Rlg6 vdd lg6 {4.17k*kr}
Nlg7 cl pgf lg7 vdd pmos_lvt l=21n nfin=12
Rlg7 vdd lg7 {4.17k*kr}
Nlr0 cl irf lr0 vdd pmos_lvt l=21n nfin=10 ; 80 uA from iref
Rlr0 vdd lr0 {2.5k*kr}
Nlr1 cl irf lr1 vdd pmos_lvt l=21n nfin=10
Rlr1 vdd lr1 {2.5k*kr}
Nc2x0 vbn vmid c2s vss nmos_lvt l=21n nfin=800
Nc2x1 vbn vmid c2s vss nmos_lvt l=21n nfin=800
Rs c1s c2s {2.4k*kr} ; with 2/gm (0.7k kr): about 300 uA/V at tt; kr x slope within 7 % over the corners
Nt1x0 c1s ngf t1x0 vss nmos_lvt l=21n nfin=12 ; 12 uA each, 96 uA a side at tt; single devices, 40 mV on the resistor, so that the tails
Rt1x0 t1x0 vss {3.33k*kr}
Nt1x1 c1s ngf t1x1 vss nmos_lvt l=21n nfin=12 ; stay saturated with 0.1 V at ss_cold. The tails follow the reference over the corners
Rt1x1 t1x1 vss {3.33k*kr}
Nt1x2 c1s ngf t1x2 vss nmos_lvt l=21n nfin=12 ; (64 to 156 uA), and with them the ring's reach below vmid; the limiter caps it above
Rt1x2 t1x2 vss {3.33k*kr}
Nt1x3 c1s ngf t1x3 vss nmos_lvt l=21n nfin=12
Rt1x3 t1x3 vss {3.33k*kr}
Nt1x4 c1s ngf t1x4 vss nmos_lvt l=21n nfin=12
Rt1x4 t1x4 vss {3.33k*kr}
Nt1x5 c1s ngf t1x5 vss nmos_lvt l=21n nfin=12
Rt1x5 t1x5 vss {3.33k*kr}
Nt1x6 c1s ngf t1x6 vss nmos_lvt l=21n nfin=12
Rt1x6 t1x6 vss {3.33k*kr}
Nt1x7 c1s ngf t1x7 vss nmos_lvt l=21n nfin=12
Rt1x7 t1x7 vss {3.33k*kr}
Nt2x0 c2s ngf t2x0 vss nmos_lvt l=21n nfin=12
Rt2x0 t2x0 vss {3.33k*kr}
Nt2x1 c2s ngf t2x1 vss nmos_lvt l=21n nfin=12
Rt2x1 t2x1 vss {3.33k*kr}
Nt2x2 c2s ngf t2x2 vss nmos_lvt l=21n nfin=12
Rt2x2 t2x2 vss {3.33k*kr}
Nt2x3 c2s ngf t2x3 vss nmos_lvt l=21n nfin=12
Rt2x3 t2x3 vss {3.33k*kr}
Nt2x4 c2s ngf t2x4 vss nmos_lvt l=21n nfin=12
Rt2x4 t2x4 vss {3.33k*kr}
Nt2x5 c2s ngf t2x5 vss nmos_lvt l=21n nfin=12
Rt2x5 t2x5 vss {3.33k*kr}
Nt2x6 c2s ngf t2x6 vss nmos_lvt l=21n nfin=12
Rt2x6 t2x6 vss {3.33k*kr}
Nt2x7 c2s ngf t2x7 vss nmos_lvt l=21n nfin=12
Rt2x7 t2x7 vss {3.33k*kr}

* take the ring current in the vbn diode
* Each diode and copy below in four instances, as the ring's legs: their offsets
* average, so the seeds move the n legs against the p legs (the duty) and the ring's rate less
* Each pair on its own middle node: with one node shared, the flags' sweep from vctrl = 0 met a singular matrix (ss_cold)
Nd0a vbn vbn d0m vss nmos_lvt l=21n nfin=12 ; four 12-fin stacked pairs, 3 uA a fin: the ring's 4 x 126-fin legs
Nd0b d0m vbn vss vss nmos_lvt l=21n nfin=12 ; carry 10.5 x: a low ratio keeps the bias's noise, as 1/sqrt(I), low
Nd1a vbn vbn d1m vss nmos_lvt l=21n nfin=12
Nd1b d1m vbn vss vss nmos_lvt l=21n nfin=12
Nd2a vbn vbn d2m vss nmos_lvt l=21n nfin=12
Nd2b d2m vbn vss vss nmos_lvt l=21n nfin=12
Nd3a vbn vbn d3m vss nmos_lvt l=21n nfin=12
Nd3b d3m vbn vss vss nmos_lvt l=21n nfin=12

* copy it to the vbp diode
Ne0a vbp vbn e0m vss nmos_lvt l=21n nfin=12 ; copies of the vbn diode's pairs
Ne0b e0m vbn vss vss nmos_lvt l=21n nfin=12
Ne1a vbp vbn e1m vss nmos_lvt l=21n nfin=12
Ne1b e1m vbn vss vss nmos_lvt l=21n nfin=12
Ne2a vbp vbn e2m vss nmos_lvt l=21n nfin=12
Ne2b e2m vbn vss vss nmos_lvt l=21n nfin=12
Ne3a vbp vbn e3m vss nmos_lvt l=21n nfin=12
Ne3b e3m vbn vss vss nmos_lvt l=21n nfin=12
Np0a vbp vbp p0m vdd pmos_lvt l=21n nfin=16 ; vbp diode: four 16-fin stacked pairs, 1/10.5 of the ring's
Np0b p0m vbp vdd vdd pmos_lvt l=21n nfin=16 ; 4 x 168-fin pmos legs
Np1a vbp vbp p1m vdd pmos_lvt l=21n nfin=16
Np1b p1m vbp vdd vdd pmos_lvt l=21n nfin=16
Np2a vbp vbp p2m vdd pmos_lvt l=21n nfin=16
Np2b p2m vbp vdd vdd pmos_lvt l=21n nfin=16
Np3a vbp vbp p3m vdd pmos_lvt l=21n nfin=16
Np3b p3m vbp vdd vdd pmos_lvt l=21n nfin=16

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
Cw_c1s c1s vss {cw}
Cw_cl cl vss {cw}
Cw_lg0 lg0 vss {cw}
Cw_lg1 lg1 vss {cw}
Cw_lg2 lg2 vss {cw}
Cw_lg3 lg3 vss {cw}
Cw_lg4 lg4 vss {cw}
Cw_lg5 lg5 vss {cw}
Cw_lg6 lg6 vss {cw}
Cw_lg7 lg7 vss {cw}
Cw_lr0 lr0 vss {cw}
Cw_lr1 lr1 vss {cw}
Cw_ng ng vss {cw}
Cw_pg pg vss {cw}
Cw_gs gs vss {cw}
Cw_su su vss {cw}
Cw_ga0 ga0 vss {cw}
Cw_ga1 ga1 vss {cw}
Cw_ga2 ga2 vss {cw}
Cw_ga3 ga3 vss {cw}
Cw_ga4 ga4 vss {cw}
Cw_ga5 ga5 vss {cw}
Cw_ga6 ga6 vss {cw}
Cw_ga7 ga7 vss {cw}
Cw_gb0 gb0 vss {cw}
Cw_gb1 gb1 vss {cw}
Cw_gb2 gb2 vss {cw}
Cw_gb3 gb3 vss {cw}
Cw_pd0 pd0 vss {cw}
Cw_pd1 pd1 vss {cw}
Cw_pd2 pd2 vss {cw}
Cw_pd3 pd3 vss {cw}
Cw_pf0 pf0 vss {cw}
Cw_pf1 pf1 vss {cw}
Cw_pf2 pf2 vss {cw}
Cw_pf3 pf3 vss {cw}
Cw_pf4 pf4 vss {cw}
Cw_pf5 pf5 vss {cw}
Cw_pf6 pf6 vss {cw}
Cw_pf7 pf7 vss {cw}
Cw_cp0 cp0 vss {cw}
Cw_cp1 cp1 vss {cw}
Cw_cp2 cp2 vss {cw}
Cw_cp3 cp3 vss {cw}
Cw_cp4 cp4 vss {cw}
Cw_cp5 cp5 vss {cw}
Cw_cp6 cp6 vss {cw}
Cw_cp7 cp7 vss {cw}
Cw_t1x0 t1x0 vss {cw}
Cw_t1x1 t1x1 vss {cw}
Cw_t1x2 t1x2 vss {cw}
Cw_t1x3 t1x3 vss {cw}
Cw_t1x4 t1x4 vss {cw}
Cw_t1x5 t1x5 vss {cw}
Cw_t1x6 t1x6 vss {cw}
Cw_t1x7 t1x7 vss {cw}
Cw_t2x0 t2x0 vss {cw}
Cw_t2x1 t2x1 vss {cw}
Cw_t2x2 t2x2 vss {cw}
Cw_t2x3 t2x3 vss {cw}
Cw_t2x4 t2x4 vss {cw}
Cw_t2x5 t2x5 vss {cw}
Cw_t2x6 t2x6 vss {cw}
Cw_t2x7 t2x7 vss {cw}
Cw_c2s c2s vss {cw}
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
Cw_irf irf vss {cw}
Cw_pgf pgf vss {cw}
Cw_ngf ngf vss {cw}
* start the filtered lines near their levels (the first Newton step met a singular matrix without)
.nodeset v(irf)=0.25 v(pgf)=0.39 v(ngf)=0.29
.ends bias
