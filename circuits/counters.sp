* counters: static pulse-swallow counters

* capture d on ck rising; clear q while rstb is low and ck is high
.subckt counters_dff d ck ckb rstb q qb vdd vss
* pass d while ck is low
Nmtn d  ckb m   vss nmos_lvt l=21n nfin=1 ; 1 fin: pout is at most a quarter of the ring's clamped rate
Nmtp d  ck  m   vdd pmos_lvt l=21n nfin=1
Nmap mb m    vdd vdd pmos_lvt l=21n nfin=1 ; NAND with rstb in place of the latch inverter
Nmbp mb rstb vdd vdd pmos_lvt l=21n nfin=1
Nman mb m    mx  vss nmos_lvt l=21n nfin=1
Nmbn mx rstb vss vss nmos_lvt l=21n nfin=1
Nmfp mfp mb  vdd vdd pmos_lvt l=21n nfin=1 ; clocked feedback, on while ck is high
Nmcp m   ckb mfp vdd pmos_lvt l=21n nfin=1
Nmcn m   ck  mfn vss nmos_lvt l=21n nfin=1
Nmfn mfn mb  vss vss nmos_lvt l=21n nfin=1
* pass mb while ck is high
Nstn mb ck  qb  vss nmos_lvt l=21n nfin=1
Nstp mb ckb qb  vdd pmos_lvt l=21n nfin=1
Nsqp q  qb  vdd vdd pmos_lvt l=21n nfin=1 ; 1 fin drives at most four gates
Nsqn q  qb  vss vss nmos_lvt l=21n nfin=1
Nsfp sfp q   vdd vdd pmos_lvt l=21n nfin=1 ; clocked feedback, on while ck is low
Nscp qb  ck  sfp vdd pmos_lvt l=21n nfin=1
Nscn qb  ckb sfn vss nmos_lvt l=21n nfin=1
Nsfn sfn q   vss vss nmos_lvt l=21n nfin=1
Cw_m   m   vss {cw}
Cw_mb  mb  vss {cw}
Cw_mx  mx  vss {cw}
Cw_mfp mfp vss {cw}
Cw_mfn mfn vss {cw}
Cw_sfp sfp vss {cw}
Cw_sfn sfn vss {cw}
.ends counters_dff

* capture d on ck rising; set q while rst and ck are high
.subckt counters_dffs d ck ckb rst q qb vdd vss
* pass d while ck is low
Nmtn d  ckb m   vss nmos_lvt l=21n nfin=1
Nmtp d  ck  m   vdd pmos_lvt l=21n nfin=1
Nmap mx m   vdd vdd pmos_lvt l=21n nfin=1 ; NOR with rst in place of the latch inverter
Nmbp mb rst mx  vdd pmos_lvt l=21n nfin=1
Nman mb m   vss vss nmos_lvt l=21n nfin=1
Nmbn mb rst vss vss nmos_lvt l=21n nfin=1
Nmfp mfp mb  vdd vdd pmos_lvt l=21n nfin=1 ; clocked feedback, on while ck is high
Nmcp m   ckb mfp vdd pmos_lvt l=21n nfin=1
Nmcn m   ck  mfn vss nmos_lvt l=21n nfin=1
Nmfn mfn mb  vss vss nmos_lvt l=21n nfin=1
* pass mb while ck is high
Nstn mb ck  qb  vss nmos_lvt l=21n nfin=1
Nstp mb ckb qb  vdd pmos_lvt l=21n nfin=1
Nsqp q  qb  vdd vdd pmos_lvt l=21n nfin=1
Nsqn q  qb  vss vss nmos_lvt l=21n nfin=1
Nsfp sfp q   vdd vdd pmos_lvt l=21n nfin=1 ; clocked feedback, on while ck is low
Nscp qb  ck  sfp vdd pmos_lvt l=21n nfin=1
Nscn qb  ckb sfn vss nmos_lvt l=21n nfin=1
Nsfn sfn q   vss vss nmos_lvt l=21n nfin=1
Cw_m   m   vss {cw}
Cw_mb  mb  vss {cw}
Cw_mx  mx  vss {cw}
Cw_mfp mfp vss {cw}
Cw_mfn mfn vss {cw}
Cw_sfp sfp vss {cw}
Cw_sfn sfn vss {cw}
.ends counters_dffs

.subckt counters pout p0 p1 p2 s0 s1 s2 rstb mc fb vdd vss
* invert the clock and the reset
Nckp ckb pout vdd vdd pmos_lvt l=21n nfin=4 ; 4 fins: 28 one-fin gates, so ckb trails pout by a few ps
Nckn ckb pout vss vss nmos_lvt l=21n nfin=4
Nrsp rst rstb vdd vdd pmos_lvt l=21n nfin=1 ; drives three 1-fin NOR gates
Nrsn rst rstb vss vss nmos_lvt l=21n nfin=1

* detect the terminal state t = 000
NTp1 t1 c0 vdd vdd pmos_lvt l=21n nfin=1
NTp2 t2 c1 t1  vdd pmos_lvt l=21n nfin=1
NTp3 tt c2 t2  vdd pmos_lvt l=21n nfin=1
NTn1 tt c0 vss vss nmos_lvt l=21n nfin=1
NTn2 tt c1 vss vss nmos_lvt l=21n nfin=1
NTn3 tt c2 vss vss nmos_lvt l=21n nfin=1

* form the next c0: not (c0 or t and p0)
N0p1 a01 tt  vdd vdd pmos_lvt l=21n nfin=1
N0p2 a01 p0  vdd vdd pmos_lvt l=21n nfin=1
N0p3 d0  c0  a01 vdd pmos_lvt l=21n nfin=1
N0n1 d0  c0  vss vss nmos_lvt l=21n nfin=1
N0n2 d0  p0  a02 vss nmos_lvt l=21n nfin=1
N0n3 a02 tt  vss vss nmos_lvt l=21n nfin=1

* form the next c1: not (c0 and c2b or t and p2)
N1p1 a11 c0  vdd vdd pmos_lvt l=21n nfin=1
N1p2 a11 c2b vdd vdd pmos_lvt l=21n nfin=1
N1p3 d1  tt  a11 vdd pmos_lvt l=21n nfin=1
N1p4 d1  p2  a11 vdd pmos_lvt l=21n nfin=1
N1n1 d1  c0  a12 vss nmos_lvt l=21n nfin=1
N1n2 a12 c2b vss vss nmos_lvt l=21n nfin=1
N1n3 d1  p2  a13 vss nmos_lvt l=21n nfin=1
N1n4 a13 tt  vss vss nmos_lvt l=21n nfin=1

* form the next c2: not (c1 or t and p1)
N2p1 a21 tt  vdd vdd pmos_lvt l=21n nfin=1
N2p2 a21 p1  vdd vdd pmos_lvt l=21n nfin=1
N2p3 d2  c1  a21 vdd pmos_lvt l=21n nfin=1
N2n1 d2  c1  vss vss nmos_lvt l=21n nfin=1
N2n2 d2  p1  a22 vss nmos_lvt l=21n nfin=1
N2n3 a22 tt  vss vss nmos_lvt l=21n nfin=1

* count P: t loads c = (not p1, not p2, not p0), P - 1 steps before t
Xc0 d0 pout ckb rstb c0 c0b vdd vss counters_dff
Xc1 d1 pout ckb rstb c1 c1b vdd vss counters_dff
Xc2 d2 pout ckb rstb c2 c2b vdd vss counters_dff

* form the next fb: c1 and not c0, high in state 3 only
Nfp1 af1 c1b vdd vdd pmos_lvt l=21n nfin=1
Nfp2 dfb c0  af1 vdd pmos_lvt l=21n nfin=1
Nfn1 dfb c1b vss vss nmos_lvt l=21n nfin=1
Nfn2 dfb c0  vss vss nmos_lvt l=21n nfin=1
Xfb dfb pout ckb rstb fbq fbqb vdd vss counters_dff

* form the next r0, inverted: not (t and s0 or r0b and (r1 or r2))
* The swallow terms need no gating by t: with S <= P the count is 0 or 1 at t, and both step to 0.
Nr0p1 ar1 tt  vdd vdd pmos_lvt l=21n nfin=1
Nr0p2 ar1 s0  vdd vdd pmos_lvt l=21n nfin=1
Nr0p3 e0  r0b ar1 vdd pmos_lvt l=21n nfin=1
Nr0p4 ar2 r1  ar1 vdd pmos_lvt l=21n nfin=1
Nr0p5 e0  r2  ar2 vdd pmos_lvt l=21n nfin=1
Nr0n1 e0  s0  ar3 vss nmos_lvt l=21n nfin=1
Nr0n2 ar3 tt  vss vss nmos_lvt l=21n nfin=1
Nr0n3 e0  r0b ar4 vss nmos_lvt l=21n nfin=1
Nr0n4 ar4 r1  vss vss nmos_lvt l=21n nfin=1
Nr0n5 ar4 r2  vss vss nmos_lvt l=21n nfin=1

* form the next r1, inverted: not (t and s1 or r0 and r1 or r0b and r1b and r2)
Nr1p1 as1 tt  vdd vdd pmos_lvt l=21n nfin=1
Nr1p2 as1 s1  vdd vdd pmos_lvt l=21n nfin=1
Nr1p3 as2 r0  as1 vdd pmos_lvt l=21n nfin=1
Nr1p4 as2 r1  as1 vdd pmos_lvt l=21n nfin=1
Nr1p5 e1  r0b as2 vdd pmos_lvt l=21n nfin=1
Nr1p6 e1  r1b as2 vdd pmos_lvt l=21n nfin=1
Nr1p7 e1  r2  as2 vdd pmos_lvt l=21n nfin=1
Nr1n1 e1  s1  as3 vss nmos_lvt l=21n nfin=1
Nr1n2 as3 tt  vss vss nmos_lvt l=21n nfin=1
Nr1n3 e1  r0  as4 vss nmos_lvt l=21n nfin=1
Nr1n4 as4 r1  vss vss nmos_lvt l=21n nfin=1
Nr1n5 e1  r0b as5 vss nmos_lvt l=21n nfin=1
Nr1n6 as5 r1b as6 vss nmos_lvt l=21n nfin=1
Nr1n7 as6 r2  vss vss nmos_lvt l=21n nfin=1

* form the next r2, inverted: not (t and s2 or r2 and (r0 or r1))
Nr2p1 au1 tt  vdd vdd pmos_lvt l=21n nfin=1
Nr2p2 au1 s2  vdd vdd pmos_lvt l=21n nfin=1
Nr2p3 e2  r2  au1 vdd pmos_lvt l=21n nfin=1
Nr2p4 au2 r0  au1 vdd pmos_lvt l=21n nfin=1
Nr2p5 e2  r1  au2 vdd pmos_lvt l=21n nfin=1
Nr2n1 e2  s2  au3 vss nmos_lvt l=21n nfin=1
Nr2n2 au3 tt  vss vss nmos_lvt l=21n nfin=1
Nr2n3 e2  r2  au4 vss nmos_lvt l=21n nfin=1
Nr2n4 au4 r0  vss vss nmos_lvt l=21n nfin=1
Nr2n5 au4 r1  vss vss nmos_lvt l=21n nfin=1

* count S down to 0 and stay there; the flops hold the inverted bits, set to r = 0 in reset
Xr0 e0 pout ckb rst r0b r0 vdd vss counters_dffs
Xr1 e1 pout ckb rst r1b r1 vdd vss counters_dffs
Xr2 e2 pout ckb rst r2b r2 vdd vss counters_dffs

* raise mc while r is not 0
Nmp1 mc r0b vdd vdd pmos_lvt l=21n nfin=1
Nmp2 mc r1b vdd vdd pmos_lvt l=21n nfin=1
Nmp3 mc r2b vdd vdd pmos_lvt l=21n nfin=1
Nmn1 mc r0b am1 vss nmos_lvt l=21n nfin=2 ; 2 fins: three in series, and mc drives the prescaler's 2-fin F3 gate
Nmn2 am1 r1b am2 vss nmos_lvt l=21n nfin=2
Nmn3 am2 r2b vss vss nmos_lvt l=21n nfin=2

* gate fb with rstb, so reset takes fb low at once
Ngp1 fbn fbq  vdd vdd pmos_lvt l=21n nfin=1
Ngp2 fbn rstb vdd vdd pmos_lvt l=21n nfin=1
Ngn1 fbn fbq  ag1 vss nmos_lvt l=21n nfin=2 ; 2 fins: the series pair pulls fbn as fast as one fin alone
Ngn2 ag1 rstb vss vss nmos_lvt l=21n nfin=2
Nbp  fb  fbn  vdd vdd pmos_lvt l=21n nfin=4 ; 4 fins: fb drives the PFD, lock window, monitor and logic, about 3 fF
Nbn  fb  fbn  vss vss nmos_lvt l=21n nfin=4

Cw_ckb  ckb  vss {cw}
Cw_rst  rst  vss {cw}
Cw_t1   t1   vss {cw}
Cw_t2   t2   vss {cw}
Cw_tt   tt   vss {cw}
Cw_a01  a01  vss {cw}
Cw_a02  a02  vss {cw}
Cw_d0   d0   vss {cw}
Cw_a11  a11  vss {cw}
Cw_a12  a12  vss {cw}
Cw_a13  a13  vss {cw}
Cw_d1   d1   vss {cw}
Cw_a21  a21  vss {cw}
Cw_a22  a22  vss {cw}
Cw_d2   d2   vss {cw}
Cw_c0   c0   vss {cw}
Cw_c0b  c0b  vss {cw}
Cw_c1   c1   vss {cw}
Cw_c1b  c1b  vss {cw}
Cw_c2   c2   vss {cw}
Cw_c2b  c2b  vss {cw}
Cw_af1  af1  vss {cw}
Cw_dfb  dfb  vss {cw}
Cw_fbq  fbq  vss {cw}
Cw_fbqb fbqb vss {cw}
Cw_ar1  ar1  vss {cw}
Cw_ar2  ar2  vss {cw}
Cw_ar3  ar3  vss {cw}
Cw_ar4  ar4  vss {cw}
Cw_e0   e0   vss {cw}
Cw_as1  as1  vss {cw}
Cw_as2  as2  vss {cw}
Cw_as3  as3  vss {cw}
Cw_as4  as4  vss {cw}
Cw_as5  as5  vss {cw}
Cw_as6  as6  vss {cw}
Cw_e1   e1   vss {cw}
Cw_au1  au1  vss {cw}
Cw_au2  au2  vss {cw}
Cw_au3  au3  vss {cw}
Cw_au4  au4  vss {cw}
Cw_e2   e2   vss {cw}
Cw_r0   r0   vss {cw}
Cw_r0b  r0b  vss {cw}
Cw_r1   r1   vss {cw}
Cw_r1b  r1b  vss {cw}
Cw_r2   r2   vss {cw}
Cw_r2b  r2b  vss {cw}
Cw_am1  am1  vss {cw}
Cw_am2  am2  vss {cw}
Cw_fbn  fbn  vss {cw}
Cw_ag1  ag1  vss {cw}
.ends counters
