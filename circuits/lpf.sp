* lpf: second-order passive loop filter: R1 in series with C1 from vctrl to vss, C2 across.
* Ports: vctrl vss. Ideal parts, each spread by {kr} or {kc} over the corners (specification: 20 %).
* Values from the loop design (plan section 6, R5, R6), with Icp = 40 uA (icp = 100), N = 24 and the ring's
* Kvco measured by the loop bench at tt: crossover fc = Icp R1 Kvco / (2 pi N) about 11 MHz, zero at fc/6,
* C1/C2 = 35 for about 70 degrees of continuous phase peak. Figures: benches loop (make lock) and model.
.subckt lpf vctrl vss
R1 vctrl nz {8.2k*kr}   ; sets fc: 2 pi 11 MHz x 24 / (40 uA x Kvco), with Kvco about 5 GHz/V at 6 GHz
C1 nz vss {10p*kc}      ; zero 1/(2 pi R1 C1) = 1.9 MHz, about fc/6
C2 vctrl vss {0.29p*kc} ; C1/C2 = 35: pole at 36 x the zero, phase peak about 71 degrees near fc
Cw_nz nz vss {cw}
.ends lpf
