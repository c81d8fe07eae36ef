* prescaler: self-healing TSPC divide by 4 or 5

.subckt prescaler clk mc rstb heal_clr pout heal vdd vss

* capture q1 = NOR(q2, q3) in F1; reset holds q1 low, so pout goes high within two edges
Np1a  f1a q2  vdd vdd pmos_lvt l=21n nfin=2   ; 2 fins: x1 rises through three series PMOS in under half a period at 9 GHz (55 ps)
Np1b  f1b q3  f1a vdd pmos_lvt l=21n nfin=2   ; series NOR pull-up
Np1c  x1  clk f1b vdd pmos_lvt l=21n nfin=2   ; clocked device next to x1: no charge sharing into x1 while clk is high
Nn1a  x1  q2  vss vss nmos_lvt l=21n nfin=1   ; 1 fin: 37 uA (sizing/nmos_lvt_tt.csv at 0.70 V) pulls x1 low in a few ps
Nn1b  x1  q3  vss vss nmos_lvt l=21n nfin=1   ; parallel NOR pull-down
Np1y  y1  clk vdd vdd pmos_lvt l=21n nfin=2   ; precharges y1 while clk is low
Nn1x  y1  x1  f1c vss nmos_lvt l=21n nfin=2   ; 2 fins: the three-high evaluate stack still discharges y1 in about 6 ps
Nn1c  f1c clk f1d vss nmos_lvt l=21n nfin=2   ; evaluate on clk high
Nn1r  f1d rstb vss vss nmos_lvt l=21n nfin=2  ; reset: y1 cannot discharge, so q1 = 0 at the next clk high
Np1q  q1  y1  vdd vdd pmos_lvt l=21n nfin=3   ; 3 fins: q1 settles against its compensator within a high phase at the clamp (ss_hot, 2x wires)
Nn1q  q1  clk f1e vss nmos_lvt l=21n nfin=3   ; output stage pull-down, clocked, as the pull-up
Nn1s  f1e y1  vss vss nmos_lvt l=21n nfin=3   ; output stage pull-down

* capture q2b = not q1 in F2
Np2a  f2a q1  vdd vdd pmos_lvt l=21n nfin=2   ; stage 1 pull-up
Np2c  x2  clk f2a vdd pmos_lvt l=21n nfin=2   ; stage 1 pull-up, clocked, next to x2
Nn2a  x2  q1  vss vss nmos_lvt l=21n nfin=1   ; stage 1 pull-down
Np2y  y2  clk vdd vdd pmos_lvt l=21n nfin=2   ; precharge
Nn2x  y2  x2  f2b vss nmos_lvt l=21n nfin=2   ; evaluate
Nn2c  f2b clk vss vss nmos_lvt l=21n nfin=2   ; evaluate on clk high
Np2q  q2b y2  vdd vdd pmos_lvt l=21n nfin=2   ; 2 fins: q2b drives F3, the loop inverter and a keeper, about 1 fF
Nn2q  q2b clk f2c vss nmos_lvt l=21n nfin=2   ; output stage pull-down, clocked
Nn2s  f2c y2  vss vss nmos_lvt l=21n nfin=2   ; output stage pull-down

* capture q3 = q2 and mc in F3
* mc sits in the evaluate stack: it changes only after q2 has fallen and x3 is low.
Np3a  f3a q2b vdd vdd pmos_lvt l=21n nfin=1   ; 1 fin: F3 is off the q1-q2 loop, a full period to settle
Np3c  x3  clk f3a vdd pmos_lvt l=21n nfin=1   ; stage 1 pull-up, clocked, next to x3
Nn3a  x3  q2b vss vss nmos_lvt l=21n nfin=1   ; stage 1 pull-down
Np3y  y3  clk vdd vdd pmos_lvt l=21n nfin=1   ; precharge
Nn3x  y3  x3  f3b vss nmos_lvt l=21n nfin=2   ; 2 fins: three-high evaluate stack (x3, mc, clk)
Nn3m  f3b mc  f3c vss nmos_lvt l=21n nfin=2   ; modulus control in the evaluate stack
Nn3c  f3c clk vss vss nmos_lvt l=21n nfin=2   ; evaluate on clk high
Np3q  q3  y3  vdd vdd pmos_lvt l=21n nfin=2   ; 2 fins: q3 passes its keeper's trip point within a high phase at the clamp (ss_hot, 2x wires)
Nn3q  q3  clk f3d vss nmos_lvt l=21n nfin=2   ; output stage pull-down, clocked, as the pull-up
Nn3s  f3d y3  vss vss nmos_lvt l=21n nfin=2   ; output stage pull-down

* invert q2 and buffer pout
Npi   q2  q2b vdd vdd pmos_lvt l=21n nfin=2   ; 2 fins: q2 drives F1's NOR and the pout buffer, about 1 fF: 6.7 ps
Nni   q2  q2b vss vss nmos_lvt l=21n nfin=2   ; loop inverter pull-down
Npo   pout q2 vdd vdd pmos_lvt l=21n nfin=4   ; 4 fins: the counters' 28 clock gates and ckb inverter, about 3 fF
Nno   pout q2 vss vss nmos_lvt l=21n nfin=4   ; pout buffer pull-down

* delay the detector's clock
* The shadow latch closes and the comparator wakes three inverter delays after clk falls, so a q1 that
* settles late at the ring's clamped rate is latched before it is compared (a false heal otherwise).
Npk   clkb clk vdd vdd pmos_lvt l=21n nfin=1  ; 1 fin: the three inverters drive only the latch and comparator
Nnk   clkb clk vss vss nmos_lvt l=21n nfin=1
Npk2  cd  clkb vdd vdd pmos_lvt l=21n nfin=1
Nnk2  cd  clkb vss vss nmos_lvt l=21n nfin=1
Npk3  cdb cd  vdd vdd pmos_lvt l=21n nfin=1
Nnk3  cdb cd  vss vss nmos_lvt l=21n nfin=1

* arm the detector on the first clk edge after reset
* The shadow latch holds no copy of q1 until clk has run: with clk stopped through rstb's release, a comparator
* enabled by cd alone would raise heal against a latch never loaded since power-up.
Npar  armb rstb vdd vdd pmos_lvt l=21n nfin=2  ; disarm in reset: 2 fins overpower the stacked 1-fin keeper pull-down
Nnas  armb cd  a1  vss nmos_lvt l=21n nfin=2   ; arm while cd is high after release: 2 fins, two high, over the keeper
Nnar  a1  rstb vss vss nmos_lvt l=21n nfin=2   ; no arming in reset
Npa1  a2  arm vdd vdd pmos_lvt l=21n nfin=1    ; keeper arm -> armb, stacked pair (weak)
Npa2  armb arm a2  vdd pmos_lvt l=21n nfin=1   ; keeper pull-up, second of the pair
Nna2  armb arm a3  vss nmos_lvt l=21n nfin=1   ; keeper pull-down, stacked pair (weak)
Nna1  a3  arm vss vss nmos_lvt l=21n nfin=1    ; keeper pull-down, second of the pair
Npam  arm armb vdd vdd pmos_lvt l=21n nfin=1   ; arm drives the gate below and the keeper
Nnam  arm armb vss vss nmos_lvt l=21n nfin=1

* gate the comparator's enable: cdarm = cd once armed, high (comparator off, dset cleared) before
Npg1  cdarm clkb vdd vdd pmos_lvt l=21n nfin=1 ; NAND from clkb: cdarm follows clk as cd does, two gates behind
Npg2  cdarm arm  vdd vdd pmos_lvt l=21n nfin=1 ; held high while disarmed
Nng1  cdarm clkb g1 vss nmos_lvt l=21n nfin=2  ; 2 fins: the series pair pulls down as a 1-fin inverter
Nng2  g1  arm  vss vss nmos_lvt l=21n nfin=2   ; series pull-down, second of the pair

* copy q1 into the shadow latch L while cd is high
Npl1  l1  cdb vdd vdd pmos_lvt l=21n nfin=2   ; clocked inverter q1 -> lb
Npl2  lb  q1  l1  vdd pmos_lvt l=21n nfin=2   ; 2 fins: L takes q1 before the compensator restores it (ss_hot, 2x wires)
Nnl2  lb  q1  l2  vss nmos_lvt l=21n nfin=2   ; 2 fins, as its pull-up
Nnl1  l2  cd  vss vss nmos_lvt l=21n nfin=2
Npl3  l   lb  vdd vdd pmos_lvt l=21n nfin=1   ; l: the held copy of q1
Nnl3  l   lb  vss vss nmos_lvt l=21n nfin=1
Npl4  l3  cd  vdd vdd pmos_lvt l=21n nfin=1   ; clocked feedback l -> lb, on while cd is low
Npl5  lb  l   l3  vdd pmos_lvt l=21n nfin=1
Nnl5  lb  l   l4  vss nmos_lvt l=21n nfin=1
Nnl4  l4  cdb vss vss nmos_lvt l=21n nfin=1

* compare q1 with L while clk and cdarm are low
Npb   q1b q1  vdd vdd pmos_lvt l=21n nfin=1   ; q1b: static complement of q1 for the comparator
Nnb   q1b q1  vss vss nmos_lvt l=21n nfin=1
Npd0  d0  clk dc  vdd pmos_lvt l=21n nfin=2   ; off the instant clk rises
Npdc  dc  cdarm vdd vdd pmos_lvt l=21n nfin=2 ; on once the latch has closed, if armed
Npd1  d1  q1b d0  vdd pmos_lvt l=21n nfin=2   ; branch q1 = 1 and L = 0
Npd2  dset l  d1  vdd pmos_lvt l=21n nfin=2   ; branch q1 = 1 and L = 0
Npd3  d2  q1  d0  vdd pmos_lvt l=21n nfin=2   ; branch q1 = 0 and L = 1
Npd4  dset lb d2  vdd pmos_lvt l=21n nfin=2   ; branch q1 = 0 and L = 1
Nnd1  dset cdarm vss vss nmos_lvt l=21n nfin=1 ; clears dset while cdarm is high; off while the comparator works, so it sets without a ratio

* latch heal: set by dset, cleared by rstb low or heal_clr high
Nnhs  hb  dset vss vss nmos_lvt l=21n nfin=2  ; set: 2 fins overpower the stacked 1-fin keeper pull-up
Nphr  hb  rstb vdd vdd pmos_lvt l=21n nfin=2  ; reset: pulls hb high against the stacked 1-fin keeper pull-down
Nph1  h1  heal vdd vdd pmos_lvt l=21n nfin=1  ; keeper heal -> hb, stacked pair (weak)
Nph2  hb  heal h1  vdd pmos_lvt l=21n nfin=1  ; keeper pull-up, second of the pair
Nnh2  hb  heal h2  vss nmos_lvt l=21n nfin=1  ; keeper pull-down, stacked pair (weak)
Nnh1  h2  heal vss vss nmos_lvt l=21n nfin=1  ; keeper pull-down, second of the pair
Nphd  heal hb vdd vdd pmos_lvt l=21n nfin=1   ; 1 fin drives the heal port (the logic's synchroniser, about 1 fF)
Nnhd  heal hb vss vss nmos_lvt l=21n nfin=1   ; heal pull-down
Nnhc  heal heal_clr vss vss nmos_lvt l=21n nfin=2 ; clear: 2 fins overpower the 1-fin driver pull-up

* latch the compensators' enable: set by dset, cleared by rstb low only
Nnes  enb dset vss vss nmos_lvt l=21n nfin=2  ; set
Nper  enb rstb vdd vdd pmos_lvt l=21n nfin=2  ; reset
Npe1  e1  en  vdd vdd pmos_lvt l=21n nfin=1   ; keeper en -> enb, stacked pair (weak)
Npe2  enb en  e1  vdd pmos_lvt l=21n nfin=1   ; keeper pull-up, second of the pair
Nne2  enb en  e2  vss nmos_lvt l=21n nfin=1   ; keeper pull-down, stacked pair (weak)
Nne1  e2  en  vss vss nmos_lvt l=21n nfin=1   ; keeper pull-down, second of the pair
Nped  en  enb vdd vdd pmos_lvt l=21n nfin=1   ; en drives three compensator gates
Nned  en  enb vss vss nmos_lvt l=21n nfin=1   ; en pull-down

* hold q1, q2b and q3 with the compensators: 1 fin behind a 1-fin enable, so the TSPC stages overpower them
Npc1  c1a enb vdd vdd pmos_lvt l=21n nfin=1   ; q1 <- held value of L (restores a flipped q1)
Npc2  q1  lb  c1a vdd pmos_lvt l=21n nfin=1   ; q1 compensator pull-up
Nnc2  q1  lb  c1b vss nmos_lvt l=21n nfin=1   ; q1 compensator pull-down
Nnc1  c1b en  vss vss nmos_lvt l=21n nfin=1   ; q1 compensator enable
Npc3  c2a enb vdd vdd pmos_lvt l=21n nfin=1   ; q2b keeper from q2
Npc4  q2b q2  c2a vdd pmos_lvt l=21n nfin=1   ; q2b keeper pull-up
Nnc4  q2b q2  c2b vss nmos_lvt l=21n nfin=1   ; q2b keeper pull-down
Nnc3  c2b en  vss vss nmos_lvt l=21n nfin=1   ; q2b keeper enable
Npq3  q3b q3  vdd vdd pmos_lvt l=21n nfin=1   ; q3b: complement of q3 for its keeper
Nnq3  q3b q3  vss vss nmos_lvt l=21n nfin=1   ; q3b pull-down
Npc5  c3a enb vdd vdd pmos_lvt l=21n nfin=1   ; q3 keeper from q3b
Npc6  q3  q3b c3a vdd pmos_lvt l=21n nfin=1   ; q3 keeper pull-up
Nnc6  q3  q3b c3b vss nmos_lvt l=21n nfin=1   ; q3 keeper pull-down
Nnc5  c3b en  vss vss nmos_lvt l=21n nfin=1   ; q3 keeper enable

Cw_f1a f1a vss {cw}
Cw_f1b f1b vss {cw}
Cw_x1  x1  vss {cw}
Cw_y1  y1  vss {cw}
Cw_f1c f1c vss {cw}
Cw_f1d f1d vss {cw}
Cw_q1  q1  vss {cw}
Cw_f1e f1e vss {cw}
Cw_f2a f2a vss {cw}
Cw_x2  x2  vss {cw}
Cw_y2  y2  vss {cw}
Cw_f2b f2b vss {cw}
Cw_q2b q2b vss {cw}
Cw_f2c f2c vss {cw}
Cw_f3a f3a vss {cw}
Cw_x3  x3  vss {cw}
Cw_y3  y3  vss {cw}
Cw_f3b f3b vss {cw}
Cw_f3c f3c vss {cw}
Cw_q3  q3  vss {cw}
Cw_f3d f3d vss {cw}
Cw_q2  q2  vss {cw}
Cw_clkb clkb vss {cw}
Cw_cd  cd  vss {cw}
Cw_cdb cdb vss {cw}
Cw_armb armb vss {cw}
Cw_a1  a1  vss {cw}
Cw_a2  a2  vss {cw}
Cw_a3  a3  vss {cw}
Cw_arm arm vss {cw}
Cw_cdarm cdarm vss {cw}
Cw_g1  g1  vss {cw}
Cw_dc  dc  vss {cw}
Cw_l1  l1  vss {cw}
Cw_lb  lb  vss {cw}
Cw_l2  l2  vss {cw}
Cw_l   l   vss {cw}
Cw_l3  l3  vss {cw}
Cw_l4  l4  vss {cw}
Cw_q1b q1b vss {cw}
Cw_d0  d0  vss {cw}
Cw_d1  d1  vss {cw}
Cw_d2  d2  vss {cw}
Cw_dset dset vss {cw}
Cw_hb  hb  vss {cw}
Cw_h1  h1  vss {cw}
Cw_h2  h2  vss {cw}
Cw_enb enb vss {cw}
Cw_en  en  vss {cw}
Cw_e1  e1  vss {cw}
Cw_e2  e2  vss {cw}
Cw_c1a c1a vss {cw}
Cw_c1b c1b vss {cw}
Cw_c2a c2a vss {cw}
Cw_c2b c2b vss {cw}
Cw_q3b q3b vss {cw}
Cw_c3a c3a vss {cw}
Cw_c3b c3b vss {cw}
.ends prescaler
