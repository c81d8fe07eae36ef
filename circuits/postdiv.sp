* postdiv: tile-clock divider, glitch-free mux and gate
.subckt postdiv osc sel0 sel1 gate rstb clk_tile vdd vss
* invert reset, gate and selects
Nprst rst rstb vdd vdd pmos_lvt l=21n nfin=1    ; rst = !rstb, 8 reset gates (1 fF): 1 fin, about 11 ps
Nnrst rst rstb vss vss nmos_lvt l=21n nfin=1
Npgb gb gate vdd vdd pmos_lvt l=21n nfin=1      ; gb = !gate into three requests
Nngb gb gate vss vss nmos_lvt l=21n nfin=1
Nps0b s0b sel0 vdd vdd pmos_lvt l=21n nfin=1    ; s0b = !sel0 (the /2 request)
Nns0b s0b sel0 vss vss nmos_lvt l=21n nfin=1
Nps1b s1b sel1 vdd vdd pmos_lvt l=21n nfin=1    ; s1b = !sel1 (the /4 request)
Nns1b s1b sel1 vss vss nmos_lvt l=21n nfin=1
* invert osc
Npc1b c1b osc vdd vdd pmos_lvt l=21n nfin=2     ; 2 fins: about 4 ps of ck-to-ckb skew, which C2MOS tolerates
Nnc1b c1b osc vss vss nmos_lvt l=21n nfin=2
* divide osc by 2
Npm2a pm2 c2b vdd vdd pmos_lvt l=21n nfin=1     ; master, transparent while osc is low: md2 = !c2b
Npm2b md2 osc pm2 vdd pmos_lvt l=21n nfin=1     ;   1 fin: one slave input (0.15 fF), settles in 5 ps of an 83 ps half
Nnm2b md2 c1b nm2 vss nmos_lvt l=21n nfin=1
Nnm2a nm2 c2b vss vss nmos_lvt l=21n nfin=1
Nps2r ps2r rst vdd vdd pmos_lvt l=21n nfin=2    ; slave, transparent while osc is high: sd2 = !md2; reset sd2 = 0
Nps2a ps2 md2 ps2r vdd pmos_lvt l=21n nfin=2    ;   three pmos in series: 2 fins each
Nps2b sd2 c1b ps2 vdd pmos_lvt l=21n nfin=2
Nns2b sd2 osc ns2 vss nmos_lvt l=21n nfin=1
Nns2a ns2 md2 vss vss nmos_lvt l=21n nfin=1
Nns2r sd2 rst vss vss nmos_lvt l=21n nfin=1     ; reset: c2 stops low
Npc2b c2b sd2 vdd vdd pmos_lvt l=21n nfin=2     ; c2b: the toggle's data, c2's driver and 7 clock gates, about 1 fF
Nnc2b c2b sd2 vss vss nmos_lvt l=21n nfin=2     ;   2 fins, 7 ps (sizing/inv_delay_tt.csv)
Npc2 c2 c2b vdd vdd pmos_lvt l=21n nfin=2       ; c2: the mux, the /4 divider and branch 2, about 1 fF: 2 fins
Nnc2 c2 c2b vss vss nmos_lvt l=21n nfin=2
* divide c2 by 2
Npm4a pm4 c4b vdd vdd pmos_lvt l=21n nfin=1     ; master, transparent while c2 is low
Npm4b md4 c2 pm4 vdd pmos_lvt l=21n nfin=1
Nnm4b md4 c2b nm4 vss nmos_lvt l=21n nfin=1
Nnm4a nm4 c4b vss vss nmos_lvt l=21n nfin=1
Nps4r ps4r rst vdd vdd pmos_lvt l=21n nfin=2    ; slave, transparent while c2 is high; reset sd4 = 0
Nps4a ps4 md4 ps4r vdd pmos_lvt l=21n nfin=2
Nps4b sd4 c2b ps4 vdd pmos_lvt l=21n nfin=2
Nns4b sd4 c2 ns4 vss nmos_lvt l=21n nfin=1
Nns4a ns4 md4 vss vss nmos_lvt l=21n nfin=1
Nns4r sd4 rst vss vss nmos_lvt l=21n nfin=1     ; reset: c4 stops low
Npc4b c4b sd4 vdd vdd pmos_lvt l=21n nfin=1     ; c4b: data, c4's driver and 6 clock gates (0.8 fF): 1 fin at 1.5 GHz
Nnc4b c4b sd4 vss vss nmos_lvt l=21n nfin=1
Npc4 c4 c4b vdd vdd pmos_lvt l=21n nfin=1       ; c4: the mux and branch 4 (0.6 fF): 1 fin
Nnc4 c4 c4b vss vss nmos_lvt l=21n nfin=1
* synchronise branch 1 (osc)
Np11a p11a gb vdd vdd pmos_lvt l=21n nfin=2     ; flop 1 master: clocked NOR5, m11 = d1 while osc is low
Np11b p11b sel1 p11a vdd pmos_lvt l=21n nfin=2  ;   six pmos in series at 2 fins: m11 crosses vdd/2 8 ps after
Np11c p11c sel0 p11b vdd pmos_lvt l=21n nfin=2  ;   osc falls, 24 ps 20-80 % (tt), inside the 75 ps low half at
Np11d p11d q2 p11c vdd pmos_lvt l=21n nfin=2    ;   6 GHz and 55 % duty; a late request is the synchroniser's to resolve
Np11e p11e q4 p11d vdd pmos_lvt l=21n nfin=2
Np11k m11 osc p11e vdd pmos_lvt l=21n nfin=2
Nn11k m11 c1b n11 vss nmos_lvt l=21n nfin=1     ; clock device, then any input pulls m11 low
Nn11a n11 gb vss vss nmos_lvt l=21n nfin=1
Nn11b n11 sel1 vss vss nmos_lvt l=21n nfin=1
Nn11c n11 sel0 vss vss nmos_lvt l=21n nfin=1
Nn11d n11 q2 vss vss nmos_lvt l=21n nfin=1
Nn11e n11 q4 vss vss nmos_lvt l=21n nfin=1
Np12a p12 m11 vdd vdd pmos_lvt l=21n nfin=1     ; flop 1 slave, transparent while osc is high: s11 = !d1
Np12k s11 c1b p12 vdd pmos_lvt l=21n nfin=1     ;   1 fin into one clocked inverter (0.3 fF)
Nn12k s11 osc n12 vss nmos_lvt l=21n nfin=1
Nn12a n12 m11 vss vss nmos_lvt l=21n nfin=1
Np13a p13 s11 vdd vdd pmos_lvt l=21n nfin=1     ; flop 2 master, transparent while osc is high: m12 = d1
Np13k m12 c1b p13 vdd pmos_lvt l=21n nfin=1     ;   (refreshed every osc cycle, also in reset: no reset device)
Nn13k m12 osc n13 vss nmos_lvt l=21n nfin=1
Nn13a n13 s11 vss vss nmos_lvt l=21n nfin=1
Np14a p14 m12 vdd vdd pmos_lvt l=21n nfin=1     ; flop 2 slave, transparent while osc is low: s12 = !q1
Np14k s12 osc p14 vdd pmos_lvt l=21n nfin=1
Nn14k s12 c1b n14 vss nmos_lvt l=21n nfin=1
Nn14a n14 m12 n14r vss nmos_lvt l=21n nfin=1
Nn14r n14r rstb vss vss nmos_lvt l=21n nfin=1    ; reset cuts the pull-down ...
Np14r s12 rstb vdd vdd pmos_lvt l=21n nfin=1    ;   ... and holds s12 high: q1 = 0
Npq1 q1 s12 vdd vdd pmos_lvt l=21n nfin=1       ; q1 into the mux NAND and two requests (0.6 fF): 1 fin, 9 ps,
Nnq1 q1 s12 vss vss nmos_lvt l=21n nfin=1       ;   settled long before the next rising edge of osc
* synchronise branch 2 (c2)
Np21a p21a gb vdd vdd pmos_lvt l=21n nfin=2     ; flop 1 master: clocked NOR5, m21 = d2 while c2 is low
Np21b p21b sel1 p21a vdd pmos_lvt l=21n nfin=2
Np21c p21c s0b p21b vdd pmos_lvt l=21n nfin=2
Np21d p21d q1 p21c vdd pmos_lvt l=21n nfin=2
Np21e p21e q4 p21d vdd pmos_lvt l=21n nfin=2
Np21k m21 c2 p21e vdd pmos_lvt l=21n nfin=2
Nn21k m21 c2b n21 vss nmos_lvt l=21n nfin=1
Nn21a n21 gb vss vss nmos_lvt l=21n nfin=1
Nn21b n21 sel1 vss vss nmos_lvt l=21n nfin=1
Nn21c n21 s0b vss vss nmos_lvt l=21n nfin=1
Nn21d n21 q1 vss vss nmos_lvt l=21n nfin=1
Nn21e n21 q4 vss vss nmos_lvt l=21n nfin=1
Np22a p22 m21 vdd vdd pmos_lvt l=21n nfin=1     ; flop 1 slave, transparent while c2 is high: s21 = !d2
Np22k s21 c2b p22 vdd pmos_lvt l=21n nfin=1
Nn22k s21 c2 n22 vss nmos_lvt l=21n nfin=1
Nn22a n22 m21 vss vss nmos_lvt l=21n nfin=1
Np23r p23r rst vdd vdd pmos_lvt l=21n nfin=1    ; flop 2 master, transparent while c2 is high: m22 = d2;
Np23a p23 s21 p23r vdd pmos_lvt l=21n nfin=1    ;   reset m22 = 0 (c2 stops low, so this master is opaque
Np23k m22 c2b p23 vdd pmos_lvt l=21n nfin=1     ;   through the reset and would keep a stale request)
Nn23k m22 c2 n23 vss nmos_lvt l=21n nfin=1
Nn23a n23 s21 vss vss nmos_lvt l=21n nfin=1
Nn23r m22 rst vss vss nmos_lvt l=21n nfin=1
Np24a p24 m22 vdd vdd pmos_lvt l=21n nfin=1     ; flop 2 slave, transparent while c2 is low: s22 = !q2
Np24k s22 c2 p24 vdd pmos_lvt l=21n nfin=1
Nn24k s22 c2b n24 vss nmos_lvt l=21n nfin=1
Nn24a n24 m22 n24r vss nmos_lvt l=21n nfin=1
Nn24r n24r rstb vss vss nmos_lvt l=21n nfin=1
Np24r s22 rstb vdd vdd pmos_lvt l=21n nfin=1    ; reset: q2 = 0
Npq2 q2 s22 vdd vdd pmos_lvt l=21n nfin=1       ; q2 into the mux NAND and two requests
Nnq2 q2 s22 vss vss nmos_lvt l=21n nfin=1
* synchronise branch 4 (c4)
Np41a p41a gb vdd vdd pmos_lvt l=21n nfin=2     ; flop 1 master: clocked NOR4, m41 = d4 while c4 is low
Np41b p41b s1b p41a vdd pmos_lvt l=21n nfin=2
Np41d p41d q1 p41b vdd pmos_lvt l=21n nfin=2
Np41e p41e q2 p41d vdd pmos_lvt l=21n nfin=2
Np41k m41 c4 p41e vdd pmos_lvt l=21n nfin=2
Nn41k m41 c4b n41 vss nmos_lvt l=21n nfin=1
Nn41a n41 gb vss vss nmos_lvt l=21n nfin=1
Nn41b n41 s1b vss vss nmos_lvt l=21n nfin=1
Nn41d n41 q1 vss vss nmos_lvt l=21n nfin=1
Nn41e n41 q2 vss vss nmos_lvt l=21n nfin=1
Np42a p42 m41 vdd vdd pmos_lvt l=21n nfin=1     ; flop 1 slave, transparent while c4 is high: s41 = !d4
Np42k s41 c4b p42 vdd pmos_lvt l=21n nfin=1
Nn42k s41 c4 n42 vss nmos_lvt l=21n nfin=1
Nn42a n42 m41 vss vss nmos_lvt l=21n nfin=1
Np43r p43r rst vdd vdd pmos_lvt l=21n nfin=1    ; flop 2 master, transparent while c4 is high: m42 = d4; reset m42 = 0
Np43a p43 s41 p43r vdd pmos_lvt l=21n nfin=1
Np43k m42 c4b p43 vdd pmos_lvt l=21n nfin=1
Nn43k m42 c4 n43 vss nmos_lvt l=21n nfin=1
Nn43a n43 s41 vss vss nmos_lvt l=21n nfin=1
Nn43r m42 rst vss vss nmos_lvt l=21n nfin=1
Np44a p44 m42 vdd vdd pmos_lvt l=21n nfin=1     ; flop 2 slave, transparent while c4 is low: s42 = !q4
Np44k s42 c4 p44 vdd pmos_lvt l=21n nfin=1
Nn44k s42 c4b n44 vss nmos_lvt l=21n nfin=1
Nn44a n44 m42 n44r vss nmos_lvt l=21n nfin=1
Nn44r n44r rstb vss vss nmos_lvt l=21n nfin=1
Np44r s42 rstb vdd vdd pmos_lvt l=21n nfin=1    ; reset: q4 = 0
Npq4 q4 s42 vdd vdd pmos_lvt l=21n nfin=1       ; q4 into the mux NAND and two requests
Nnq4 q4 s42 vss vss nmos_lvt l=21n nfin=1
* mux the branches
Npa1k a1 osc vdd vdd pmos_lvt l=21n nfin=2      ; NAND2 osc, q1 into a NAND3 input (0.5 fF): pmos 2 fins,
Npa1q a1 q1 vdd vdd pmos_lvt l=21n nfin=2       ;   nmos 4 fins in a stack of two, like a 2-fin inverter:
Nna1k a1 osc na1 vss nmos_lvt l=21n nfin=4      ;   about 5 ps each way (osc next to the output node)
Nna1q na1 q1 vss vss nmos_lvt l=21n nfin=4
Npa2k a2 c2 vdd vdd pmos_lvt l=21n nfin=2       ; NAND2 c2, q2: the same
Npa2q a2 q2 vdd vdd pmos_lvt l=21n nfin=2
Nna2k a2 c2 na2 vss nmos_lvt l=21n nfin=4
Nna2q na2 q2 vss vss nmos_lvt l=21n nfin=4
Npa4k a4 c4 vdd vdd pmos_lvt l=21n nfin=2       ; NAND2 c4, q4: the same
Npa4q a4 q4 vdd vdd pmos_lvt l=21n nfin=2
Nna4k a4 c4 na4 vss nmos_lvt l=21n nfin=4
Nna4q na4 q4 vss vss nmos_lvt l=21n nfin=4
Npo1 cm a1 vdd vdd pmos_lvt l=21n nfin=2        ; NAND3 into the 8-fin inverter (1 fF): pmos 2 fins,
Npo2 cm a2 vdd vdd pmos_lvt l=21n nfin=2        ;   nmos 6 fins in a stack of three, like a 2-fin inverter,
Npo4 cm a4 vdd vdd pmos_lvt l=21n nfin=2        ;   7 ps (sizing/inv_delay_tt.csv); a1 (the /1 path) nearest cm
Nno1 cm a1 no1 vss nmos_lvt l=21n nfin=6
Nno2 no1 a2 no2 vss nmos_lvt l=21n nfin=6
Nno4 no2 a4 vss vss nmos_lvt l=21n nfin=6
* drive the tile's 50 fF
Npbb cmb cm vdd vdd pmos_lvt l=21n nfin=8       ; 8 fins into the last stage's 4.3 fF (72 fins at 0.06 fF)
Nnbb cmb cm vss vss nmos_lvt l=21n nfin=8       ;   about 8 ps (sizing/inv_delay_tt.csv)
Npbo clk_tile cmb vdd vdd pmos_lvt l=21n nfin=40  ; 40 pmos fins balance the /1 path's rise and fall (50.2 % out
Nnbo clk_tile cmb vss vss nmos_lvt l=21n nfin=32  ;   of 50 %); 32 fins into 50 fF: 16 ps, 20 ps edges (16 into 25 fF)
* add wire loads
Cw_rst rst vss {cw}
Cw_gb gb vss {cw}
Cw_s0b s0b vss {cw}
Cw_s1b s1b vss {cw}
Cw_c1b c1b vss {cw}
Cw_pm2 pm2 vss {cw}
Cw_c2b c2b vss {cw}
Cw_md2 md2 vss {cw}
Cw_nm2 nm2 vss {cw}
Cw_ps2r ps2r vss {cw}
Cw_ps2 ps2 vss {cw}
Cw_sd2 sd2 vss {cw}
Cw_ns2 ns2 vss {cw}
Cw_c2 c2 vss {cw}
Cw_pm4 pm4 vss {cw}
Cw_c4b c4b vss {cw}
Cw_md4 md4 vss {cw}
Cw_nm4 nm4 vss {cw}
Cw_ps4r ps4r vss {cw}
Cw_ps4 ps4 vss {cw}
Cw_sd4 sd4 vss {cw}
Cw_ns4 ns4 vss {cw}
Cw_c4 c4 vss {cw}
Cw_p11a p11a vss {cw}
Cw_p11b p11b vss {cw}
Cw_p11c p11c vss {cw}
Cw_p11d p11d vss {cw}
Cw_q2 q2 vss {cw}
Cw_p11e p11e vss {cw}
Cw_q4 q4 vss {cw}
Cw_m11 m11 vss {cw}
Cw_n11 n11 vss {cw}
Cw_p12 p12 vss {cw}
Cw_s11 s11 vss {cw}
Cw_n12 n12 vss {cw}
Cw_p13 p13 vss {cw}
Cw_m12 m12 vss {cw}
Cw_n13 n13 vss {cw}
Cw_p14 p14 vss {cw}
Cw_s12 s12 vss {cw}
Cw_n14 n14 vss {cw}
Cw_n14r n14r vss {cw}
Cw_q1 q1 vss {cw}
Cw_p21a p21a vss {cw}
Cw_p21b p21b vss {cw}
Cw_p21c p21c vss {cw}
Cw_p21d p21d vss {cw}
Cw_p21e p21e vss {cw}
Cw_m21 m21 vss {cw}
Cw_n21 n21 vss {cw}
Cw_p22 p22 vss {cw}
Cw_s21 s21 vss {cw}
Cw_n22 n22 vss {cw}
Cw_p23r p23r vss {cw}
Cw_p23 p23 vss {cw}
Cw_m22 m22 vss {cw}
Cw_n23 n23 vss {cw}
Cw_p24 p24 vss {cw}
Cw_s22 s22 vss {cw}
Cw_n24 n24 vss {cw}
Cw_n24r n24r vss {cw}
Cw_p41a p41a vss {cw}
Cw_p41b p41b vss {cw}
Cw_p41d p41d vss {cw}
Cw_p41e p41e vss {cw}
Cw_m41 m41 vss {cw}
Cw_n41 n41 vss {cw}
Cw_p42 p42 vss {cw}
Cw_s41 s41 vss {cw}
Cw_n42 n42 vss {cw}
Cw_p43r p43r vss {cw}
Cw_p43 p43 vss {cw}
Cw_m42 m42 vss {cw}
Cw_n43 n43 vss {cw}
Cw_p44 p44 vss {cw}
Cw_s42 s42 vss {cw}
Cw_n44 n44 vss {cw}
Cw_n44r n44r vss {cw}
Cw_a1 a1 vss {cw}
Cw_na1 na1 vss {cw}
Cw_a2 a2 vss {cw}
Cw_na2 na2 vss {cw}
Cw_a4 a4 vss {cw}
Cw_na4 na4 vss {cw}
Cw_no1 no1 vss {cw}
Cw_no2 no2 vss {cw}
Cw_cm cm vss {cw}
Cw_cmb cmb vss {cw}
.ends postdiv
