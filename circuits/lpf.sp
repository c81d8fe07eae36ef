* lpf: second-order passive loop filter
.subckt lpf vctrl vss
R1 vctrl nz {8.2k*kr}   ; sets fc = Icp R1 Kvco / (2 pi N) with the icp table
C1 nz vss {7p*kc}       ; zero at 2.8 MHz, about fc/4: a short R1 C1 tail after a ratio step (relock_step)
C2 vctrl vss {0.2p*kc}  ; C1/C2 = 35: about 71 degrees of phase peak near 17 MHz, just above the 10..16 MHz the table sets
Cw_nz nz vss {cw}
.ends lpf
