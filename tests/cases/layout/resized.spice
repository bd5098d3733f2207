.subckt corr_mult_core vdd vss ib echo_p echo_n
* bias mirror
XMb0 ib ib vdd vdd sg13_lv_pmos w=1.67u l=0.13u ng=1 m=1 ; a comment with w=9u
XMcp echo_p ib vdd vdd sg13_lv_pmos w=96u l=130n ng=24
+ m=1
XRa vdd na vss rppd w=1u l=72u b=0 m=1
XCa vgcg vdd cap_cmim w=20u l=20u
.ends corr_mult_core
