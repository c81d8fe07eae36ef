* refmon: reference monitor

* static master-slave D flop, rising clk, reset rn in the master
.subckt refmon_dff d clk clkb rn q qn vdd vss
Nm1n d clkb m vss nmos_lvt l=21n nfin=1 ; master pass gate; 1 fin: every node here is under 1 fF
Nm1p d clk m vdd pmos_lvt l=21n nfin=1 ; master pass gate, pmos half
Nm2p mb m vdd vdd pmos_lvt l=21n nfin=1 ; mb = NAND2(m, rn)
Nm3p mb rn vdd vdd pmos_lvt l=21n nfin=1 ; reset forces mb high
Nm2n mb m mx vss nmos_lvt l=21n nfin=1 ; NAND2 series nmos
Nm3n mx rn vss vss nmos_lvt l=21n nfin=1 ; NAND2 series nmos (reset)
Nm4p mf1 mb vdd vdd pmos_lvt l=21n nfin=1 ; clocked keeper, on while clk is high: no fight with the pass gate
Nm5p m clkb mf1 vdd pmos_lvt l=21n nfin=1 ; keeper clock pmos
Nm4n m clk mf2 vss nmos_lvt l=21n nfin=1 ; keeper clock nmos
Nm5n mf2 mb vss vss nmos_lvt l=21n nfin=1 ; keeper nmos
Ns1n mb clk qn vss nmos_lvt l=21n nfin=1 ; slave pass gate, open while clk is high
Ns1p mb clkb qn vdd pmos_lvt l=21n nfin=1 ; slave pass gate, pmos half
Ns2p q qn vdd vdd pmos_lvt l=21n nfin=1 ; output inverter; 1 fin: loads under 1 fF
Ns2n q qn vss vss nmos_lvt l=21n nfin=1 ; output inverter
Ns3p sf1 q vdd vdd pmos_lvt l=21n nfin=1 ; slave keeper, on while clk is low
Ns4p qn clk sf1 vdd pmos_lvt l=21n nfin=1 ; keeper clock pmos
Ns3n qn clkb sf2 vss nmos_lvt l=21n nfin=1 ; keeper clock nmos
Ns4n sf2 q vss vss nmos_lvt l=21n nfin=1 ; keeper nmos
Cw_m m vss {cw}
Cw_mb mb vss {cw}
Cw_mx mx vss {cw}
Cw_mf1 mf1 vss {cw}
Cw_mf2 mf2 vss {cw}
Cw_sf1 sf1 vss {cw}
Cw_sf2 sf2 vss {cw}
.ends refmon_dff

* static master-slave D flop without reset
* The master's clocked keeper closes a regenerative loop at clk's rising edge, so a sample taken while d
* moves resolves to one side or the other within a few ps.
.subckt refmon_dffn d clk clkb q qn vdd vss
Nm1n d clkb m vss nmos_lvt l=21n nfin=1 ; master pass gate; 1 fin: nodes under 1 fF
Nm1p d clk m vdd pmos_lvt l=21n nfin=1 ; master pass gate, pmos half
Nm2p mb m vdd vdd pmos_lvt l=21n nfin=1 ; master inverter
Nm2n mb m vss vss nmos_lvt l=21n nfin=1 ; master inverter
Nm4p mf1 mb vdd vdd pmos_lvt l=21n nfin=1 ; clocked keeper, on while clk is high
Nm5p m clkb mf1 vdd pmos_lvt l=21n nfin=1 ; keeper clock pmos
Nm4n m clk mf2 vss nmos_lvt l=21n nfin=1 ; keeper clock nmos
Nm5n mf2 mb vss vss nmos_lvt l=21n nfin=1 ; keeper nmos
Ns1n mb clk qn vss nmos_lvt l=21n nfin=1 ; slave pass gate, open while clk is high
Ns1p mb clkb qn vdd pmos_lvt l=21n nfin=1 ; slave pass gate, pmos half
Ns2p q qn vdd vdd pmos_lvt l=21n nfin=1 ; output inverter
Ns2n q qn vss vss nmos_lvt l=21n nfin=1 ; output inverter
Ns3p sf1 q vdd vdd pmos_lvt l=21n nfin=1 ; slave keeper, on while clk is low
Ns4p qn clk sf1 vdd pmos_lvt l=21n nfin=1 ; keeper clock pmos
Ns3n qn clkb sf2 vss nmos_lvt l=21n nfin=1 ; keeper clock nmos
Ns4n sf2 q vss vss nmos_lvt l=21n nfin=1 ; keeper nmos
Cw_m m vss {cw}
Cw_mb mb vss {cw}
Cw_mf1 mf1 vss {cw}
Cw_mf2 mf2 vss {cw}
Cw_sf1 sf1 vss {cw}
Cw_sf2 sf2 vss {cw}
.ends refmon_dffn

* edge-triggered D flop of six NAND gates, rising clk, one clock phase
* No pass gate is transparent around an edge, so a flop whose d depends on its own output cannot step twice.
.subckt refmon_dffe d clk q qn vdd vss
Ne1p y1 y4 vdd vdd pmos_lvt l=21n nfin=1 ; y1 = NAND(y4, y2); 1 fin: nodes under 1 fF at 1.1 GHz
Ne2p y1 y2 vdd vdd pmos_lvt l=21n nfin=1 ; NAND pmos
Ne1n y1 y4 e1 vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Ne2n e1 y2 vss vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Ne3p y2 y1 vdd vdd pmos_lvt l=21n nfin=1 ; y2 = NAND(y1, clk)
Ne4p y2 clk vdd vdd pmos_lvt l=21n nfin=1 ; NAND pmos
Ne3n y2 y1 e2 vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Ne4n e2 clk vss vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Ne5p y3 y2 vdd vdd pmos_lvt l=21n nfin=1 ; y3 = NAND(y2, clk, y4)
Ne6p y3 clk vdd vdd pmos_lvt l=21n nfin=1 ; NAND3 pmos
Ne7p y3 y4 vdd vdd pmos_lvt l=21n nfin=1 ; NAND3 pmos
Ne5n y3 y2 e3 vss nmos_lvt l=21n nfin=1 ; NAND3 series nmos
Ne6n e3 clk e4 vss nmos_lvt l=21n nfin=1 ; NAND3 series nmos
Ne7n e4 y4 vss vss nmos_lvt l=21n nfin=1 ; NAND3 series nmos
Ne8p y4 y3 vdd vdd pmos_lvt l=21n nfin=1 ; y4 = NAND(y3, d)
Ne9p y4 d vdd vdd pmos_lvt l=21n nfin=1 ; NAND pmos
Ne8n y4 y3 e5 vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Ne9n e5 d vss vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Neap q y2 vdd vdd pmos_lvt l=21n nfin=1 ; q = NAND(y2, qn)
Nebp q qn vdd vdd pmos_lvt l=21n nfin=1 ; NAND pmos
Nean q y2 e6 vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Nebn e6 qn vss vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Necp qn q vdd vdd pmos_lvt l=21n nfin=1 ; qn = NAND(q, y3)
Nedp qn y3 vdd vdd pmos_lvt l=21n nfin=1 ; NAND pmos
Necn qn q e7 vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Nedn e7 y3 vss vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Cw_y1 y1 vss {cw}
Cw_y2 y2 vss {cw}
Cw_y3 y3 vss {cw}
Cw_y4 y4 vss {cw}
Cw_e1 e1 vss {cw}
Cw_e2 e2 vss {cw}
Cw_e3 e3 vss {cw}
Cw_e4 e4 vss {cw}
Cw_e5 e5 vss {cw}
Cw_e6 e6 vss {cw}
Cw_e7 e7 vss {cw}
.ends refmon_dffe

* TSPC flop, rising clk, inverting: o = not d
.subckt refmon_tspc d clk o vdd vss
Nt1p x1 d vdd vdd pmos_lvt l=21n nfin=1 ; input p-latch; 1 fin: 250 MHz
Nt2p x clk x1 vdd pmos_lvt l=21n nfin=1 ; clocked pmos of the input latch
Nt1n x d vss vss nmos_lvt l=21n nfin=1 ; input latch pull-down
Nt3p y clk vdd vdd pmos_lvt l=21n nfin=1 ; precharge while clk is low
Nt2n y x ym vss nmos_lvt l=21n nfin=1 ; evaluate
Nt3n ym clk vss vss nmos_lvt l=21n nfin=1 ; clocked foot
Nt4p o y vdd vdd pmos_lvt l=21n nfin=1 ; output pull-up
Nt4n o clk om vss nmos_lvt l=21n nfin=1 ; clocked output pull-down
Nt5n om y vss vss nmos_lvt l=21n nfin=1 ; output pull-down
Cw_x1 x1 vss {cw}
Cw_x x vss {cw}
Cw_y y vss {cw}
Cw_ym ym vss {cw}
Cw_om om vss {cw}
.ends refmon_tspc

.subckt refmon ref fb rst_n clr hold_l gate_l refwin lor fbdead rstb_a hold gate vdd vss
* invert ref and rst_n
Nib1p refb ref vdd vdd pmos_lvt l=21n nfin=4 ; 4 fins: refb clocks 9 flops and refwin's first stage, about 3 fF
Nib1n refb ref vss vss nmos_lvt l=21n nfin=4 ; as the pmos
Nir1p rst rst_n vdd vdd pmos_lvt l=21n nfin=1 ; rst = not rst_n; 1 fin: a static level
Nir1n rst rst_n vss vss nmos_lvt l=21n nfin=1 ; 1 fin

* --- rstb_a: rst_n released on the second ref rising edge, asserted at once
XFa1 vdd ref refb rst_n qa1 qa1n vdd vss refmon_dff
XFa2 qa1 ref refb rst_n qa2 qa2n vdd vss refmon_dff
Nra1p rg qa2n vdd vdd pmos_lvt l=21n nfin=4 ; rstb_a = NOR(qa2n, rst); 4 fins: fans out to four blocks' resets
Nra2p rstb_a rst rg vdd pmos_lvt l=21n nfin=4 ; series pmos of the NOR
Nra1n rstb_a qa2n vss vss nmos_lvt l=21n nfin=2 ; NOR pull-down
Nra2n rstb_a rst vss vss nmos_lvt l=21n nfin=2 ; assertion needs no ref edge

* --- refwin: ref/64, six ripple stages from ref's falling edge
* A free-running divider, held by rst_n so that the operating point is defined. Every stage is static: a stopped
* reference leaves a stage's clock still for as long as it is absent, and TSPC stages floated there (at ff_hot, seed
* 505, w1 drifted to mid-rail in 40 ns and w2 oscillated, so refwin moved with no reference). Each stage is clocked by
* q and qn of the stage before, the first by refb and ref (it toggles on ref's falling edge).
XW1 w1n refb ref rst_n w1 w1n vdd vss refmon_dff
XW2 w2n w1 w1n rst_n w2 w2n vdd vss refmon_dff
XW3 w3n w2 w2n rst_n w3 w3n vdd vss refmon_dff
XW4 w4n w3 w3n rst_n w4 w4n vdd vss refmon_dff
XW5 w5n w4n w4 rst_n w5 w5n vdd vss refmon_dff
XW6 w6n w5n w5 rst_n refwin w6n vdd vss refmon_dff

* --- lor: two RC timers, one emptied while ref is high, one while it is low
* A stopped ref, low or high, leaves one of them to charge through Rt toward vdd; its comparator trips at about
* 0.48 vdd, 0.66 Rt Ct later. Ideal R and C set the time, ratioed to vdd. While ref runs neither rises
* above 6 % of vdd, so no comparator sees a slow edge.
Nlsa cta ref vss vss nmos_lvt l=21n nfin=1 ; empties Cta in ref's 2 ns high phase: Ron Cta about 0.4 ns; 1 fin keeps its leakage under 2 % of Rt's current at ff_hot
Nlsb ctb refb vss vss nmos_lvt l=21n nfin=1 ; empties Ctb in ref's low phase
Nlra cta rst vss vss nmos_lvt l=21n nfin=1 ; rst_n low holds both timers empty, so they start full-length at release
Nlrb ctb rst vss vss nmos_lvt l=21n nfin=1 ; as Nlra
Cta cta vss {40f*kc} ; timer capacitor
Ctb ctb vss {40f*kc} ; timer capacitor
Rta vdd cta {684k*kr} ; Rt Ct = 27.4 ns: a ref stopped low trips 3.45 periods after its last edge at ff_cold (kr kc 0.64), 7.1 at ss_hot (1.44)
Rtb vdd ctb {759k*kr} ; 2 ns of Rt Ct longer than Rta, as Ctb starts at the rising edge: a ref stopped high trips 3.3..7.3 periods
* comparators: six parallel pairs each average the 20 mV offsets to about 6 mV
Nca1p tma cta vdd vdd pmos_lvt l=21n nfin=1 ; one of six pmos: threshold 0.48 vdd at every corner
Nca2p tma cta vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Nca3p tma cta vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Nca4p tma cta vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Nca5p tma cta vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Nca6p tma cta vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Nca1n tma cta vss vss nmos_lvt l=21n nfin=1 ; one of six nmos
Nca2n tma cta vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Nca3n tma cta vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Nca4n tma cta vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Nca5n tma cta vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Nca6n tma cta vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Ncb1p tmb ctb vdd vdd pmos_lvt l=21n nfin=1 ; one of six pmos
Ncb2p tmb ctb vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Ncb3p tmb ctb vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Ncb4p tmb ctb vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Ncb5p tmb ctb vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Ncb6p tmb ctb vdd vdd pmos_lvt l=21n nfin=1 ; averaging pair
Ncb1n tmb ctb vss vss nmos_lvt l=21n nfin=1 ; one of six nmos
Ncb2n tmb ctb vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Ncb3n tmb ctb vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Ncb4n tmb ctb vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Ncb5n tmb ctb vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Ncb6n tmb ctb vss vss nmos_lvt l=21n nfin=1 ; averaging pair
Ntm1p tmo tma vdd vdd pmos_lvt l=21n nfin=1 ; tmo = NAND(tma, tmb): high once either timer has run out
Ntm2p tmo tmb vdd vdd pmos_lvt l=21n nfin=1 ; NAND pmos
Ntm1n tmo tma tmx vss nmos_lvt l=21n nfin=1 ; NAND series nmos
Ntm2n tmx tmb vss vss nmos_lvt l=21n nfin=1 ; NAND series nmos
* lor latch: lorb = NOR(tmo, lor); lor = NOR(clr, rst, lorb)
* clr wins while high; if tmo is still high when clr falls, lor rises again.
Nlk1p lk1 tmo vdd vdd pmos_lvt l=21n nfin=1 ; NOR2 series pmos
Nlk2p lorb lor lk1 vdd pmos_lvt l=21n nfin=1 ; NOR2 series pmos
Nlk1n lorb tmo vss vss nmos_lvt l=21n nfin=1 ; NOR2 pull-down
Nlk2n lorb lor vss vss nmos_lvt l=21n nfin=1 ; NOR2 pull-down
Nlk3p lk2 clr vdd vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nlk4p lk3 rst lk2 vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nlk5p lor lorb lk3 vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nlk3n lor clr vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nlk4n lor rst vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nlk5n lor lorb vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down

* --- fbdead: a mod-6 Johnson count of fb edges, sampled on ref, unchanged for 8 samples
* Each fb edge changes exactly one bit, so a sample taken while a bit moves reads the old or the new count and
* costs at most one sample. Mod 6 aliases only at fb = 6 x ref (1.5 GHz), past the ring's clamp over 12.
* count fb: j1 <- not j3, j2 <- j1 and (j2 or not j3), j3 <- j2
* The j2 term sends the two states outside the count (010, 101) back into it within two fb edges.
XJ1 j3n fb j1 j1n vdd vss refmon_dffe
XJ2 j2d fb j2n j2 vdd vss refmon_dffe
XJ3 j2 fb j3 j3n vdd vss refmon_dffe
Nja1p j2d j1 vdd vdd pmos_lvt l=21n nfin=1 ; j2d = OAI21(j1; j2, j3n), the flop stores not j2
Nja2p j2d j2 ja vdd pmos_lvt l=21n nfin=1 ; OAI series pmos
Nja3p ja j3n vdd vdd pmos_lvt l=21n nfin=1 ; OAI series pmos
Nja1n j2d j1 jb vss nmos_lvt l=21n nfin=1 ; OAI series nmos
Nja2n jb j2 vss vss nmos_lvt l=21n nfin=1 ; OAI parallel nmos
Nja3n jb j3n vss vss nmos_lvt l=21n nfin=1 ; OAI parallel nmos
* sample the count on ref (static flops, regenerative), keep the previous sample (TSPC, inverting)
XS1 j1 ref refb s1 s1n vdd vss refmon_dffn
XS2 j2 ref refb s2 s2n vdd vss refmon_dffn
XS3 j3 ref refb s3 s3n vdd vss refmon_dffn
XP1 s1 ref p1n vdd vss refmon_tspc
XP2 s2 ref p2n vdd vss refmon_tspc
XP3 s3 ref p3n vdd vss refmon_tspc
Np1p p1 p1n vdd vdd pmos_lvt l=21n nfin=1 ; p1 = previous s1; 1 fin
Np1n p1 p1n vss vss nmos_lvt l=21n nfin=1 ; 1 fin
Np2p p2 p2n vdd vdd pmos_lvt l=21n nfin=1 ; p2 = previous s2
Np2n p2 p2n vss vss nmos_lvt l=21n nfin=1 ; 1 fin
Np3p p3 p3n vdd vdd pmos_lvt l=21n nfin=1 ; p3 = previous s3
Np3n p3 p3n vss vss nmos_lvt l=21n nfin=1 ; 1 fin
* compare: x = s xor p, a pass-gate mux of s and s1n
Nx1an x1 p1n s1 vss nmos_lvt l=21n nfin=1 ; passes s1 while p1 = 0
Nx1ap x1 p1 s1 vdd pmos_lvt l=21n nfin=1 ; pmos half
Nx1bn x1 p1 s1n vss nmos_lvt l=21n nfin=1 ; passes s1n while p1 = 1
Nx1bp x1 p1n s1n vdd pmos_lvt l=21n nfin=1 ; pmos half
Nx2an x2 p2n s2 vss nmos_lvt l=21n nfin=1 ; passes s2 while p2 = 0
Nx2ap x2 p2 s2 vdd pmos_lvt l=21n nfin=1 ; pmos half
Nx2bn x2 p2 s2n vss nmos_lvt l=21n nfin=1 ; passes s2n while p2 = 1
Nx2bp x2 p2n s2n vdd pmos_lvt l=21n nfin=1 ; pmos half
Nx3an x3 p3n s3 vss nmos_lvt l=21n nfin=1 ; passes s3 while p3 = 0
Nx3ap x3 p3 s3 vdd pmos_lvt l=21n nfin=1 ; pmos half
Nx3bn x3 p3 s3n vss nmos_lvt l=21n nfin=1 ; passes s3n while p3 = 1
Nx3bp x3 p3n s3n vdd pmos_lvt l=21n nfin=1 ; pmos half
* chn = NOR4(x1, x2, x3, rst); ch = not chn clears the counter
Nch1p cg1 x1 vdd vdd pmos_lvt l=21n nfin=1 ; NOR4 series pmos: settles within a period, speed is no issue
Nch2p cg2 x2 cg1 vdd pmos_lvt l=21n nfin=1 ; NOR4 series pmos
Nch3p cg3 x3 cg2 vdd pmos_lvt l=21n nfin=1 ; NOR4 series pmos
Nch4p chn rst cg3 vdd pmos_lvt l=21n nfin=1 ; NOR4 series pmos
Nch1n chn x1 vss vss nmos_lvt l=21n nfin=1 ; NOR4 pull-down
Nch2n chn x2 vss vss nmos_lvt l=21n nfin=1 ; NOR4 pull-down
Nch3n chn x3 vss vss nmos_lvt l=21n nfin=1 ; NOR4 pull-down
Nch4n chn rst vss vss nmos_lvt l=21n nfin=1 ; NOR4 pull-down: rst holds the counter
Nchip ch chn vdd vdd pmos_lvt l=21n nfin=1 ; ch = not chn; 1 fin: two reset gates
Nchin ch chn vss vss nmos_lvt l=21n nfin=1 ; 1 fin
* count ref's falling edges while ch = 0: a 4-bit Johnson count, one bit a step, so the decode has no glitch
* Static flops clocked by refb and ref, as refwin's first stage: a stopped reference leaves the count where it was.
* chn low loads 0000 at ref's next falling edge, at once while ref is low.
XK1 b4n refb ref chn b1 b1n vdd vss refmon_dff
XK2 b1 refb ref chn b2 b2n vdd vss refmon_dff
XK3 b2 refb ref chn b3 b3n vdd vss refmon_dff
XK4 b3 refb ref chn b4 b4n vdd vss refmon_dff
* fset = NOR(b3, b4n, ch): the 7th step, only state 0001 has both low
Nfd1p fd1 b3 vdd vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nfd2p fd2 b4n fd1 vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nfd3p fset ch fd2 vdd pmos_lvt l=21n nfin=1 ; ch holds fset low while a clear moves b3 and b4 together
Nfd1n fset b3 vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nfd2n fset b4n vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nfd3n fset ch vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
* fbdead latch: fdb = NOR(fset, fbdead); fbdead = NOR(clr, rst, fdb)
Nfk1p fk1 fset vdd vdd pmos_lvt l=21n nfin=1 ; NOR2 series pmos
Nfk2p fdb fbdead fk1 vdd pmos_lvt l=21n nfin=1 ; NOR2 series pmos
Nfk1n fdb fset vss vss nmos_lvt l=21n nfin=1 ; NOR2 pull-down
Nfk2n fdb fbdead vss vss nmos_lvt l=21n nfin=1 ; NOR2 pull-down
Nfk3p fk2 clr vdd vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nfk4p fk3 rst fk2 vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nfk5p fbdead fdb fk3 vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nfk3n fbdead clr vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nfk4n fbdead rst vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nfk5n fbdead fdb vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down

* --- hold = not NOR(hold_l, lor, fbdead); gate = NOR(not gate_l, lor, fbdead)
Nh1p h1 hold_l vdd vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nh2p h2 lor h1 vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nh3p hn fbdead h2 vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nh1n hn hold_l vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nh2n hn lor vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nh3n hn fbdead vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nh4p hold hn vdd vdd pmos_lvt l=21n nfin=2 ; 2 fins: hold drives the pump's switches, about 22 fins of gate
Nh4n hold hn vss vss nmos_lvt l=21n nfin=2 ; output
Ng0p glb gate_l vdd vdd pmos_lvt l=21n nfin=1 ; glb = not gate_l
Ng0n glb gate_l vss vss nmos_lvt l=21n nfin=1 ; 1 fin
Ng1p g1 glb vdd vdd pmos_lvt l=21n nfin=2 ; NOR3 series pmos, 2 fins: gate drives postdiv's synchroniser
Ng2p g2 lor g1 vdd pmos_lvt l=21n nfin=2 ; NOR3 series pmos
Ng3p gate fbdead g2 vdd pmos_lvt l=21n nfin=2 ; NOR3 series pmos
Ng1n gate glb vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Ng2n gate lor vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Ng3n gate fbdead vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down

* --- wire loads, one a local net
Cw_refb refb vss {cw}
Cw_rst rst vss {cw}
Cw_qa1 qa1 vss {cw}
Cw_qa1n qa1n vss {cw}
Cw_qa2 qa2 vss {cw}
Cw_qa2n qa2n vss {cw}
Cw_rg rg vss {cw}
Cw_w1 w1 vss {cw}
Cw_w2 w2 vss {cw}
Cw_w3 w3 vss {cw}
Cw_w1n w1n vss {cw}
Cw_w2n w2n vss {cw}
Cw_w3n w3n vss {cw}
Cw_w4 w4 vss {cw}
Cw_w4n w4n vss {cw}
Cw_w5 w5 vss {cw}
Cw_w5n w5n vss {cw}
Cw_w6n w6n vss {cw}
Cw_cta cta vss {cw}
Cw_ctb ctb vss {cw}
Cw_tma tma vss {cw}
Cw_tmb tmb vss {cw}
Cw_tmx tmx vss {cw}
Cw_tmo tmo vss {cw}
Cw_lk1 lk1 vss {cw}
Cw_lorb lorb vss {cw}
Cw_lk2 lk2 vss {cw}
Cw_lk3 lk3 vss {cw}
Cw_j1 j1 vss {cw}
Cw_j1n j1n vss {cw}
Cw_j2 j2 vss {cw}
Cw_j2n j2n vss {cw}
Cw_j2d j2d vss {cw}
Cw_j3 j3 vss {cw}
Cw_j3n j3n vss {cw}
Cw_ja ja vss {cw}
Cw_jb jb vss {cw}
Cw_s1 s1 vss {cw}
Cw_s1n s1n vss {cw}
Cw_s2 s2 vss {cw}
Cw_s2n s2n vss {cw}
Cw_s3 s3 vss {cw}
Cw_s3n s3n vss {cw}
Cw_p1 p1 vss {cw}
Cw_p1n p1n vss {cw}
Cw_p2 p2 vss {cw}
Cw_p2n p2n vss {cw}
Cw_p3 p3 vss {cw}
Cw_p3n p3n vss {cw}
Cw_x1 x1 vss {cw}
Cw_x2 x2 vss {cw}
Cw_x3 x3 vss {cw}
Cw_cg1 cg1 vss {cw}
Cw_cg2 cg2 vss {cw}
Cw_cg3 cg3 vss {cw}
Cw_chn chn vss {cw}
Cw_ch ch vss {cw}
Cw_b1 b1 vss {cw}
Cw_b1n b1n vss {cw}
Cw_b2 b2 vss {cw}
Cw_b2n b2n vss {cw}
Cw_b3 b3 vss {cw}
Cw_b3n b3n vss {cw}
Cw_b4 b4 vss {cw}
Cw_b4n b4n vss {cw}
Cw_fd1 fd1 vss {cw}
Cw_fd2 fd2 vss {cw}
Cw_fset fset vss {cw}
Cw_fk1 fk1 vss {cw}
Cw_fdb fdb vss {cw}
Cw_fk2 fk2 vss {cw}
Cw_fk3 fk3 vss {cw}
Cw_h1 h1 vss {cw}
Cw_h2 h2 vss {cw}
Cw_hn hn vss {cw}
Cw_glb glb vss {cw}
Cw_g1 g1 vss {cw}
Cw_g2 g2 vss {cw}
.ends refmon
