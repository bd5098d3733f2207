* corr_mult_core with round wiring capacitance on each net
.subckt corr_mult_core vdd vss ib echo_p echo_n rep_p rep_n out_p out_n cms vgl
X0 qa gn out_p qa sg13_lv_pmos w=5u l=0.13u m=52
X1 gp rep_p cap_cmim w=41u l=41u
C0 echo_p vss 40f
C1 echo_n vss 40.4f
C2 echo_p echo_n 10f
C3 gp vss 50f
C4 gn vdd 51f
C5 gp a_n10_20 1e-15 $ **FLOATING
C6 out_p vss 100f
C7 out_n vss 0.1p
C8 qa vss 130f
C9 qb vss 100f
C10 qb out_n
+ 20f
.ends corr_mult_core
.subckt corr_mult_cmfb vdd vss ib cms vcmi vgl
C0 gp vss 1p
.ends corr_mult_cmfb
