* ring_fins: a two-level ring whose bias-line fins are known
.subckt ring bp bn out vdd vss
X1 out a bp bn vdd vss stage
X2 a b bp bn vdd vss stage
X3 b out
+ bp bn vdd vss stage
Nbuf out bn vss vss nmos_lvt l=21n nfin=5
.ends ring

.subckt stage in out vbp vbn vdd vss
Np1 sp vbp vdd vdd pmos_lvt l=21n nfin=10 ; counted on bp
Np2 out in sp vdd pmos_lvt l=21n nfin=7
Nn1 out in sn vss nmos_lvt l=21n nfin=7
Nn2 sn vbn vss vss nmos_lvt l=21n nfin=4 m=2
Xl vbn vss load
.ends stage

.subckt load g vss
Nl1 vss g vss vss nmos_lvt l=21n nfin=3
.ends load
