* cp: single-ended charge pump with a dummy branch
.subckt cp_unit d g vss
Nua d g m vss nmos_lvt l=21n nfin=2 ; 2 fins at bias's nb diodes' 2.5 uA a fin: a unit of Icp, 5 uA
Nub m g vss vss nmos_lvt l=21n nfin=2
Cw_m m vss {cw}
.ends cp_unit

.subckt cp up upb dn dnb hold vmid vctrl pb nb icp0 icp1 icp2 vdd vss
* switch the dn units: 1 + icp of them on bias's nb diodes, each its own instance so their offsets average
xu0 pd nb vss cp_unit
xu1 d1 nb vss cp_unit
Nk1 pd icp0 d1 vss nmos_lvt l=21n nfin=2 ; code switch at full VGS: 2 fins a unit keep its drop under 10 mV
xu2a d2 nb vss cp_unit
xu2b d2 nb vss cp_unit
Nk2 pd icp1 d2 vss nmos_lvt l=21n nfin=4
xu4a d4 nb vss cp_unit
xu4b d4 nb vss cp_unit
xu4c d4 nb vss cp_unit
xu4d d4 nb vss cp_unit
Nk4 pd icp2 d4 vss nmos_lvt l=21n nfin=8

* up cells
Nuua uum vpu vdd vdd pmos_lvt l=21n nfin=8 ; 64 uA at |VGS| 0.50 V, 8 uA at 0.30 V (pmos stack2)
Nuub pu vpu uum vdd pmos_lvt l=21n nfin=8
* steer each side to po or to the dummy
Nsu1 po upb pu vdd pmos_lvt l=21n nfin=8 ; transmission gates: one device alone is weak at one end of vctrl
Nsu2 po up pu vss nmos_lvt l=21n nfin=8
Nsu3 vdum up pu vdd pmos_lvt l=21n nfin=8 ; dummy side, equal to the output side
Nsu4 vdum upb pu vss nmos_lvt l=21n nfin=8
Nsd1 po dn pd vss nmos_lvt l=21n nfin=8
Nsd2 po dnb pd vdd pmos_lvt l=21n nfin=8
Nsd3 vdum dnb pd vss nmos_lvt l=21n nfin=8
Nsd4 vdum dn pd vdd pmos_lvt l=21n nfin=8
* match up to dn at vdum = vctrl
Nta ta pb vdd vdd pmos_lvt l=21n nfin=1 ; tail: a pb cell, 7.5 uA
Ntb tt pb ta vdd pmos_lvt l=21n nfin=1
Npa oa vdum tt vdd pmos_lvt l=21n nfin=4 ; pmos input in weak inversion: works with vctrl 0.1..0.55 V
Npb vpu vctrl tt vdd pmos_lvt l=21n nfin=4
Nma oa oa vss vss nmos_lvt l=21n nfin=2 ; mirror load
Nmb vpu oa vss vss nmos_lvt l=21n nfin=2
Rz vpu cz {20k*kr} ; zero at 8 MHz, below the loop's crossover (about 25 MHz with Cd)
Cc cz vdd {1p*kc} ; holds vpu through up pulses: the loop moves vpu by under 1 mV a nanosecond
Cd vdum vss {2p*kc} ; an unbalanced 40 uA moves the dummy 20 mV a nanosecond
* tie vctrl to vmid on hold
Nhi holdb hold vdd vdd pmos_lvt l=21n nfin=1
Nhj holdb hold vss vss nmos_lvt l=21n nfin=1
Nho1 vctrl holdb po vss nmos_lvt l=21n nfin=12 ; po to vctrl while hold = 0: 12 fins, 20 mV at 64 uA
Nho2 vctrl hold po vdd pmos_lvt l=21n nfin=12
Nhm1 vctrl hold vmid vss nmos_lvt l=21n nfin=8 ; about 1.5 kohm, small beside R1 and vmid's source
Nhm2 vctrl holdb vmid vdd pmos_lvt l=21n nfin=8
* wire load on every local net
Cw_d1 d1 vss {cw}
Cw_d2 d2 vss {cw}
Cw_d4 d4 vss {cw}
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
