* cp: single-ended charge pump. Current steering with a dummy branch: each side's current always flows,
* to po (the pump output) while up or dn is active, else to the dummy node vdum, so the cells' drains never
* swing (no charge sharing). A pmos-input OTA drives the up cells' gate vpu until up = dn in the dummy
* branch at vdum = vctrl, which matches up to dn at the present vctrl (and absorbs cell mismatch).
* Icp = 8 uA x (1 + icp[2:0]): dn cells are copies of bias's nb cell (1 always on, 1, 2, 4 switched by icp);
* the up side follows through the matching loop. hold = 1: po is cut from vctrl and vctrl is tied to vmid.
* Ports: up upb dn dnb hold vmid vctrl pb nb icp0 icp1 icp2 vdd vss.
* Figures at tt (benches/core_check_cp.sp): up/dn within 0.25 % (mid code) and 3.2 % (codes 000, 111) from
* vctrl 0.20 to 0.50 V; Icp at mid code 30 / 36 / 37 uA at vctrl 0.20 / 0.35 / 0.50 V; vctrl leakage with the
* pump idle under 0.1 nA; 0.028 mW at mid code (the dn current is the up current coming back through vdum).
.subckt cp up upb dn dnb hold vmid vctrl pb nb icp0 icp1 icp2 vdd vss
* dn cells: stacked nmos pairs, copies of the nb cell (8 uA a fin at VGS 0.45 V, sizing/nmos_lvt_tt.csv stack2)
Nd0b pd nb d0m vss nmos_lvt l=21n nfin=1 ; unit always on: icp = 000 gives 8 uA
Nd0a d0m nb vss vss nmos_lvt l=21n nfin=1
Nd1b d1 nb d1m vss nmos_lvt l=21n nfin=1 ; x1 on icp0
Nd1a d1m nb vss vss nmos_lvt l=21n nfin=1
Nk1 pd icp0 d1 vss nmos_lvt l=21n nfin=2 ; code switch at full VGS: 2 fins a unit keep its drop under 10 mV
Nd2b d2 nb d2m vss nmos_lvt l=21n nfin=2 ; x2 on icp1
Nd2a d2m nb vss vss nmos_lvt l=21n nfin=2
Nk2 pd icp1 d2 vss nmos_lvt l=21n nfin=4
Nd4b d4 nb d4m vss nmos_lvt l=21n nfin=4 ; x4 on icp2
Nd4a d4m nb vss vss nmos_lvt l=21n nfin=4
Nk4 pd icp2 d4 vss nmos_lvt l=21n nfin=8
* up cells: one stacked pmos group (a pb-cell copy of 8 fins), 1..8 uA a fin as the loop sets vpu
Nuua uum vpu vdd vdd pmos_lvt l=21n nfin=8 ; 64 uA at |VGS| 0.50 V, 8 uA at 0.30 V (pmos stack2)
Nuub pu vpu uum vdd pmos_lvt l=21n nfin=8
* steering: transmission gates, since at 0.7 V a single pmos (nmos) switch is weak at the low (high) end
Nsu1 po upb pu vdd pmos_lvt l=21n nfin=8 ; 8 fins each: about 30 mV across at 40 uA, vctrl 0.2..0.5 V
Nsu2 po up pu vss nmos_lvt l=21n nfin=8
Nsu3 vdum up pu vdd pmos_lvt l=21n nfin=8 ; dummy side, equal to the output side
Nsu4 vdum upb pu vss nmos_lvt l=21n nfin=8
Nsd1 po dn pd vss nmos_lvt l=21n nfin=8
Nsd2 po dnb pd vdd pmos_lvt l=21n nfin=8
Nsd3 vdum dnb pd vss nmos_lvt l=21n nfin=8
Nsd4 vdum dn pd vdd pmos_lvt l=21n nfin=8
* matching loop: pmos input (weak inversion) so that it works with vctrl from 0.1 to 0.55 V
Nta ta pb vdd vdd pmos_lvt l=21n nfin=1 ; tail: a pb cell, 8 uA
Ntb tt pb ta vdd pmos_lvt l=21n nfin=1
Npa oa vdum tt vdd pmos_lvt l=21n nfin=4 ; 4 fins at 1 uA a fin: |VGS| about 0.27 V, gm/ID about 22 /V
Npb vpu vctrl tt vdd pmos_lvt l=21n nfin=4
Nma oa oa vss vss nmos_lvt l=21n nfin=2 ; mirror load
Nmb vpu oa vss vss nmos_lvt l=21n nfin=2
Rz vpu cz {20k*kr} ; zero at 8 MHz, below the loop's crossover (about 25 MHz with Cd)
Cc cz vdd {1p*kc} ; holds vpu through up pulses: the loop moves vpu by under 1 mV a nanosecond
Cd vdum vss {2p*kc} ; dummy node: an unbalanced 40 uA moves it 20 mV a nanosecond
* hold
Nhi holdb hold vdd vdd pmos_lvt l=21n nfin=1 ; static inverter
Nhj holdb hold vss vss nmos_lvt l=21n nfin=1
Nho1 vctrl holdb po vss nmos_lvt l=21n nfin=12 ; po to vctrl while hold = 0: 12 fins, 20 mV at 64 uA
Nho2 vctrl hold po vdd pmos_lvt l=21n nfin=12
Nhm1 vctrl hold vmid vss nmos_lvt l=21n nfin=8 ; vctrl to vmid while hold = 1: about 1.5 kohm,
Nhm2 vctrl holdb vmid vdd pmos_lvt l=21n nfin=8 ; small beside the loop filter's R1 and vmid's source
Cw_d0m d0m vss {cw}
Cw_d1 d1 vss {cw}
Cw_d1m d1m vss {cw}
Cw_d2 d2 vss {cw}
Cw_d2m d2m vss {cw}
Cw_d4 d4 vss {cw}
Cw_d4m d4m vss {cw}
Cw_pd pd vss {cw}
Cw_pu pu vss {cw}
Cw_uum uum vss {cw}
Cw_vpu vpu vss {cw}
Cw_po po vss {cw}
Cw_vdum vdum vss {cw}
Cw_ta ta vss {cw}
Cw_tt tt vss {cw}
Cw_oa oa vss {cw}
Cw_cz cz vss {cw}
Cw_holdb holdb vss {cw}
.ends cp
