* vco: three-stage current-starved inverter ring, 4-bit switched-capacitor bands, full-swing buffer.
* Ports: vbp vbn b0 b1 b2 b3 osc vdd vss. vbp and vbn come from bias (ring current = floor + linear part in
* vctrl, clamped). b[3:0] is a band number, higher = faster: b0..b2 each remove a binary band capacitor
* (1, 2, 4 x Cu, ideal {kc} capacitors switched at their bottom plate by pmos to vdd) from every ring node;
* b3 doubles the starving legs (current step), so each half of the code steps C and b3 steps the current.
* Figures at tt (benches/core_check.sp): b=0 2.58 GHz, b=15 7.86 GHz at vctrl = vdd/2, adjacent bands at most
* 9.3 % apart, each 31..41 % of f wide over vctrl 0.15..0.55 V, Kvco/f 0.8..1.1 /V at vdd/2, duty 49.3 %,
* 0.29 mW at 6 GHz (band 11). Corners: bench osc (make osc).
* Sizes from sizing/nmos_lvt_tt.csv, sizing/pmos_lvt_tt.csv (stacked pair) and sizing/inv_delay_tt.csv.
.subckt vco vbp vbn b0 b1 b2 b3 osc vdd vss
* b3 gating: vbp3 and vbn3 follow vbp and vbn when b3 = 1, else turn the b3 legs off (no DC current here)
Nb3p b3n b3 vdd vdd pmos_lvt l=21n nfin=1 ; static inverter, drives only two 1-fin gates
Nb3n b3n b3 vss vss nmos_lvt l=21n nfin=1
Ngp vbp3 b3n vbp vdd pmos_lvt l=21n nfin=1 ; pass: only charges the b3 legs' gates, no DC current
Ngq vbp3 b3 vdd vdd pmos_lvt l=21n nfin=1 ; b3 = 0: b3 legs' pmos gates to vdd
Ngn vbn3 b3 vbn vss nmos_lvt l=21n nfin=1 ; pass: only charges the b3 legs' gates, no DC current
Ngm vbn3 b3n vss vss nmos_lvt l=21n nfin=1 ; b3 = 0: b3 legs' nmos gates to vss
X1 n3 n1 vbp vbn vbp3 vbn3 b0 b1 b2 vdd vss vco_stage
X2 n1 n2 vbp vbn vbp3 vbn3 b0 b1 b2 vdd vss vco_stage
X3 n2 n3 vbp vbn vbp3 vbn3 b0 b1 b2 vdd vss vco_stage
* buffer: the ring swings nearly rail to rail; two inverters give sharp full-swing edges on osc
Nop1 ob n3 vdd vdd pmos_lvt l=21n nfin=2 ; 2 fins: 0.2 fF on n3 against its 25 fF; equal fins give 49..50 % duty
Non1 ob n3 vss vss nmos_lvt l=21n nfin=2
Nop2 osc ob vdd vdd pmos_lvt l=21n nfin=4 ; 4 fins: 6.7 ps into 2 fF (sizing/inv_delay_tt.csv), about 9 ps into 3 fF
Non2 osc ob vss vss nmos_lvt l=21n nfin=4
Cw_n1 n1 vss {cw}
Cw_n2 n2 vss {cw}
Cw_n3 n3 vss {cw}
Cw_ob ob vss {cw}
Cw_b3n b3n vss {cw}
Cw_vbp3 vbp3 vss {cw}
Cw_vbn3 vbn3 vss {cw}
.ends vco

* one ring stage, in -> out: starved inverter, main legs always on, b3 legs gated, three band capacitors
.subckt vco_stage in out vbp vbn vbp3 vbn3 b0 b1 b2 vdd vss
Nspa sa vbp vdd vdd pmos_lvt l=21n nfin=56 ; stacked pair (2 x Lmin) for flicker; 56 fins = 7 x bias's 8-fin vbp diode
Nspb sp vbp sa vdd pmos_lvt l=21n nfin=56 ; at |VGS| 0.42 V about 4.3 uA a fin (pmos stack2): about 240 uA
Ntpa ta vbp3 vdd vdd pmos_lvt l=21n nfin=56 ; b3 leg, equal to the main leg: f(b8)/f(b7) = 1.09 (core_check)
Ntpb sp vbp3 ta vdd pmos_lvt l=21n nfin=56
Nip out in sp vdd pmos_lvt l=21n nfin=48 ; 48 fins: 1.8 mA at full drive, several times the starved current,
Nin out in sn vss nmos_lvt l=21n nfin=48 ; so the legs set the rate (24 fins gave Kvco/f 0.65 /V on b12)
Nsnb sn vbn sm vss nmos_lvt l=21n nfin=42 ; stacked pair; 42 fins = 7 x bias's 6-fin vbn diode
Nsna sm vbn vss vss nmos_lvt l=21n nfin=42 ; at VGS 0.41 V about 5.6 uA a fin (nmos stack2): about 240 uA
Ntnb sn vbn3 tm vss nmos_lvt l=21n nfin=42 ; b3 leg, equal to the main leg
Ntna tm vbn3 vss vss nmos_lvt l=21n nfin=42
Cf out vss {15.2f*kc} ; with the devices' own, about 9.6 fF (from the measured band ratio): C0 = 24.8 fF
Cb0 out x0 {2.48f*kc} ; Cu = 0.1 C0: the top step of each half, 1 + Cu/C0, stays under 10 %
Cb1 out x1 {4.96f*kc} ; 2 Cu
Cb2 out x2 {9.92f*kc} ; 4 Cu
Ns0 x0 b0 vdd vdd pmos_lvt l=21n nfin=4 ; on when b0 = 0; fins scale with the capacitor: R C about 4 ps,
Ns1 x1 b1 vdd vdd pmos_lvt l=21n nfin=8 ; against a stage delay of 28 ps at 6 GHz; small enough that the
Ns2 x2 b2 vdd vdd pmos_lvt l=21n nfin=16 ; off switch leaves little capacitance in series with its Cu
Cw_sa sa vss {cw}
Cw_sp sp vss {cw}
Cw_ta ta vss {cw}
Cw_sn sn vss {cw}
Cw_sm sm vss {cw}
Cw_tm tm vss {cw}
Cw_x0 x0 vss {cw}
Cw_x1 x1 vss {cw}
Cw_x2 x2 vss {cw}
.ends vco_stage
