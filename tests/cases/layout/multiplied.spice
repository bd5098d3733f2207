.subckt corr_mult_core vdd vss ib echo_p
XMcp echo_p ib vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=24
.ends corr_mult_core
