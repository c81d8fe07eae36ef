* counters: pulse-swallow program (P) and swallow (S) counters on pout; N = 4P + S clk cycles per fb.
* Ports: pout p0 p1 p2 s0 s1 s2 rstb mc fb vdd vss.
*   pout      prescaler output; every flop here is a positive-edge TSPC flop clocked by pout
*   p[2:0]    P = 3..6; s[1:0] S = 0..3 with S <= P (s2 is not used: S <= 3 by the plan)
*   rstb      active-low reset: fb low at once; the flops go to the terminal state while pout is high
*             (the prescaler holds pout high in reset), so the first pout edge after release loads P, S.
*             Each flop's reset holds its first-stage node low as well, so releasing rstb while pout is
*             high cannot act as a clock edge.
*   mc        1 for S of the P pout cycles of each fb period (the prescaler then divides by 5)
*   fb        one pulse every N clk cycles, high for one pout cycle; its rising edge is the loop's edge
* Figures: benches/div_check.sp (make div): fb period for N = 12..24 at 0.4 and 6.6 GHz, mc timing.
*
* P counter: three flops c2 c1 c0 run a fixed chain that ends in the terminal state t = 000; the
* load enters the chain P - 1 steps before t. The chain and the load were found by an exhaustive
* search (3-bit next-state functions of one or two literals, every load bit order and polarity) as
* the cheapest in which every next-state function is one inverting gate of flop outputs:
*   away from t:  c0+ = not c0,  c1+ = not c0 or c2,  c2+ = not c1
*   at t (T = 1): c0+ = not p0,  c1+ = not p2,  c2+ = not p1      (so P = 3..6 starts at 2, 5, 4, 1)
*   chains: 1 -> 4 -> 7 -> 2 -> 3 -> 0 (P = 6); 5 -> 6 -> 3 -> 0 (P = 4); P = 5 from 4, P = 3 from 2.
* Each flop's first stage is that gate with the load folded in, e.g. c0+ = NOR(c0, T and p0).
* fb flop: fb+ = c1 and not c0 (states 2 and 6 lead to 3), so fb is high for one pout cycle, in
* state 3, and low in t. p and s are loaded on the edge that leaves t, two pout cycles after fb rises
* (8 of 24 clk at N = 24, 10 of 15 at N = 15): always at least a third of an fb period from the
* logic's launch on fb's rising edge, so a change of p or s never tears a load.
* S counter: r1 r0 count down from S and stop at 0 (loaded at t); mc = r1 or r0. The prescaler reads
* mc on the clk edge where pout rises, one whole pout cycle after the counters change it.
.subckt counters pout p0 p1 p2 s0 s1 s2 rstb mc fb vdd vss
* ---- reset, active high, for the flops' reset devices
Npr0  rst rstb vdd vdd pmos_lvt l=21n nfin=1  ; rst = not rstb: drives six 1-fin gates, static
Nnr0  rst rstb vss vss nmos_lvt l=21n nfin=1  ; rst pull-down
* ---- terminal state T = (c = 000)
NpT1  t1  c0  vdd vdd pmos_lvt l=21n nfin=1   ; 1 fin everywhere below: pout is at most 2.25 GHz at a 9 GHz input,
NpT2  t2  c1  t1  vdd pmos_lvt l=21n nfin=1   ; so each gate has over 100 ps (sizing/inv_delay_tt.csv: 1 fin, 1 fF: 11 ps)
NpT3  tt  c2  t2  vdd pmos_lvt l=21n nfin=1   ; NOR3 series pull-up
NnT1  tt  c0  vss vss nmos_lvt l=21n nfin=1   ; NOR3 pull-down
NnT2  tt  c1  vss vss nmos_lvt l=21n nfin=1   ; NOR3 pull-down
NnT3  tt  c2  vss vss nmos_lvt l=21n nfin=1   ; NOR3 pull-down
* ---- C0: c0+ = NOR(c0, T and p0); reset to 0
Np02  a01 tt  vdd vdd pmos_lvt l=21n nfin=1   ; (T or p0) pull-up pair, parallel
Np03  a01 p0  vdd vdd pmos_lvt l=21n nfin=1   ; (T or p0) pull-up pair, parallel
Np04  a02 c0  a01 vdd pmos_lvt l=21n nfin=1   ; in series with c0
Np01  x0  pout a02 vdd pmos_lvt l=21n nfin=1  ; clocked device next to x0: no charge sharing into x0 while pout is high
Nn01  x0  p0  a03 vss nmos_lvt l=21n nfin=1   ; T and p0: T at the vss end, so T rising after the edge dumps no charge into x0
Nn02  a03 tt  vss vss nmos_lvt l=21n nfin=1   ; T and p0
Nn03  x0  c0  vss vss nmos_lvt l=21n nfin=1   ; or c0
Np05  y0  pout vdd vdd pmos_lvt l=21n nfin=1  ; precharge
Np06  y0  rstb vdd vdd pmos_lvt l=21n nfin=1  ; reset: y0 high even with pout high, so c0 = 0
Nn09  x0  rst vss vss nmos_lvt l=21n nfin=1   ; reset: x0 low, so the release (pout high) cannot evaluate a stale x0
Nn04  y0  x0  a04 vss nmos_lvt l=21n nfin=1   ; evaluate
Nn05  a04 pout vss vss nmos_lvt l=21n nfin=1  ; evaluate on pout high
Np07  c0  y0  vdd vdd pmos_lvt l=21n nfin=1   ; output stage
Nn07  c0  pout a06 vss nmos_lvt l=21n nfin=1  ; output stage pull-down, clocked
Nn08  a06 y0  vss vss nmos_lvt l=21n nfin=1   ; output stage pull-down
* ---- C1: c1+ = NOT(c0 and c2b or T and p2); reset to 0
Np12  a11 c0  vdd vdd pmos_lvt l=21n nfin=1   ; (c0 or c2b) pull-up pair
Np13  a11 c2b vdd vdd pmos_lvt l=21n nfin=1   ; (c0 or c2b) pull-up pair
Np14  a12 tt  a11 vdd pmos_lvt l=21n nfin=1   ; in series with (T or p2)
Np15  a12 p2  a11 vdd pmos_lvt l=21n nfin=1   ; (T or p2) pull-up pair
Np11  x1  pout a12 vdd pmos_lvt l=21n nfin=1  ; clocked device next to x1
Nn11  x1  c0  a13 vss nmos_lvt l=21n nfin=1   ; c0 and c2b
Nn12  a13 c2b vss vss nmos_lvt l=21n nfin=1   ; c0 and c2b
Nn13  x1  p2  a14 vss nmos_lvt l=21n nfin=1   ; T and p2 (T at the vss end)
Nn14  a14 tt  vss vss nmos_lvt l=21n nfin=1   ; T and p2
Np16  y1  pout vdd vdd pmos_lvt l=21n nfin=1  ; precharge
Np17  y1  rstb vdd vdd pmos_lvt l=21n nfin=1  ; reset: c1 = 0
Nn1a  x1  rst vss vss nmos_lvt l=21n nfin=1   ; reset: x1 low
Nn15  y1  x1  a15 vss nmos_lvt l=21n nfin=1   ; evaluate
Nn16  a15 pout vss vss nmos_lvt l=21n nfin=1  ; evaluate on pout high
Np18  c1  y1  vdd vdd pmos_lvt l=21n nfin=1   ; output stage
Nn18  c1  pout a17 vss nmos_lvt l=21n nfin=1  ; output stage pull-down, clocked
Nn19  a17 y1  vss vss nmos_lvt l=21n nfin=1   ; output stage pull-down
* ---- C2: c2+ = NOR(c1, T and p1); reset to 0
Np22  a21 tt  vdd vdd pmos_lvt l=21n nfin=1   ; (T or p1) pull-up pair
Np23  a21 p1  vdd vdd pmos_lvt l=21n nfin=1   ; (T or p1) pull-up pair
Np24  a22 c1  a21 vdd pmos_lvt l=21n nfin=1   ; in series with c1
Np21  x2  pout a22 vdd pmos_lvt l=21n nfin=1  ; clocked device next to x2
Nn21  x2  p1  a23 vss nmos_lvt l=21n nfin=1   ; T and p1 (T at the vss end)
Nn22  a23 tt  vss vss nmos_lvt l=21n nfin=1   ; T and p1
Nn23  x2  c1  vss vss nmos_lvt l=21n nfin=1   ; or c1
Np25  y2  pout vdd vdd pmos_lvt l=21n nfin=1  ; precharge
Np26  y2  rstb vdd vdd pmos_lvt l=21n nfin=1  ; reset: c2 = 0
Nn29  x2  rst vss vss nmos_lvt l=21n nfin=1   ; reset: x2 low
Nn24  y2  x2  a24 vss nmos_lvt l=21n nfin=1   ; evaluate
Nn25  a24 pout vss vss nmos_lvt l=21n nfin=1  ; evaluate on pout high
Np27  c2  y2  vdd vdd pmos_lvt l=21n nfin=1   ; output stage
Nn27  c2  pout a26 vss nmos_lvt l=21n nfin=1  ; output stage pull-down, clocked
Nn28  a26 y2  vss vss nmos_lvt l=21n nfin=1   ; output stage pull-down
* ---- complements used by C1 and the fb flop
Npi1  c2b c2  vdd vdd pmos_lvt l=21n nfin=1   ; c2b for C1
Nni1  c2b c2  vss vss nmos_lvt l=21n nfin=1   ; c2b pull-down
Npi2  c1b c1  vdd vdd pmos_lvt l=21n nfin=1   ; c1b for the fb flop
Nni2  c1b c1  vss vss nmos_lvt l=21n nfin=1   ; c1b pull-down
* ---- fb flop: fbq+ = NOR(c1b, c0); reset to 0
Npf2  af1 c1b vdd vdd pmos_lvt l=21n nfin=1   ; NOR series pull-up
Npf3  af2 c0  af1 vdd pmos_lvt l=21n nfin=1   ; NOR series pull-up
Npf1  xf  pout af2 vdd pmos_lvt l=21n nfin=1  ; clocked device next to xf
Nnf1  xf  c1b vss vss nmos_lvt l=21n nfin=1   ; NOR pull-down
Nnf2  xf  c0  vss vss nmos_lvt l=21n nfin=1   ; NOR pull-down
Npf4  yf  pout vdd vdd pmos_lvt l=21n nfin=1  ; precharge
Npf5  yf  rstb vdd vdd pmos_lvt l=21n nfin=1  ; reset: fbq = 0
Nnf8  xf  rst vss vss nmos_lvt l=21n nfin=1   ; reset: xf low
Nnf3  yf  xf  af3 vss nmos_lvt l=21n nfin=1   ; evaluate
Nnf4  af3 pout vss vss nmos_lvt l=21n nfin=1  ; evaluate on pout high
Npf6  fbq yf  vdd vdd pmos_lvt l=21n nfin=1   ; output stage
Nnf6  fbq pout af5 vss nmos_lvt l=21n nfin=1  ; output stage pull-down, clocked
Nnf7  af5 yf  vss vss nmos_lvt l=21n nfin=1   ; output stage pull-down
* ---- fb output: fb = fbq and rstb (low at once in reset), static, full swing
Npg1  fbn fbq  vdd vdd pmos_lvt l=21n nfin=1  ; NAND2 pull-up
Npg2  fbn rstb vdd vdd pmos_lvt l=21n nfin=1  ; NAND2 pull-up
Nng1  fbn fbq  ag1 vss nmos_lvt l=21n nfin=2  ; 2 fins: series pair pulls fbn as fast as one fin alone
Nng2  ag1 rstb vss vss nmos_lvt l=21n nfin=2  ; NAND2 series pull-down
Npg3  fb  fbn  vdd vdd pmos_lvt l=21n nfin=4  ; 4 fins: 13.8 ps into 5 fF (3 fF of gates plus wire; sizing/inv_delay_tt.csv)
Nng3  fb  fbn  vss vss nmos_lvt l=21n nfin=4  ; fb buffer pull-down
* ---- S1: r1b+ = NOT(T and s1 or r1 and r0); reset to r1 = 0 (r1b = 1)
Nps2  as1 tt  vdd vdd pmos_lvt l=21n nfin=1   ; (T or s1) pull-up pair
Nps3  as1 s1  vdd vdd pmos_lvt l=21n nfin=1   ; (T or s1) pull-up pair
Nps4  as2 r1  as1 vdd pmos_lvt l=21n nfin=1   ; (r1 or r0) pull-up pair
Nps5  as2 r0  as1 vdd pmos_lvt l=21n nfin=1   ; (r1 or r0) pull-up pair
Nps1  xs1 pout as2 vdd pmos_lvt l=21n nfin=1  ; clocked device next to xs1
Nns1  xs1 s1  as3 vss nmos_lvt l=21n nfin=1   ; T and s1 (T at the vss end)
Nns2  as3 tt  vss vss nmos_lvt l=21n nfin=1   ; T and s1
Nns3  xs1 r1  as4 vss nmos_lvt l=21n nfin=1   ; r1 and r0
Nns4  as4 r0  vss vss nmos_lvt l=21n nfin=1   ; r1 and r0
Nps6  ys1 pout vdd vdd pmos_lvt l=21n nfin=1  ; precharge
Nns0  ys1 rst vss vss nmos_lvt l=21n nfin=1   ; reset: ys1 low, so r1b = 1 (pout is high in reset: no precharge to fight)
Nns5  ys1 xs1 as5 vss nmos_lvt l=21n nfin=1   ; evaluate
Nns6  as5 pout vss vss nmos_lvt l=21n nfin=1  ; evaluate on pout high
Nps7  r1b ys1 vdd vdd pmos_lvt l=21n nfin=1   ; output stage
Nns7  r1b pout as6 vss nmos_lvt l=21n nfin=1  ; output stage pull-down, clocked
Nns8  as6 ys1 vss vss nmos_lvt l=21n nfin=1   ; output stage pull-down
* ---- S0: r0b+ = NOT(T and s0 or r1 and r0b); reset to r0 = 0 (r0b = 1)
Npr2  ar1 tt  vdd vdd pmos_lvt l=21n nfin=1   ; (T or s0) pull-up pair
Npr3  ar1 s0  vdd vdd pmos_lvt l=21n nfin=1   ; (T or s0) pull-up pair
Npr4  ar2 r1  ar1 vdd pmos_lvt l=21n nfin=1   ; (r1 or r0b) pull-up pair
Npr5  ar2 r0b ar1 vdd pmos_lvt l=21n nfin=1   ; (r1 or r0b) pull-up pair
Npr1  xs0 pout ar2 vdd pmos_lvt l=21n nfin=1  ; clocked device next to xs0
Nnr1  xs0 s0  ar3 vss nmos_lvt l=21n nfin=1   ; T and s0 (T at the vss end)
Nnr2  ar3 tt  vss vss nmos_lvt l=21n nfin=1   ; T and s0
Nnr3  xs0 r1  ar4 vss nmos_lvt l=21n nfin=1   ; r1 and r0b
Nnr4  ar4 r0b vss vss nmos_lvt l=21n nfin=1   ; r1 and r0b
Npr6  ys0 pout vdd vdd pmos_lvt l=21n nfin=1  ; precharge
Nnr9  ys0 rst vss vss nmos_lvt l=21n nfin=1   ; reset: ys0 low, so r0b = 1 and mc = 0 until the first load
Nnr5  ys0 xs0 ar5 vss nmos_lvt l=21n nfin=1   ; evaluate
Nnr6  ar5 pout vss vss nmos_lvt l=21n nfin=1  ; evaluate on pout high
Npr7  r0b ys0 vdd vdd pmos_lvt l=21n nfin=1   ; output stage
Nnr7  r0b pout ar6 vss nmos_lvt l=21n nfin=1  ; output stage pull-down, clocked
Nnr8  ar6 ys0 vss vss nmos_lvt l=21n nfin=1   ; output stage pull-down
* ---- S complements and mc
Npi3  r1  r1b vdd vdd pmos_lvt l=21n nfin=1   ; r1 for S1 and S0
Nni3  r1  r1b vss vss nmos_lvt l=21n nfin=1   ; r1 pull-down
Npi4  r0  r0b vdd vdd pmos_lvt l=21n nfin=1   ; r0 for S1
Nni4  r0  r0b vss vss nmos_lvt l=21n nfin=1   ; r0 pull-down
Npm1  mc  r1b vdd vdd pmos_lvt l=21n nfin=1   ; mc = NAND(r1b, r0b) = r1 or r0; one gate load, a pout cycle to settle
Npm2  mc  r0b vdd vdd pmos_lvt l=21n nfin=1   ; NAND2 pull-up
Nnm1  mc  r1b am1 vss nmos_lvt l=21n nfin=1   ; NAND2 series pull-down
Nnm2  am1 r0b vss vss nmos_lvt l=21n nfin=1   ; NAND2 series pull-down
* ---- wire load: one per local net
Cw_rst rst vss {cw}
Cw_t1  t1  vss {cw}
Cw_t2  t2  vss {cw}
Cw_tt  tt  vss {cw}
Cw_a01 a01 vss {cw}
Cw_a02 a02 vss {cw}
Cw_x0  x0  vss {cw}
Cw_a03 a03 vss {cw}
Cw_y0  y0  vss {cw}
Cw_a04 a04 vss {cw}
Cw_c0  c0  vss {cw}
Cw_a06 a06 vss {cw}
Cw_a11 a11 vss {cw}
Cw_a12 a12 vss {cw}
Cw_x1  x1  vss {cw}
Cw_a13 a13 vss {cw}
Cw_a14 a14 vss {cw}
Cw_y1  y1  vss {cw}
Cw_a15 a15 vss {cw}
Cw_c1  c1  vss {cw}
Cw_a17 a17 vss {cw}
Cw_a21 a21 vss {cw}
Cw_a22 a22 vss {cw}
Cw_x2  x2  vss {cw}
Cw_a23 a23 vss {cw}
Cw_y2  y2  vss {cw}
Cw_a24 a24 vss {cw}
Cw_c2  c2  vss {cw}
Cw_a26 a26 vss {cw}
Cw_c2b c2b vss {cw}
Cw_c1b c1b vss {cw}
Cw_af1 af1 vss {cw}
Cw_af2 af2 vss {cw}
Cw_xf  xf  vss {cw}
Cw_yf  yf  vss {cw}
Cw_af3 af3 vss {cw}
Cw_fbq fbq vss {cw}
Cw_af5 af5 vss {cw}
Cw_fbn fbn vss {cw}
Cw_ag1 ag1 vss {cw}
Cw_as1 as1 vss {cw}
Cw_as2 as2 vss {cw}
Cw_xs1 xs1 vss {cw}
Cw_as3 as3 vss {cw}
Cw_as4 as4 vss {cw}
Cw_ys1 ys1 vss {cw}
Cw_as5 as5 vss {cw}
Cw_r1b r1b vss {cw}
Cw_as6 as6 vss {cw}
Cw_ar1 ar1 vss {cw}
Cw_ar2 ar2 vss {cw}
Cw_xs0 xs0 vss {cw}
Cw_ar3 ar3 vss {cw}
Cw_ar4 ar4 vss {cw}
Cw_ys0 ys0 vss {cw}
Cw_ar5 ar5 vss {cw}
Cw_r0b r0b vss {cw}
Cw_ar6 ar6 vss {cw}
Cw_r1  r1  vss {cw}
Cw_r0  r0  vss {cw}
Cw_am1 am1 vss {cw}
.ends counters
