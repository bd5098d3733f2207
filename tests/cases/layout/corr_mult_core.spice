* the multiplier core as it was with resistor-set bias levels, for the tests of the bias row's resistor folds
.subckt corr_mult_core vdd vss ib echo_p echo_n rep_p rep_n out_p out_n cms vgl

* bias mirror
XMb0 ib ib vdd vdd sg13_lv_pmos w=1.67u l=0.13u ng=1 m=1 ; 20 ua diode, 1/72 of a current source
XMb1 nbx ib vdd vdd sg13_lv_pmos w=1.67u l=0.13u ng=1 m=1
* keeps the vsd of mb1 near that of mb0, so the chain currents move less over corners
XRx nbx nb vss rppd w=1u l=70u b=0 m=1 ; 18 kohm
XMn0 nb nb vss vss sg13_lv_nmos w=10u l=2u ng=2 m=1 ; long for the sinks at low vds

* cg gate
XRa vdd na vss rppd w=1u l=72u b=0 m=1 ; 19 kohm, echo pins 0.25 to 0.37 v below vdd
XMda vgcg vgcg na vdd sg13_lv_pmos w=3.13u l=0.13u ng=1 m=1 ; cg density at 20 uA, same body bias
XMsa vgcg nb vss vss sg13_lv_nmos w=10u l=2u ng=2 m=1
XCa vgcg vdd cap_cmim w=20u l=20u

* quad gate
* the chain hangs from a switch that the pulled-up ib line opens in power-down, so its long sink
* does not hold vdd across it in sleep
XMsw top ib vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1 ; 7 x mb0 passes the 90 ua chain
XRb top nq vss rppd w=1u l=32.5u b=0 m=1 ; 8.5 kohm, with the switch puts the quad sources 0.45 to 0.7 v below vdd
XMdb vgq vgq nq nq sg13_lv_pmos w=36.16u l=0.13u ng=4 m=1 ; quad density at 90 ua
* vgq sits below the vdsat of this sink at typ and slow_cold (0.14 and 0.08 v), so its current falls
* there and the quad sources stay up, which leaves headroom for the quad at the cost of the cg pair
XMsb vgq nb vss vss sg13_lv_nmos w=40u l=2u ng=8 m=1 ; 4 x mn0, the quad gates settle through this chain
XCb vgq vdd cap_cmim w=10u l=10u

* echo input
XMcp echo_p ib vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 m=1 ; 1.2 ma, 72 times mb0 to cover its lower vsd
XMcn echo_n ib vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 m=1 ; 1.2 ma, 72 times mb0 to cover its lower vsd
XMgp qa vgcg echo_p vdd sg13_lv_pmos w=180u l=0.13u ng=36 m=1 ; gm + gmb 17 ms at 1.15 ma
XMgn qb vgcg echo_n vdd sg13_lv_pmos w=180u l=0.13u ng=36 m=1 ; gm + gmb 17 ms at 1.15 ma

* quad
* each pair sits in its own well tied to its sources, which takes the body effect off its vsg
XQa1 out_p gn qa qa sg13_lv_pmos w=260u l=0.13u ng=52 m=1 ; low density keeps vdsat down at the pulse peak
XQa2 out_n gp qa qa sg13_lv_pmos w=260u l=0.13u ng=52 m=1
XQb1 out_p gp qb qb sg13_lv_pmos w=260u l=0.13u ng=52 m=1
XQb2 out_n gn qb qb sg13_lv_pmos w=260u l=0.13u ng=52 m=1

* replica coupling
XCcp rep_p gp cap_cmim w=41u l=41u ; 2.5 pf, 430 mvpp of the 650 reach the gates, the 50 ohm source sets the rest
XCcn rep_n gn cap_cmim w=41u l=41u
XRgp vgq gp vss rppd w=1u l=10u b=0 m=1 ; 2.6 kohm, 8 ns with the coupling cap
XRgn vgq gn vss rppd w=1u l=10u b=0 m=1

* loads and common-mode sense
XMlp out_p vgl vss vss sg13_lv_nmos w=280u l=0.56u ng=56 m=1 ; area for offset, the loads set most of the multiplier offset
XMln out_n vgl vss vss sg13_lv_nmos w=280u l=0.56u ng=56 m=1
XRlp out_p cms vss rppd w=4u l=2u b=0 m=1 ; r_l about 135 ohm
XRln out_n cms vss rppd w=4u l=2u b=0 m=1
XCs cms vss cap_cmim w=36u l=36u ; 1.9 pf takes the rectified echo charge

.ends corr_mult_core
