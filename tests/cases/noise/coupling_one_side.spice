* corr_mult_core with the rep_n coupling capacitor missing
.subckt corr_mult_core vdd vss ib echo_p echo_n rep_p rep_n out_p out_n cms vgl
X33 rep_p gp cap_cmim w=41u l=41u
.ends corr_mult_core
