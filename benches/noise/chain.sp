noise of the multiplier, integrator and comparator preamplifier of corr_top in .noise at fixed states
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/corr_mult.spice
.include @ROOT@/circuits/corr_intg.spice

* newton stalls at the default 1 uv on nodes that only leakage holds
.option vntol=1e-5

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* bias
xdrive_en en vdig vdig 0 sg13g2_buf_1
xbias vdd 0 en ib_mult ib_ota ib_dac vcmi vcmo corr_bias
vsense_mult mult_bias ib_mult 0

* trim code 32 with half set, as the search starts
xdrive_high code_high vdig vdig 0 sg13g2_buf_1
xdrive_low code_low 0 vdig 0 sg13g2_buf_1

* window open, dump and strobe low
xdrive_win win vdig vdig 0 sg13g2_buf_1
xdrive_dump dump 0 vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1

* echo port, 50 ohm a side behind dc blocks, and the .noise input
vecho echo_src 0 dc 0 ac 0
eecho_n echo_src_n 0 echo_src 0 -1
recho_p echo_src echo_ap 50
recho_n echo_src_n echo_an 50
cblock_p echo_ap echo_p 20p
cblock_n echo_an echo_n 20p

* replica port quiet behind 50 ohm a side, driven only to read the replica's swing at the quad gates
vrep rep_src 0 dc 0 ac 0
erep_n rep_src_n 0 rep_src 0 -1
rrep_p rep_src rep_p 50
rrep_n rep_src_n rep_n 50

* quad state
* the replica reaches the quad gates only through the coupling capacitors, so a static state is
* set by a dc current into each gate through its bias resistor. an ideal current source adds
* neither noise nor admittance.
isteer_p 0 xmult.xcore.@GATE_P@ dc 0
isteer_n xmult.xcore.@GATE_N@ 0 dc 0

* analog chain of corr_top
* vintg_in and vcomp_in carry no dc. the first reads the integrator's gain, and the second is the
* .noise input of the preamplifier run.
xmult vdd 0 mult_bias echo_p echo_n rep_p rep_n vcmi mult_p mult_n corr_mult
xdac vdd 0 ib_dac code_high code_low code_low code_low code_low code_low code_high mult_p mult_n corr_dac
xintg vdd 0 ib_ota mult_p_intg mult_n win dump vcmi vcmo out_p out_n corr_intg
vintg_in mult_p mult_p_intg dc 0 ac 0
vcomp_in out_p comp_p dc 0 ac 0
xcomp vdd 0 ib_dac strobe comp_p out_n cmp cmp_b corr_comp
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
xwire_win win 0 cparasitic c=20f
xwire_dump dump 0 cparasitic c=20f
xwire_strobe strobe 0 cparasitic c=20f

.control
set num_threads=1
set filetype=ascii
@CONTROL@
.endc
.end
