* vco: starved ring with bands
.subckt vco vbp vbn b0 b1 b2 b3 osc vdd vss

* invert the band bits
Nb0p b0n b0 vdd vdd pmos_lvt l=21n nfin=1 ; static: a band change settles in a few ns through the switch gates
Nb0n b0n b0 vss vss nmos_lvt l=21n nfin=1
Nb1p b1n b1 vdd vdd pmos_lvt l=21n nfin=1
Nb1n b1n b1 vss vss nmos_lvt l=21n nfin=1
Nb2p b2n b2 vdd vdd pmos_lvt l=21n nfin=1
Nb2n b2n b2 vss vss nmos_lvt l=21n nfin=1
Nb3p b3n b3 vdd vdd pmos_lvt l=21n nfin=1
Nb3n b3n b3 vss vss nmos_lvt l=21n nfin=1

* decode the quarter b[3:2]: s0..s3 one-hot, NOR gates
Ns0p1 t0 b3 vdd vdd pmos_lvt l=21n nfin=2 ; s0 = b3:2 is 00
Ns0p2 s0 b2 t0 vdd pmos_lvt l=21n nfin=2
Ns0n1 s0 b3 vss vss nmos_lvt l=21n nfin=1
Ns0n2 s0 b2 vss vss nmos_lvt l=21n nfin=1
Ns1p1 t1 b3 vdd vdd pmos_lvt l=21n nfin=2 ; s1 = 01
Ns1p2 s1 b2n t1 vdd pmos_lvt l=21n nfin=2
Ns1n1 s1 b3 vss vss nmos_lvt l=21n nfin=1
Ns1n2 s1 b2n vss vss nmos_lvt l=21n nfin=1
Ns2p1 t2 b3n vdd vdd pmos_lvt l=21n nfin=2 ; s2 = 10
Ns2p2 s2 b2 t2 vdd pmos_lvt l=21n nfin=2
Ns2n1 s2 b3n vss vss nmos_lvt l=21n nfin=1
Ns2n2 s2 b2 vss vss nmos_lvt l=21n nfin=1
Ns3p1 t3 b3n vdd vdd pmos_lvt l=21n nfin=2 ; s3 = 11
Ns3p2 s3 b2n t3 vdd pmos_lvt l=21n nfin=2
Ns3n1 s3 b3n vss vss nmos_lvt l=21n nfin=1
Ns3n2 s3 b2n vss vss nmos_lvt l=21n nfin=1

* ring of three
X1 n3 n1 vbp vbn b0n b1n s0 s1 s2 s3 vdd vss vco_stage
X2 n1 n2 vbp vbn b0n b1n s0 s1 s2 s3 vdd vss vco_stage
X3 n2 n3 vbp vbn b0n b1n s0 s1 s2 s3 vdd vss vco_stage

* buffer to full-swing edges
* The first inverter is biased at its own threshold through Rb, and takes n3 through Cc: a threshold
* offset then moves no edge (with n3 dc-coupled, 20 mV offsets gave a duty of 42..62 % at tt)
* The first inverter's threshold still moves the duty a little, since Rb holds bi's mean at ob's mean, not at the
* threshold: its devices are four 1-fin instances each, which average their offsets (2 fins in one: 2 points)
Cc n3 bi {8f*kc} ; 20 x the inverter's input: n3's swing passes at 95 %
Rb bi ob {150k*kr} ; R C 1.2 ns: a corner at 0.13 GHz, under a seventh of the slowest seed's rate (0.3 ns drooped at 1 GHz: duty 61 %)
Nop1a ob bi vdd vdd pmos_lvt l=21n nfin=1
Nop1b ob bi vdd vdd pmos_lvt l=21n nfin=1
Nop1c ob bi vdd vdd pmos_lvt l=21n nfin=1
Nop1d ob bi vdd vdd pmos_lvt l=21n nfin=1
Non1a ob bi vss vss nmos_lvt l=21n nfin=1
Non1b ob bi vss vss nmos_lvt l=21n nfin=1
Non1c ob bi vss vss nmos_lvt l=21n nfin=1
Non1d ob bi vss vss nmos_lvt l=21n nfin=1
Nop2a osc ob vdd vdd pmos_lvt l=21n nfin=4 ; 8 fins into 3 fF: the edges' rise and fall skew is a smaller share of a
Nop2b osc ob vdd vdd pmos_lvt l=21n nfin=4 ; period (4 fins: 48.5 % at ss_hot, 50.5 % at ff_cold, nominal, band 15)
Non2a osc ob vss vss nmos_lvt l=21n nfin=4
Non2b osc ob vss vss nmos_lvt l=21n nfin=4

Cw_n1 n1 vss {cw}
Cw_n2 n2 vss {cw}
Cw_n3 n3 vss {cw}
Cw_bi bi vss {cw}
Cw_ob ob vss {cw}
Cw_b0n b0n vss {cw}
Cw_b1n b1n vss {cw}
Cw_b2n b2n vss {cw}
Cw_b3n b3n vss {cw}
Cw_s0 s0 vss {cw}
Cw_s1 s1 vss {cw}
Cw_s2 s2 vss {cw}
Cw_s3 s3 vss {cw}
Cw_t0 t0 vss {cw}
Cw_t1 t1 vss {cw}
Cw_t2 t2 vss {cw}
Cw_t3 t3 vss {cw}
.ends vco

* one stage: starved inverter and its band capacitors
.subckt vco_stage in out vbp vbn b0n b1n s0 s1 s2 s3 vdd vss

* starve the inverter
* each leg in four instances on a shared middle node: the seeds' 20 mV offsets, drawn a device, average over
* four (in weak inversion at the range's low end one device's offset moved its leg by 40 %, and the p legs
* against the n legs set the duty: 58 % at tt, 67 % at ff_cold on one seed with single devices)
Nspa0 sa vbp vdd vdd pmos_lvt l=21n nfin=168 ; stacked pairs for flicker; 4 x 168 = 42 x bias's 16-fin vbp diode
Nspa1 sa vbp vdd vdd pmos_lvt l=21n nfin=168
Nspa2 sa vbp vdd vdd pmos_lvt l=21n nfin=168
Nspa3 sa vbp vdd vdd pmos_lvt l=21n nfin=168
Nspb0 sp vbp sa vdd pmos_lvt l=21n nfin=168
Nspb1 sp vbp sa vdd pmos_lvt l=21n nfin=168
Nspb2 sp vbp sa vdd pmos_lvt l=21n nfin=168
Nspb3 sp vbp sa vdd pmos_lvt l=21n nfin=168
Nip out in sp vdd pmos_lvt l=21n nfin=256 ; far stronger than the legs at every corner: f follows I/C
Nin out in sn vss nmos_lvt l=21n nfin=256 ; (64 fins left a 1.9:1 spread at a fixed current)
Nsnb0 sn vbn sm vss nmos_lvt l=21n nfin=126 ; stacked pairs; 4 x 126 = 42 x bias's 12-fin vbn diode, 1.5 mA at vmid
Nsnb1 sn vbn sm vss nmos_lvt l=21n nfin=126
Nsnb2 sn vbn sm vss nmos_lvt l=21n nfin=126
Nsnb3 sn vbn sm vss nmos_lvt l=21n nfin=126
Nsna0 sm vbn vss vss nmos_lvt l=21n nfin=126
Nsna1 sm vbn vss vss nmos_lvt l=21n nfin=126
Nsna2 sm vbn vss vss nmos_lvt l=21n nfin=126
Nsna3 sm vbn vss vss nmos_lvt l=21n nfin=126
Cf out vss {30f*kc} ; with the devices' own and the idle switches' (about 40 fF), the top band's load

* add one quarter's capacitors: Cb while the quarter is selected, Cu0 and Cu1 also while b0 = 0, b1 = 0
* Sizes set from measured bands (ring at a fixed bias, ss_hot, steps aimed at 10.5 %); switches to vss,
* their fins for R C well under the stage delay, the same share for every capacitor of a quarter
Nq0 g0 s0 vss vss nmos_lvt l=21n nfin=189 ; quarter 0, bands 0..3
Cb0 out g0 {169f*kc}
Cu00 out u00 {28.8f*kc}
Nu00 u00 b0n g0 vss nmos_lvt l=21n nfin=59
Cu01 out u01 {60.1f*kc}
Nu01 u01 b1n g0 vss nmos_lvt l=21n nfin=123
Nq1 g1 s1 vss vss nmos_lvt l=21n nfin=166 ; quarter 1, bands 4..7
Cb1 out g1 {90.7f*kc}
Cu10 out u10 {20.0f*kc}
Nu10 u10 b0n g1 vss nmos_lvt l=21n nfin=61
Cu11 out u11 {41.6f*kc}
Nu11 u11 b1n g1 vss nmos_lvt l=21n nfin=127
Nq2 g2 s2 vss vss nmos_lvt l=21n nfin=129 ; quarter 2, bands 8..11
Cb2 out g2 {37.2f*kc}
Cu20 out u20 {13.5f*kc}
Nu20 u20 b0n g2 vss nmos_lvt l=21n nfin=62
Cu21 out u21 {28.4f*kc}
Nu21 u21 b1n g2 vss nmos_lvt l=21n nfin=130
Nq3 g3 s3 vss vss nmos_lvt l=21n nfin=63 ; quarter 3, bands 12..15: no base capacitor
Cu30 out u30 {7.82f*kc}
Nu30 u30 b0n g3 vss nmos_lvt l=21n nfin=55
Cu31 out u31 {17.3f*kc}
Nu31 u31 b1n g3 vss nmos_lvt l=21n nfin=121

* hold the idle bottom plates at vdd
* Against the off switch's leakage (about 1 uA at ff_hot): with 1 Gohm the plates sat near vss when warm,
* swung below it, and the off capacitors half conducted (bands 11 and 12 swapped at ff_hot); R C is
* over 4 ns, so the resistors load no band
Rk_g0 g0 vdd {47k*kr}
Rk_u00 u00 vdd {150k*kr}
Rk_u01 u01 vdd {75k*kr}
Rk_g1 g1 vdd {56k*kr}
Rk_u10 u10 vdd {150k*kr}
Rk_u11 u11 vdd {75k*kr}
Rk_g2 g2 vdd {68k*kr}
Rk_u20 u20 vdd {150k*kr}
Rk_u21 u21 vdd {75k*kr}
Rk_g3 g3 vdd {150k*kr}
Rk_u30 u30 vdd {150k*kr}
Rk_u31 u31 vdd {75k*kr}

Cw_sa sa vss {cw}
Cw_sp sp vss {cw}
Cw_sn sn vss {cw}
Cw_sm sm vss {cw}
Cw_g0 g0 vss {cw}
Cw_u00 u00 vss {cw}
Cw_u01 u01 vss {cw}
Cw_g1 g1 vss {cw}
Cw_u10 u10 vss {cw}
Cw_u11 u11 vss {cw}
Cw_g2 g2 vss {cw}
Cw_u20 u20 vss {cw}
Cw_u21 u21 vss {cw}
Cw_g3 g3 vss {cw}
Cw_u30 u30 vss {cw}
Cw_u31 u31 vss {cw}
.ends vco_stage
