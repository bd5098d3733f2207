.subckt corr_top vdd vss en echo_p echo_n rep_p rep_n win dump strobe t5 t4 t3 t2 t1 t0 half cmp out_p out_n

* enable gating of the timing inputs
xwin_gate win_g win en vdd vss sg13g2_and2_1
xstrobe_gate strobe_g strobe en vdd vss sg13g2_and2_1
xdump_inv dump_b dump vdd vss sg13g2_inv_1
* dump stays asserted while en is low, so the integrator wakes from a known state
xdump_gate dump_g dump_b en vdd vss sg13g2_nand2_1

* analog chain
xbias vdd vss en ib_mult ib_ota ib_dac vcmi vcmo corr_bias
xmult vdd vss ib_mult echo_p echo_n rep_p rep_n vcmi mult_p mult_n corr_mult
xdac vdd vss ib_dac t5 t4 t3 t2 t1 t0 half mult_p mult_n corr_dac
xintg vdd vss ib_ota mult_p mult_n win_g dump_g vcmi vcmo out_p out_n corr_intg
xcomp vdd vss ib_dac strobe_g out_p out_n cmp cmp_b corr_comp

* estimated routing between blocks
xwire_mult_p mult_p vss cparasitic c=30f ; 150 um across the dac to the integrator
xwire_mult_n mult_n vss cparasitic c=30f
xwire_out_p out_p vss cparasitic c=20f ; 100 um to the comparator and pin
xwire_out_n out_n vss cparasitic c=20f
xwire_vcmi vcmi vss cparasitic c=40f ; shared by three blocks
xwire_vcmo vcmo vss cparasitic c=20f
xwire_ib_mult ib_mult vss cparasitic c=20f
xwire_ib_ota ib_ota vss cparasitic c=20f
xwire_ib_dac ib_dac vss cparasitic c=20f
xwire_win win_g vss cparasitic c=20f
xwire_dump dump_g vss cparasitic c=20f
xwire_strobe strobe_g vss cparasitic c=20f
.ends corr_top
