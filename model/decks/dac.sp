trim dac current and the multiplier output it sets, every code with half clear and set
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/corr_mult.spice
.include @ROOT@/circuits/corr_intg.spice
@OPTIONS@

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* bias
xdrive_en en vdig vdig 0 sg13g2_buf_1
xbias vdd 0 en ib_mult ib_ota ib_dac vcmi vcmo corr_bias

* code sequence through standard-cell drivers
@CODES@
xdrive_t5 t5 t5_src vdig 0 sg13g2_buf_1
xdrive_t4 t4 t4_src vdig 0 sg13g2_buf_1
xdrive_t3 t3 t3_src vdig 0 sg13g2_buf_1
xdrive_t2 t2 t2_src vdig 0 sg13g2_buf_1
xdrive_t1 t1 t1_src vdig 0 sg13g2_buf_1
xdrive_t0 t0 t0_src vdig 0 sg13g2_buf_1
xdrive_half half half_src vdig 0 sg13g2_buf_1

* integrator held in dump, comparator idle
xdrive_win win 0 vdig 0 sg13g2_buf_1
xdrive_dump dump vdig vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1

* quiet ports
recho_p echo_p echo_ap 50
recho_n echo_n echo_an 50
cblock_p echo_ap 0 20p
cblock_n echo_an 0 20p
rrep_p rep_p 0 50
rrep_n rep_n 0 50

* analog chain of corr_top, the dac outputs through ammeters
xmult vdd 0 ib_mult echo_p echo_n rep_p rep_n vcmi mult_p mult_n corr_mult
xdac vdd 0 ib_dac t5 t4 t3 t2 t1 t0 half dac_p dac_n corr_dac
vsense_p dac_p mult_p 0
vsense_n dac_n mult_n 0
xintg vdd 0 ib_ota mult_p mult_n win dump vcmi vcmo out_p out_n corr_intg
xcomp vdd 0 ib_dac strobe out_p out_n cmp cmp_b corr_comp
ccmp cmp 0 5f
.nodeset v(cmp)=0 v(cmp_b)={vdd}

* estimated routing of corr_top
xwire_mult_p mult_p 0 cparasitic c=30f
xwire_mult_n mult_n 0 cparasitic c=30f
xwire_out_p out_p 0 cparasitic c=20f
xwire_out_n out_n 0 cparasitic c=20f
xwire_vcmi vcmi 0 cparasitic c=40f
xwire_vcmo vcmo 0 cparasitic c=20f
xwire_ib_mult ib_mult 0 cparasitic c=20f
xwire_ib_ota ib_ota 0 cparasitic c=20f
xwire_ib_dac ib_dac 0 cparasitic c=20f

.save i(vsense_p) i(vsense_n) v(mult_p) v(mult_n)

.control
set num_threads=1
@CONTROL@
.endc
.end
