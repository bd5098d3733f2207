* corr_mult_core with its replica coupling, nets renamed as an extraction leaves them
.subckt corr_mult_core vdd vss ib echo_p echo_n rep_p rep_n out_p out_n cms vgl
X18 cms vss cap_cmim w=36u l=36u
X33 rep_p a_n6510_3614 cap_cmim w=41u l=41u
X36 a_n5698_1020 rep_n cap_cmim w=41u l=41u
X19 a_n6510_5700 a_n5698_1020 vss rppd w=1u l=10u
C9 a_n6510_3614 rep_p 2.6938e-15
.ends corr_mult_core
.subckt corr_ota vdd vss ib inp inn outp outn vcmo
XC1 rep_p x cap_cmim w=6u l=6u
.ends
