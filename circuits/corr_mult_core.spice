.subckt corr_mult_core vdd vss ib echo_p echo_n rep_p rep_n out_p out_n cms vgl

* bias mirror
* the diode drains through a replica of the common-gate device, so it sits at the vsd of the
* current sources and their ratio holds as the supply moves
XMb0 ibr ib vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 ; 1/50 of a current source
XMbr ib vgcg ibr vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1 ; 1/50 of the cg device
XMb1 nb ib vdd vdd sg13_lv_pmos w=1.67u l=0.13u ng=1 m=1
XMn0 nb nb vss vss sg13_lv_nmos w=20u l=2u ng=2 m=1 ; long, so the sinks hold their current at low vds

* echo level
* a wide follower on the mirror gate puts the echo pins an overdrive of the current sources and
* about 40 mv below vdd at every corner, rather than a resistor drop that spread 2:1 with the bias
XMse na ib vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMfe vss ib na na sg13_lv_pmos w=48u l=0.4u ng=6 m=1 ; l sets how the margin moves over corners
XMda vgcg vgcg na vdd sg13_lv_pmos w=3.13u l=0.13u ng=1 m=1 ; cg density, same body bias
XMsa vgcg nb vss vss sg13_lv_nmos w=20u l=2u ng=2 m=1
XCa vgcg vdd cap_cmim w=20u l=20u

* quad source level
* a second follower, on the cg gate, puts the quad sources an overdrive of the cg pair and
* about 15 mv below the echo pins, which leaves the quad the rest of the stack at every corner
XMsw nq ib vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 m=1
XMfq vss vgcg nq nq sg13_lv_pmos w=96u l=0.5u ng=8 m=1 ; flat margin over corners at this l
XMdb vgq vgq nq nq sg13_lv_pmos w=36.16u l=0.13u ng=4 m=1 ; quad density
* vgq sits near vss at slow_cold, where this sink runs in triode; the follower holds nq regardless
XMsb vgq nb vss vss sg13_lv_nmos w=80u l=2u ng=8 m=1
XCb vgq vdd cap_cmim w=10u l=10u

* echo input
XMcp echo_p ib vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 m=1 ; 1.2 ma at typ, 50 times mb0
XMcn echo_n ib vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 m=1 ; 1.2 ma at typ, 50 times mb0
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
