.subckt corr_mult_cmfb vdd vss ib cms vcmi vgl
XMt tail ib vdd vdd sg13_lv_pmos w=1.67u l=0.13u ng=1 m=1
XMfa vss cms tail vdd sg13_lv_pmos w=60u l=0.5u ng=12 m=1 ; long for low vt at a 0.35 v input
XMfb vgl vcmi tail vdd sg13_lv_pmos w=60u l=0.5u ng=12 m=1
XMld vgl vgl vss vss sg13_lv_nmos w=2.44u l=0.56u ng=1 m=1 ; 1/115 of a load
.ends corr_mult_cmfb
