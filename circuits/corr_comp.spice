.subckt corr_comp vdd vss ib clk inp inn q qb

* preamplifier
* a static stage between the integrator and the latch, so that the latch's strobe kick stays off the
* integrator outputs and the latch offset is divided by its gain
XMPT ptail ib vdd vdd sg13_lv_pmos w=20u l=3u ng=10 m=1 ; ten dac units, 20 ua at typ
XMP1 pa inp ptail vdd sg13_lv_pmos w=48u l=1u ng=12 m=1 ; weak inversion, sets the offset
XMP2 pb inn ptail vdd sg13_lv_pmos w=48u l=1u ng=12 m=1
XRPA pa vss vss rppd w=1u l=168u b=0 m=1 ; 45 kohm, gain near 12 and output 0.3 to 0.45 v
XRPB pb vss vss rppd w=1u l=168u b=0 m=1

* clock
XMCN clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCP clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* strongarm on the inverted preamplifier outputs
XMT tail clkb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 m=1
XM1 da pb tail vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM2 db pa tail vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XM3 outa outb da vdd sg13_lv_pmos w=8u l=0.26u ng=1 m=1
XM4 outb outa db vdd sg13_lv_pmos w=8u l=0.26u ng=1 m=1
XM5 outa outb vss vss sg13_lv_nmos w=6u l=0.39u ng=1 m=1
XM6 outb outa vss vss sg13_lv_nmos w=6u l=0.39u ng=1 m=1
XMRA da clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRB db clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRC outa clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRD outb clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* equal inverter loads on outa and outb, so the latch state adds no offset
XMIA1 ra outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIA2 ra outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIB1 sb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIB2 sb outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* nand sr latch, set low by sb
XMQ1 q sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMQ2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMQ3 q sb q1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQ4 q1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMB1 qb ra vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMB2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMB3 qb ra qb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMB4 qb1 q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
