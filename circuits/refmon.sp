* refmon: reference monitor. From ref (250 MHz), fb and the SoC's rst_n it makes:
*   refwin  ref/64, high 32 reference periods and low 32, launched on ref's falling edge;
*   lor     lost reference: no ref rising edge for about 5 periods (3..8), from an RC timer that needs
*           no fb; sticky until clr or rst_n; raised again after clr while ref is still absent;
*   fbdead  8 successive ref rising edges with no fb rising edge among them; sticky until clr or rst_n;
*   rstb_a  rst_n asserted at once, released on the second ref rising edge after it (two flops);
*   hold = hold_l or lor or fbdead;  gate = gate_l and not (lor or fbdead)  (static gates, no fb).
* Ports: ref fb rst_n clr hold_l gate_l refwin lor fbdead rstb_a hold gate vdd vss.
* Figures: benches refmon_cases (duties, every corner) and refmon (timer, mismatch seeds). Flops clocked at 62.5 MHz or faster are TSPC (no node floats
* over 8 ns); rstb_a's flops and refwin's last three stages (31 MHz and below) are static (refmon_dff).
* Devices: 253 (97 here, 5 refmon_dff of 18, 6 refmon_tffr of 11).

* refmon_dff: static master-slave D flop, rising clk (clkb its complement), active-low reset rn in
* the master. The slave takes the reset while clk is high: in a ripple chain clocked by qn the reset
* reaches every stage within one period of the first stage's clock.
.subckt refmon_dff d clk clkb rn q qn vdd vss
Nm1n d clkb m vss nmos_lvt l=21n nfin=1 ; master pass gate, open while clk is low; 1 fin: nodes under 1 fF
Nm1p d clk m vdd pmos_lvt l=21n nfin=1 ; master pass gate, pmos half
Nm2p mb m vdd vdd pmos_lvt l=21n nfin=1 ; NAND2(m, rn): the reset forces mb high
Nm3p mb rn vdd vdd pmos_lvt l=21n nfin=1 ; NAND2 reset pmos
Nm2n mb m mx vss nmos_lvt l=21n nfin=1 ; NAND2 series nmos
Nm3n mx rn vss vss nmos_lvt l=21n nfin=1 ; NAND2 series nmos (reset)
Nm4p mf1 mb vdd vdd pmos_lvt l=21n nfin=1 ; master keeper, clocked: on while clk is high, so no fight with the pass gate
Nm5p m clkb mf1 vdd pmos_lvt l=21n nfin=1 ; keeper clock pmos
Nm4n m clk mf2 vss nmos_lvt l=21n nfin=1 ; keeper clock nmos
Nm5n mf2 mb vss vss nmos_lvt l=21n nfin=1 ; keeper nmos
Ns1n mb clk qn vss nmos_lvt l=21n nfin=1 ; slave pass gate, open while clk is high
Ns1p mb clkb qn vdd pmos_lvt l=21n nfin=1 ; slave pass gate, pmos half
Ns2p q qn vdd vdd pmos_lvt l=21n nfin=1 ; output inverter, 1 fin: loads under 1 fF at these rates
Ns2n q qn vss vss nmos_lvt l=21n nfin=1 ; output inverter
Ns3p sf1 q vdd vdd pmos_lvt l=21n nfin=1 ; slave keeper, clocked: on while clk is low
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

* refmon_tffr: TSPC divide-by-2 (11 devices): o toggles on each rising clk (its D is its own output);
* an active-high reset r forces o low and holds it statically. Low, so that a following stage's clock
* (this o) rests low and no stage toggles when r falls. A toggle loop has no DC solution while clk is
* high, so every one sits in reset at the operating point (decks start with rst_n low).
.subckt refmon_tffr clk r o vdd vss
Nt1p x1 o vdd vdd pmos_lvt l=21n nfin=1 ; input p-latch; 1 fin: at 250 MHz or less speed is no issue
Nt2p x clk x1 vdd pmos_lvt l=21n nfin=1 ; clocked pmos of the input latch
Nt1n x o vss vss nmos_lvt l=21n nfin=1 ; input latch pull-down
Nt3p y clk vdd vdd pmos_lvt l=21n nfin=1 ; precharge while clk is low
Nt2n y x ym vss nmos_lvt l=21n nfin=1 ; evaluate
Nt3n ym clk vss vss nmos_lvt l=21n nfin=1 ; clocked foot
Nt4p op y vdd vdd pmos_lvt l=21n nfin=1 ; output pull-up
Nt6p o r op vdd pmos_lvt l=21n nfin=1 ; reset: cuts the pull-up while r is high
Nt4n o clk om vss nmos_lvt l=21n nfin=1 ; clocked output pull-down
Nt5n om y vss vss nmos_lvt l=21n nfin=1 ; output pull-down
Nt6n o r vss vss nmos_lvt l=21n nfin=1 ; reset: holds o low while r is high
Cw_x1 x1 vss {cw}
Cw_x x vss {cw}
Cw_y y vss {cw}
Cw_ym ym vss {cw}
Cw_om om vss {cw}
Cw_op op vss {cw}
.ends refmon_tffr

.subckt refmon ref fb rst_n clr hold_l gate_l refwin lor fbdead rstb_a hold gate vdd vss
* --- shared inverters
Nib1p refb ref vdd vdd pmos_lvt l=21n nfin=2 ; 2 fins: refb clocks 3 flops and the pulse line, about 1 fF (6.7 ps, sizing/inv_delay_tt.csv)
Nib1n refb ref vss vss nmos_lvt l=21n nfin=2 ; 2 fins, as the pmos
Nir1p rst rst_n vdd vdd pmos_lvt l=21n nfin=1 ; rst = not rst_n; 1 fin: a static level
Nir1n rst rst_n vss vss nmos_lvt l=21n nfin=1 ; 1 fin
* --- rstb_a: rst_n released on the second ref rising edge; asserted at once through the NOR
XFa1 vdd ref refb rst_n qa1 qa1n vdd vss refmon_dff
XFa2 qa1 ref refb rst_n qa2 qa2n vdd vss refmon_dff
Nra1p rg qa2n vdd vdd pmos_lvt l=21n nfin=4 ; rstb_a = NOR(qa2n, rst); 4 fins in series pair: rstb_a fans out to four blocks' resets
Nra2p rstb_a rst rg vdd pmos_lvt l=21n nfin=4 ; series pmos of the NOR
Nra1n rstb_a qa2n vss vss nmos_lvt l=21n nfin=2 ; NOR pull-down, 2 fins (parallel pair)
Nra2n rstb_a rst vss vss nmos_lvt l=21n nfin=2 ; NOR pull-down from rst_n: assertion needs no ref edge
* --- refwin: ref/64 by six ripple stages, the first on ref's falling edge (clock refb); a free-running
* divider (its phase is free), held by rst_n so that the operating point is defined
XW1 refb rst w1 vdd vss refmon_tffr
XW2 w1 rst w2 vdd vss refmon_tffr
XW3 w2 rst w3 vdd vss refmon_tffr
Niw3p w3b w3 vdd vdd pmos_lvt l=21n nfin=1 ; complement clock for the first static stage
Niw3n w3b w3 vss vss nmos_lvt l=21n nfin=1 ; 1 fin: 31 MHz
XW4 w4n w3 w3b rst_n w4 w4n vdd vss refmon_dff
XW5 w5n w4n w4 rst_n w5 w5n vdd vss refmon_dff
XW6 w6n w5n w5 rst_n refwin w6n vdd vss refmon_dff
* --- lor: each ref rising edge charges Ct through Nlsw for a pulse of three inverter delays;
* Rt drains it; the timer inverter trips at about vdd/2, i.e. Rt Ct ln 2 after the last edge.
Nlp1p la2 refb vdd vdd pmos_lvt l=21n nfin=1 ; pulse line, 1 fin: about 4 ps a stage (sizing/inv_delay_tt.csv)
Nlp1n la2 refb vss vss nmos_lvt l=21n nfin=1 ; pulse line
Nlp2p la3 la2 vdd vdd pmos_lvt l=21n nfin=1 ; pulse line: la3 = not ref, three stages late
Nlp2n la3 la2 vss vss nmos_lvt l=21n nfin=1 ; pulse line
Nlg1p lpn ref vdd vdd pmos_lvt l=21n nfin=1 ; lpn = NAND(ref, la3): low for about 12 ps after each ref rising edge
Nlg2p lpn la3 vdd vdd pmos_lvt l=21n nfin=1 ; NAND pmos
Nlg1n lpn ref lgx vss nmos_lvt l=21n nfin=2 ; NAND series nmos, 2 fins for a full-depth pulse
Nlg2n lgx la3 vss vss nmos_lvt l=21n nfin=2 ; NAND series nmos
Nlsw ct lpn vdd vdd pmos_lvt l=21n nfin=4 ; 4 fins, about 150 uA: refills the 10 fF timer (89 mV drained a period) well within the pulse
* reset precharge: rst_n low holds Ct full, so after release the timer gives the reference its full 3..8 periods
* (without it, lor latched at power-on before the reference's first edge and held vctrl at vmid)
Nlrs ct rst_n vdd vdd pmos_lvt l=21n nfin=1 ; 1 fin: fills 10 fF in under 1 ns; its off leakage is a few % of Rt's current
Ct ct vss {10f*kc} ; timer capacitor
Rt ct vss {2.94Meg*kr} ; Rt Ct = 29.4 ns: trips 29.4 ns x ln 2 = 20.4 ns (5.1 periods) after the last edge at tt; the kr kc spread 0.64..1.44 gives 3.3..7.3 periods
Nltp tmo ct vdd vdd pmos_lvt l=21n nfin=1 ; timer inverter, threshold near vdd/2; 1 fin limits the current while ct ramps through it
Nltn tmo ct vss vss nmos_lvt l=21n nfin=1 ; timer inverter
* lor latch: lorb = NOR(tmo, lor); lor = NOR(clr, rst, lorb). clr wins while high; if tmo is still
* high when clr falls, lor rises again.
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
* --- fbdead. fb's rising edge sets the fb-seen latch X (a NAND latch, set by a 3-stage pulse);
* Z = not X, sampled on each ref rising edge (TSPC, rst clears it to 0 = seen). Z = 0 clears X and
* holds the counter at 000; while Z = 1 (released just after a rising edge) the counter steps down
* on each ref falling edge, 000 -> 111 -> ... -> 001 after 7 steps: the falling edge after the 8th ref
* edge with no fb edge; count 001 sets the fbdead latch.
Nfp1p fbb fb vdd vdd pmos_lvt l=21n nfin=1 ; pulse line, 1 fin
Nfp1n fbb fb vss vss nmos_lvt l=21n nfin=1 ; pulse line
Nfp2p fb2 fbb vdd vdd pmos_lvt l=21n nfin=1 ; pulse line
Nfp2n fb2 fbb vss vss nmos_lvt l=21n nfin=1 ; pulse line
Nfp3p fb3 fb2 vdd vdd pmos_lvt l=21n nfin=1 ; pulse line: fb3 = not fb, three stages late
Nfp3n fb3 fb2 vss vss nmos_lvt l=21n nfin=1 ; pulse line
Nfg1p fpn fb vdd vdd pmos_lvt l=21n nfin=1 ; fpn = NAND(fb, fb3): low for about 12 ps after each fb rising edge
Nfg2p fpn fb3 vdd vdd pmos_lvt l=21n nfin=1 ; NAND pmos
Nfg1n fpn fb fgx vss nmos_lvt l=21n nfin=2 ; NAND series nmos, 2 fins for a full-depth pulse
Nfg2n fgx fb3 vss vss nmos_lvt l=21n nfin=2 ; NAND series nmos
* X = NAND(fpn, xb); xb = NAND(z, X)
Nfx1p fx fpn vdd vdd pmos_lvt l=21n nfin=2 ; set side, 2 fins: X must flip within the 12 ps pulse
Nfx2p fx fxb vdd vdd pmos_lvt l=21n nfin=1 ; latch pmos
Nfx1n fx fpn fxm vss nmos_lvt l=21n nfin=1 ; latch series nmos
Nfx2n fxm fxb vss vss nmos_lvt l=21n nfin=1 ; latch series nmos
Nfy1p fxb z vdd vdd pmos_lvt l=21n nfin=1 ; clear side: z low clears X
Nfy2p fxb fx vdd vdd pmos_lvt l=21n nfin=1 ; latch pmos
Nfy1n fxb z fym vss nmos_lvt l=21n nfin=1 ; latch series nmos
Nfy2n fym fx vss vss nmos_lvt l=21n nfin=2 ; latch series nmos, 2 fins: pulls fxb down fast once X rises
* Z: TSPC on ref's rising edge, D = X, output z = not X; rst forces z low
Nfz1p zx1 fx vdd vdd pmos_lvt l=21n nfin=1 ; input p-latch
Nfz2p zx ref zx1 vdd pmos_lvt l=21n nfin=1 ; clocked pmos
Nfz1n zx fx vss vss nmos_lvt l=21n nfin=1 ; input latch pull-down
Nfz3p zy ref vdd vdd pmos_lvt l=21n nfin=1 ; precharge
Nfz2n zy zx zym vss nmos_lvt l=21n nfin=1 ; evaluate
Nfz3n zym ref vss vss nmos_lvt l=21n nfin=1 ; clocked foot
Nfz4p zp zy vdd vdd pmos_lvt l=21n nfin=1 ; output pull-up
Nfz5p z rst zp vdd pmos_lvt l=21n nfin=1 ; reset: cuts the pull-up while rst is high
Nfz4n z ref zm vss nmos_lvt l=21n nfin=1 ; clocked output pull-down
Nfz5n zm zy vss vss nmos_lvt l=21n nfin=1 ; output pull-down
Nfz6n z rst vss vss nmos_lvt l=21n nfin=1 ; reset: holds z low while rst is high
* counter: three TSPC stages held at 000 while zb is high, the first on ref's falling edge
Nzbp zb z vdd vdd pmos_lvt l=21n nfin=1 ; zb = not z, the counter's reset; 1 fin
Nzbn zb z vss vss nmos_lvt l=21n nfin=1 ; 1 fin
XC1 refb zb c1 vdd vss refmon_tffr
XC2 c1 zb c2 vdd vss refmon_tffr
XC3 c2 zb c3 vdd vss refmon_tffr
Nc1bp c1b c1 vdd vdd pmos_lvt l=21n nfin=1 ; c1b = not c1, for the decode
Nc1bn c1b c1 vss vss nmos_lvt l=21n nfin=1 ; 1 fin
Nfd1p fd1 c1b vdd vdd pmos_lvt l=21n nfin=1 ; fset = NOR3(c1b, c2, c3): count 001
Nfd2p fd2 c2 fd1 vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nfd3p fset c3 fd2 vdd pmos_lvt l=21n nfin=1 ; NOR3 series pmos
Nfd1n fset c1b vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nfd2n fset c2 vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
Nfd3n fset c3 vss vss nmos_lvt l=21n nfin=1 ; NOR3 pull-down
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
Nh4p hold hn vdd vdd pmos_lvt l=21n nfin=2 ; output, 2 fins: hold drives the pump's switches (a few fF)
Nh4n hold hn vss vss nmos_lvt l=21n nfin=2 ; output
Ng0p glb gate_l vdd vdd pmos_lvt l=21n nfin=1 ; glb = not gate_l
Ng0n glb gate_l vss vss nmos_lvt l=21n nfin=1 ; 1 fin
Ng1p g1 glb vdd vdd pmos_lvt l=21n nfin=2 ; NOR3 series pmos, 2 fins: gate is an output (postdiv's synchroniser)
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
Cw_w3b w3b vss {cw}
Cw_w4 w4 vss {cw}
Cw_w4n w4n vss {cw}
Cw_w5 w5 vss {cw}
Cw_w5n w5n vss {cw}
Cw_w6n w6n vss {cw}
Cw_la2 la2 vss {cw}
Cw_la3 la3 vss {cw}
Cw_lpn lpn vss {cw}
Cw_lgx lgx vss {cw}
Cw_ct ct vss {cw}
Cw_tmo tmo vss {cw}
Cw_lk1 lk1 vss {cw}
Cw_lorb lorb vss {cw}
Cw_lk2 lk2 vss {cw}
Cw_lk3 lk3 vss {cw}
Cw_fbb fbb vss {cw}
Cw_fb2 fb2 vss {cw}
Cw_fb3 fb3 vss {cw}
Cw_fpn fpn vss {cw}
Cw_fgx fgx vss {cw}
Cw_fx fx vss {cw}
Cw_fxb fxb vss {cw}
Cw_fxm fxm vss {cw}
Cw_fym fym vss {cw}
Cw_zx1 zx1 vss {cw}
Cw_zx zx vss {cw}
Cw_zy zy vss {cw}
Cw_zym zym vss {cw}
Cw_zp zp vss {cw}
Cw_zm zm vss {cw}
Cw_z z vss {cw}
Cw_zb zb vss {cw}
Cw_c1 c1 vss {cw}
Cw_c1b c1b vss {cw}
Cw_c2 c2 vss {cw}
Cw_c3 c3 vss {cw}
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
