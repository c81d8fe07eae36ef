* bias: mirror bias. Mirrors iref (20 uA sunk by the SoC) into the pump's unit cells (pb, nb: 8 uA), turns
* vctrl into the ring current (vbp, vbn), gives vmid = vdd/2 and the rail flags vhi, vlo.
* Ports: iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss.
* Ring current: the nmos diode vbn carries floor + In(vctrl) - Ip(vctrl). The floor is five pb cells (from
* iref); In is an nmos on vctrl with a source resistor, strong above vdd/2; Ip a pmos on vctrl with a source
* resistor, strong below vdd/2, subtracted: their gm overlap aims d(ln f)/d(vctrl) at about 1 /V; measured
* 0.52..1.28 /V over vctrl 0.15..0.55 V (highest at 0.25..0.35 V, lowest at the top).
* In is clamped at three nb cells (24 uA) and by its own drain headroom: f(vdd) is 3.6..5.4 % above f(0.55 V).
* vctrl drives only gates (no DC current). Mirror cells are stacked pairs (2 x Lmin) at gm/ID 5..9 /V
* (sizing/*_lvt_tt.csv), so a 20 mV threshold offset moves a cell's current by 10..18 %.
* Figures at tt (benches/core_check.sp, core_check_cp.sp): 0.109 mW; vhi above 0.51 V, vlo below 0.20 V.
.subckt bias iref vctrl vmid pb nb vbp vbn vhi vlo vdd vss
* reference cells
Nria ria iref vdd vdd pmos_lvt l=21n nfin=5 ; iref diode: 20 uA in 5 fins, 4 uA a fin at |VGS| 0.41 V (pmos stack2)
Nrib iref iref ria vdd pmos_lvt l=21n nfin=5
Nr1a r1a iref vdd vdd pmos_lvt l=21n nfin=2 ; 2 of the 5 fins: 8 uA into the nb cell
Nr1b nb iref r1a vdd pmos_lvt l=21n nfin=2
Nnbb nb nb nbm vss nmos_lvt l=21n nfin=1 ; nb unit cell: 8 uA in 1 fin at VGS 0.45 V (nmos stack2, gm/ID 6.6 /V)
Nnba nbm nb vss vss nmos_lvt l=21n nfin=1 ; the pump's dn cells and the clamp are copies of this pair
Nr2b pb nb r2m vss nmos_lvt l=21n nfin=1 ; a copy of the nb cell: 8 uA into the pb cell
Nr2a r2m nb vss vss nmos_lvt l=21n nfin=1
Npbb pb pb pba vdd pmos_lvt l=21n nfin=1 ; pb unit cell: 8 uA in 1 fin at |VGS| 0.50 V (pmos stack2, gm/ID 5.5 /V)
Npba pba pb vdd vdd pmos_lvt l=21n nfin=1 ; the pump's up cells and the floor are copies of this pair
* ring current into the vbn diode
Nfa fa pb vdd vdd pmos_lvt l=21n nfin=5 ; floor: five pb cells (40 uA); In - Ip moves the total by -7..+14 uA
Nfb vbn pb fa vdd pmos_lvt l=21n nfin=5
Nv qd vctrl nvs vss nmos_lvt l=21n nfin=2 ; In: 4.5 uA at vctrl 0.35 V, 14 uA at 0.55 V
Rn nvs ncl {10k*kr} ; degeneration: In slope about 1/(Rn + 1/gm) at the top of the range
Ncb ncl nb ncm vss nmos_lvt l=21n nfin=3 ; clamp: three nb cells, In at most 24 uA
Nca ncm nb vss vss nmos_lvt l=21n nfin=3
Nqd qd qd vdd vdd pmos_lvt l=21n nfin=4 ; In's diode: single device, 4 fins, |VGS| under 0.36 V keeps Nv's drain high
Nqc vbn qd vdd vdd pmos_lvt l=21n nfin=4 ; In into the vbn diode
Npv rd vctrl pvs vdd pmos_lvt l=21n nfin=2 ; Ip: 6.9 uA at vctrl 0.15 V, 2.5 uA at 0.35 V, off above 0.5 V
Rp vdd pvs {30k*kr} ; weaker than Rn: the ring's log slope needs less gain at the bottom
Nrd rd rd vss vss nmos_lvt l=21n nfin=4 ; Ip's diode
Nrc vbn rd vss vss nmos_lvt l=21n nfin=4 ; Ip out of the vbn diode
Nda vbn vbn dm vss nmos_lvt l=21n nfin=6 ; vbn diode: replica of the ring's 42-fin nmos legs at 1/7, about 34 uA
Ndb dm vbn vss vss nmos_lvt l=21n nfin=6 ; at VGS 0.41 V (nmos stack2)
* vbp: an nmos copy of the vbn diode feeds a pmos diode, the replica of the ring's pmos legs
Nea vbp vbn em vss nmos_lvt l=21n nfin=6 ; copy of the vbn diode
Neb em vbn vss vss nmos_lvt l=21n nfin=6
Npa pa vbp vdd vdd pmos_lvt l=21n nfin=8 ; vbp diode: replica of the ring's 56-fin pmos legs at 1/7,
Npb vbp vbp pa vdd pmos_lvt l=21n nfin=8 ; 34 uA at |VGS| 0.42 V (pmos stack2)
* vmid: vdd/2 from a divider, 5 kohm source, 35 uA; the loop filter's R1 C1 (82 ns) sets how fast hold pulls vctrl
Rm1 vdd vmid {10k*kr} ; 35 uA
Rm2 vmid vss {10k*kr}
Cm vmid vss {1p*kc} ; takes the first charge from the filter's C2 when hold closes
* vhi: nmos on vctrl against five pb cells (40 uA): trips where a 3-fin stacked nmos carries 40 uA,
* 13 uA a fin at VGS 0.51 V (nmos stack2), just above the pump's compliance range (0.20..0.50 V at tt)
Nhd hd vctrl hdm vss nmos_lvt l=21n nfin=3
Nhe hdm vctrl vss vss nmos_lvt l=21n nfin=3
Nhl hd pb hl vdd pmos_lvt l=21n nfin=5
Nhm hl pb vdd vdd pmos_lvt l=21n nfin=5
Nhi vhi hd vdd vdd pmos_lvt l=21n nfin=1 ; restores a full-swing flag
Nhj vhi hd vss vss nmos_lvt l=21n nfin=1
* vlo: pmos on vctrl against one nb cell (8 uA): trips where a 1-fin stacked pmos carries 8 uA,
* at |VGS| about 0.50 V (pmos stack2): vctrl 0.20 V, the bottom of the pump's compliance range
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
Cw_fa fa vss {cw}
Cw_qd qd vss {cw}
Cw_nvs nvs vss {cw}
Cw_ncl ncl vss {cw}
Cw_ncm ncm vss {cw}
Cw_pvs pvs vss {cw}
Cw_rd rd vss {cw}
Cw_dm dm vss {cw}
Cw_em em vss {cw}
Cw_pa pa vss {cw}
Cw_hd hd vss {cw}
Cw_hdm hdm vss {cw}
Cw_hl hl vss {cw}
Cw_ld ld vss {cw}
Cw_ldm ldm vss {cw}
Cw_ll ll vss {cw}
Cw_lb lb vss {cw}
.ends bias
