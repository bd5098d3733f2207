.subckt corr_ota vdd vss ib inp inn outp outn vcmo

* bias
XMB0 ib ib vdd vdd sg13_lv_pmos w=32u l=1u ng=4 m=1 ; 20 ua reference diode
XMB1 vbn ib vdd vdd sg13_lv_pmos w=32u l=1u ng=4 m=1
XMB2 vbn vbn vss vss sg13_lv_nmos w=32u l=1u ng=4 m=1
XMB3 vbnc ib vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=1 ; 10 ua
XRB1 vbnc nbc vss rppd w=0.5u l=48u b=0 m=1 ; 250 mv over the sinks
XMB4 nbc nbc vss vss sg13_lv_nmos w=5.4u l=1u ng=1 m=1 ; cascode density
XMB5 vbpc vbn vss vss sg13_lv_nmos w=16u l=1u ng=1 m=1 ; 10 ua
XRB2 pbc vbpc vss rppd w=0.5u l=38u b=0 m=1 ; 200 mv over the top sources
XMB6 pbc pbc pbs vdd sg13_lv_pmos w=6u l=0.5u ng=1 m=1 ; cascode density
XMB7 pbs ib vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ; opens in power-down, where ib is pulled up

* input pair
XMT tail ib vdd vdd sg13_lv_pmos w=96u l=1u ng=16 m=1 ; 60 ua
XRGP inp gp vss rppd w=4u l=0.5u b=0 m=1 ; gate stopper, also the loop break point
XRGN inn gn vss rppd w=4u l=0.5u b=0 m=1
XMPA fn gp tail tail sg13_lv_pmos w=120u l=1u ng=24 m=1 ; weak inversion keeps 0.2 v on the tail at slow_cold, area for offset
XMPB fp gn tail tail sg13_lv_pmos w=120u l=1u ng=24 m=1

* folded cascode
XMSCP fp y vss vss sg13_lv_nmos w=48u l=1.4u ng=12 m=1 ; whole sink under common-mode control, area for offset
XMSCN fn y vss vss sg13_lv_nmos w=48u l=1.4u ng=12 m=1
XMNCP outp vbnc fp vss sg13_lv_nmos w=16u l=1u ng=2 m=1
XMNCN outn vbnc fn vss sg13_lv_nmos w=16u l=1u ng=2 m=1
XMPCP outp vbpc tp vdd sg13_lv_pmos w=9u l=0.5u ng=2 m=1
XMPCN outn vbpc tn vdd sg13_lv_pmos w=9u l=0.5u ng=2 m=1
XMPSP tp ib vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=1 ; 15 ua
XMPSN tn ib vdd vdd sg13_lv_pmos w=24u l=1u ng=4 m=1

* common-mode sense
* a resistive average, divided by 2/3, is used because no pair with a gate at
* 0.5 v keeps its tail in saturation at 1.08 v and -20 c. the resistors cost
* some dc gain. the error amplifier's gate loads cm as much again as the caps
* across the divider, so above about 5 mhz it divides by 0.36, not 2/3, which
* lowers the crossover. larger caps flatten it but slow the settling at wake.
XRCP outp cm vss rppd w=0.5u l=960u b=0 m=1 ; 500 kohm
XRCN outn cm vss rppd w=0.5u l=960u b=0 m=1
XRCD cm vss vss rppd w=0.5u l=960u b=0 m=1
XCCP outp cm cap_cmim w=6u l=6u
XCCN outn cm cap_cmim w=6u l=6u
XCCD cm vss cap_cmim w=6u l=6u
XRCS cm cms vss rppd w=4u l=0.5u b=0 m=1 ; loop break point
XRRT vcmo ref vss rppd w=0.5u l=960u b=0 m=2
XRRB ref vss vss rppd w=0.5u l=960u b=0 m=1
XCRF ref vss cap_cmim w=10u l=10u

* error amplifier
XMET eat ib vdd vdd sg13_lv_pmos w=96u l=1u ng=12 m=1 ; 60 ua, for a diode pole well above crossover
XREA eat ea vss rppd w=2u l=7.5u b=0 m=1 ; 1 kohm, halves the pair's gm, which puts the hold crossover near 20 mhz
XREB eat eb vss rppd w=2u l=7.5u b=0 m=1
XMEA x cms ea eat sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XMEB y ref eb eat sg13_lv_pmos w=40u l=0.5u ng=8 m=1
XMEX x x vss vss sg13_lv_nmos w=32u l=1.4u ng=8 m=1
XMEY y y vss vss sg13_lv_nmos w=32u l=1.4u ng=8 m=1 ; 1:1.5 into the sinks, same 4 um fingers
.ends
