.subckt corr_intg vdd vss ib in_p in_n win dump vcmi vcmo out_p out_n

* control complements
XMW1N winb win vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMW1P winb win vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMW2N wint winb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMW2P wint winb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMD1N dumpb dump vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMD1P dumpb dump vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMD2N dumpt dumpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMD2P dumpt dumpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* input resistors
XRIP in_p rp vss rppd w=1u l=36u b=0 m=1 ; 9.6 kohm, 70 times r_l, gain set for 130 mv at the weakest corner
XRIN in_n rn vss rppd w=1u l=36u b=0 m=1

* window gate
XMGP sum_p wint rp vss sg13_lv_nmos w=36u l=0.13u ng=6 m=1 ; 80 ohm at slow_cold, under 1% of r_in
XMGN sum_n wint rn vss sg13_lv_nmos w=36u l=0.13u ng=6 m=1
XMHP vcmi winb rp vss sg13_lv_nmos w=36u l=0.13u ng=6 m=1
XMHN vcmi winb rn vss sg13_lv_nmos w=36u l=0.13u ng=6 m=1

* half-size dummies on the opposite phase
* they take back the channel charge that the gate switches put on the summing nodes and on vcmi at
* each window edge, which otherwise lifts the summing-node common mode by about 0.1 v for 20 ns
XMDP sum_p winb sum_p vss sg13_lv_nmos w=18u l=0.13u ng=3 m=1
XMDN sum_n winb sum_n vss sg13_lv_nmos w=18u l=0.13u ng=3 m=1
XMDC vcmi wint vcmi vss sg13_lv_nmos w=36u l=0.13u ng=6 m=1 ; both sides' half

* integrating capacitors
XCFP sum_p out_n cap_cmim w=22.4u l=22.4u ; 0.75 pf, r_in c_f of 7.2 ns
XCFN sum_n out_p cap_cmim w=22.4u l=22.4u

* dump
XMSP sum_p dumpt vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMSN sum_n dumpt vcmi vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XMON out_p dumpt out_n vss sg13_lv_nmos w=8u l=0.3u ng=2 m=1 ; longer l for the lower threshold near 0.5 v
XMOP out_p dumpb out_n vdd sg13_lv_pmos w=8u l=0.3u ng=2 m=1

xota vdd vss ib sum_p sum_n out_p out_n vcmo corr_ota
.ends
