.subckt corr_mult vdd vss ib echo_p echo_n rep_p rep_n vcmi out_p out_n
Xcore vdd vss ib echo_p echo_n rep_p rep_n out_p out_n cms vgl corr_mult_core
Xcmfb vdd vss ib cms vcmi vgl corr_mult_cmfb
.ends corr_mult
