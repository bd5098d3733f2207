.subckt corr_bias vdd vss en ib_mult ib_ota ib_dac vcmi vcmo

* enable buffer
XMIAN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; one small gate on the en pin
XMIAP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMIBN ena enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMIBP ena enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* constant-gm core
XM1 vn vn vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1 ; 5 ua in weak inversion, long for the output ratio
XM2 vpd vn rs vss sg13_lv_nmos w=8u l=1u ng=4 m=1 ; k = 4
XR1 rs vss vss rsil w=0.5u l=1085u b=0 m=1 ; 15.2 kohm
XM3 vp vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1 ; vsg 0.5 v at typ
XM4 vn vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1

* m2 cascode
* holds the vds of m2, whose dibl had set most of the core's supply sensitivity, and keeps the
* long m2 off vdd in power-down, where vp is pulled up and vcas down
XMC vp vcas vpd vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* cascode gates
* two diodes fed by a copy of the core current, so the gates hardly move with the supply. the
* resistor from ena lifts them as soon as the macro is enabled, because m2 conducts only once xmc
* is on. vcasm taps the upper diode, low enough to keep the ib_mult cascode saturated under the
* multiplier's mirror diode at 1.04 v and slow_cold
XMCS vcas vp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
XRCT ena vcas vss rhigh w=0.5u l=150u b=0 m=1 ; 400 kohm, a fifth of the chain current
XMCD1 vcas vcas vcas_d vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMCD2 vcas_d vcas_d vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XRCA vcas vcasm vss rppd w=0.5u l=150u b=0 m=1
XRCB vcasm vcas_d vss rppd w=0.5u l=250u b=0 m=1
XMCPD vcas enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* power-down
XMPDP vp ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; pulls the pmos gates to vdd
XMPDN vn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; pulls the nmos gates to vss

* start-up
* fire is high while en is high and det is low. det is pulled up only by a running core and down by a weak
* always-on sink, so a core that drops to zero with en high fires again. the sink is gated by ena and not by vp
* because a long gate on vp slowed the core's settling by tens of ns.
XMSD det vp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1 ; 1/4 of m3, outruns the sink 3:1 at slow_cold
XMSWA det ena weak vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1 ; 0.3 ua sink once running
XMSWB weak ena vss vss sg13_lv_nmos w=0.15u l=40u ng=1 m=1
XMSR det enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMNA fire det vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; minimum nor
XMNB fire enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPA fireh det vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMPB fire enb fireh vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMS vp fire vn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; pulls vp and vn together while fire is high

* bias outputs
* the short enable switch in each drain keeps the long mirror off the pin in power-down
XMOM ib_mult_s vn vss vss sg13_lv_nmos w=10.4u l=1u ng=4 m=1 ; 24 ua at typ
XMSM ib_mult vcasm ib_mult_s vss sg13_lv_nmos w=32u l=0.5u ng=8 m=1 ; cascode, so ib_mult does not follow vdd
XMOO ib_ota_s vn vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1
XMSO ib_ota ena ib_ota_s vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMOD ib_dac_s vn vss vss sg13_lv_nmos w=8u l=1u ng=4 m=1
XMSDA ib_dac ena ib_dac_s vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* bias lines to vdd in power-down
* the mirror gates in the blocks would otherwise float a few tens of mv below vdd, and their wide
* pmos sources then leak tens of ua at fast_hot
XMPUM ib_mult ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPUO ib_ota ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPUD ib_dac ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* common-mode references
* a 5 kohm ladder from vdd, so vcmi and vcmo scale with vdd (0.35 and 0.50 v at 1.2 v)
XMRS top enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1 ; 1% of the ladder
XRA top vcmo vss rppd w=4u l=45u b=0 m=1 ; 240 ua through the ladder for about 1 kohm at vcmi
XRB vcmo vcmi vss rppd w=4u l=9.6u b=0 m=1
XRC vcmi vss vss rppd w=4u l=22.4u b=0 m=1
XCI vcmi vss cap_cmim w=52u l=52u ; 4 pf takes the window and dump charge
XCO vcmo vss cap_cmim w=26u l=26u
.ends
