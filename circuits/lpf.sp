* lpf: second-order passive loop filter
.subckt lpf vctrl vss
R1 vctrl nz {8.2k*kr}   ; sets fc = Icp R1 Kvco / (2 pi N) with the icp table
C1 nz vss {10p*kc}      ; zero at 1.9 MHz, about fc/6
C2 vctrl vss {0.29p*kc} ; C1/C2 = 35: about 71 degrees of phase peak near 11 MHz
Cw_nz nz vss {cw}
.ends lpf
