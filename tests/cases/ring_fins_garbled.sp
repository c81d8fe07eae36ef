* ring_fins_garbled: a device with no fin count
.subckt ring bp bn out vdd vss
Np1 out bp vdd vdd pmos_lvt l=21n
.ends ring
