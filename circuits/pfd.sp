* pfd: tri-state phase detector with delayed reset
.subckt pfd ref fb up upb dn dnb vdd vss
* arm and set the ref side
Npxr1 pxr rst vdd vdd pmos_lvt l=21n nfin=1    ; x recharges within the low half of ref (2 ns): 1 fin is ample
Npxr2 xr ref pxr vdd pmos_lvt l=21n nfin=1     ; arms while ref is low
Npxr3 xr xbr pxr vdd pmos_lvt l=21n nfin=1     ; holds x high while ref is high (xb low)
Nnxr1 xr rst vss vss nmos_lvt l=21n nfin=2     ; rst clears x: 2 fins, this edge starts the end of the pulse
Nnxr2 xr ref nxr vss nmos_lvt l=21n nfin=1     ; holds x low after a reset while ref stays high
Nnxr3 nxr xbr vss vss nmos_lvt l=21n nfin=1
Npxbr xbr xr vdd vdd pmos_lvt l=21n nfin=1     ; xb = !x, a 0.3 fF load: 1 fin, about 4 ps (sizing/inv_delay_tt.csv)
Nnxbr xbr xr vss vss nmos_lvt l=21n nfin=1
Npyr1 yr xr vdd vdd pmos_lvt l=21n nfin=2      ; x low forces y high (up low): 2 fins, the end of the pulse
Npyr2 pyr ref vdd vdd pmos_lvt l=21n nfin=1    ; holds y high while armed and ref low
Npyr3 yr up pyr vdd pmos_lvt l=21n nfin=1
Nnyr1 yr xr nyr vss nmos_lvt l=21n nfin=4      ; the timing edge ref -> y: 4 fins in a stack of two drive
Nnyr2 nyr ref vss vss nmos_lvt l=21n nfin=4    ;   about 2 fF (upb through the gate, the up inverter) like a 2-fin inverter
Nnyr3 nyr up vss vss nmos_lvt l=21n nfin=1     ; holds y low (up high) after ref falls
Npup up yr vdd vdd pmos_lvt l=21n nfin=3       ; up = !y into the pump's 1 fF and 0.5 fF of feedback gates:
Nnup up yr vss vss nmos_lvt l=21n nfin=3       ;   3 fins, about 6 ps (sizing/inv_delay_tt.csv, 2 and 4 fins)
Ntnr upb vdd yr vss nmos_lvt l=21n nfin=1      ; always-on transmission gate, upb = y: 1 fin each matches the
Ntpr upb vss yr vdd pmos_lvt l=21n nfin=1      ;   up inverter's delay within 1 ps (pfd_check; 2 fins: 8 ps early)
* arm and set the fb side
Npxf1 pxf rst vdd vdd pmos_lvt l=21n nfin=1    ; as Npxr1
Npxf2 xf fb pxf vdd pmos_lvt l=21n nfin=1
Npxf3 xf xbf pxf vdd pmos_lvt l=21n nfin=1
Nnxf1 xf rst vss vss nmos_lvt l=21n nfin=2
Nnxf2 xf fb nxf vss nmos_lvt l=21n nfin=1
Nnxf3 nxf xbf vss vss nmos_lvt l=21n nfin=1
Npxbf xbf xf vdd vdd pmos_lvt l=21n nfin=1
Nnxbf xbf xf vss vss nmos_lvt l=21n nfin=1
Npyf1 yf xf vdd vdd pmos_lvt l=21n nfin=2
Npyf2 pyf fb vdd vdd pmos_lvt l=21n nfin=1
Npyf3 yf dn pyf vdd pmos_lvt l=21n nfin=1
Nnyf1 yf xf nyf vss nmos_lvt l=21n nfin=4
Nnyf2 nyf fb vss vss nmos_lvt l=21n nfin=4
Nnyf3 nyf dn vss vss nmos_lvt l=21n nfin=1
Npdn dn yf vdd vdd pmos_lvt l=21n nfin=3
Nndn dn yf vss vss nmos_lvt l=21n nfin=3
Ntnf dnb vdd yf vss nmos_lvt l=21n nfin=1
Ntpf dnb vss yf vdd pmos_lvt l=21n nfin=1
* delay the reset
Npr1 nr up vdd vdd pmos_lvt l=21n nfin=1       ; NAND2 up, dn: 1 fin, the first delay stage
Npr2 nr dn vdd vdd pmos_lvt l=21n nfin=1
Nnr1 nr up nnr vss nmos_lvt l=21n nfin=1
Nnr2 nnr dn vss vss nmos_lvt l=21n nfin=1
Npd1a pd1 nr vdd vdd pmos_lvt l=21n nfin=1     ; delay stage 1: a stacked pair each side (2 x Lmin), slower
Npd1b d1 nr pd1 vdd pmos_lvt l=21n nfin=1      ;   per device than a chain of inverters; the NAND and three
Nnd1a d1 nr nd1 vss nmos_lvt l=21n nfin=1      ;   stages give a 78 ps pulse at tt, 59..107 ps over corners
Nnd1b nd1 nr vss vss nmos_lvt l=21n nfin=1
Npd2a pd2 d1 vdd vdd pmos_lvt l=21n nfin=1     ; delay stage 2
Npd2b d2 d1 pd2 vdd pmos_lvt l=21n nfin=1
Nnd2a d2 d1 nd2 vss nmos_lvt l=21n nfin=1
Nnd2b nd2 d1 vss vss nmos_lvt l=21n nfin=1
Npd3a pd3 d2 vdd vdd pmos_lvt l=21n nfin=1     ; delay stage 3, drives rst (four gates, 0.6 fF)
Npd3b rst d2 pd3 vdd pmos_lvt l=21n nfin=1
Nnd3a rst d2 nd3 vss nmos_lvt l=21n nfin=1
Nnd3b nd3 d2 vss vss nmos_lvt l=21n nfin=1
* add wire loads
Cw_pxr pxr vss {cw}
Cw_xr xr vss {cw}
Cw_nxr nxr vss {cw}
Cw_xbr xbr vss {cw}
Cw_yr yr vss {cw}
Cw_pyr pyr vss {cw}
Cw_nyr nyr vss {cw}
Cw_pxf pxf vss {cw}
Cw_xf xf vss {cw}
Cw_nxf nxf vss {cw}
Cw_xbf xbf vss {cw}
Cw_yf yf vss {cw}
Cw_pyf pyf vss {cw}
Cw_nyf nyf vss {cw}
Cw_nr nr vss {cw}
Cw_nnr nnr vss {cw}
Cw_pd1 pd1 vss {cw}
Cw_d1 d1 vss {cw}
Cw_nd1 nd1 vss {cw}
Cw_pd2 pd2 vss {cw}
Cw_d2 d2 vss {cw}
Cw_nd2 nd2 vss {cw}
Cw_pd3 pd3 vss {cw}
Cw_rst rst vss {cw}
Cw_nd3 nd3 vss {cw}
.ends pfd
