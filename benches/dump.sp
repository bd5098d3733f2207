integrator dump residue from full scale, biased and loaded as in corr_top
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice

* newton stalls at the default 1 uv on nodes that only leakage holds, and 10 uv is well under
* reltol on every node a figure reads
.option vntol=1e-5

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vsense_intg vdd intg_vdd 0

* bias
xdrive_en en vdig vdig 0 sg13g2_buf_1
xbias vdd 0 en ib_mult ib_ota ib_dac vcmi vcmo corr_bias
vsense_mult mult_bias ib_mult 0

* trim code 63, half clear
xdrive_high code_high vdig vdig 0 sg13g2_buf_1
xdrive_low code_low 0 vdig 0 sg13g2_buf_1

* dump, window, dump again, release at 660 ns
* the dac at its top code drives the multiplier outputs apart, and the window is long enough
* to take the integrator to full scale
vwin wina 0 pwl(0 0 25n 0 25.1n {vdd} 625n {vdd} 625.1n 0)
vwinh wins wina dc 0
xdrive_win win wins vdig 0 sg13g2_buf_1
vdump dumps 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 640n 0 640.1n {vdd} 660n {vdd} 660.1n 0)
xdrive_dump dump dumps vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1

* quiet echo and replica ports
rsp echo_p block_p 50
rsn echo_n block_n 50
cbp block_p 0 100p
cbn block_n 0 100p
rrp rep_p 0 50
rrn rep_n 0 50

* analog chain of corr_top
xmult vdd 0 mult_bias echo_p echo_n rep_p rep_n vcmi mult_p mult_n corr_mult
xdac vdd 0 ib_dac code_high code_high code_high code_high code_high code_high code_low mult_p mult_n corr_dac
xintg intg_vdd 0 ib_ota mult_p mult_n win dump vcmi vcmo out_p out_n corr_intg
xcomp vdd 0 ib_dac strobe out_p out_n cmp cmp_b corr_comp
ccmp cmp 0 5f
* the latch holds its state while the strobe is low, and a guess for it helps the operating
* point, which otherwise often fell back to a transient one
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

.save v(out_p) v(out_n) v(vdd) v(vcmi) i(vsense_intg) i(vsense_mult)
.control
op
let ib_mult_ua = i(vsense_mult)*1e6
let vcmi_mv = v(vcmi)*1e3
echo "ib_mult_ua = $&ib_mult_ua"
echo "vcmi_mv = $&vcmi_mv"

tran 50p 675n
let vout = v(out_p)-v(out_n)
meas tran full_scale find vout at=635n
meas tran left find vout at=662n
meas tran idd avg i(vsense_intg) from=300n to=320n
let fullscale_mv = full_scale*1e3
let residue_mv = abs(left)*1e3
let intg_ua = idd*1e6
echo "fullscale_mv = $&fullscale_mv"
echo "residue_mv = $&residue_mv"
echo "supply_ua = $&intg_ua"

* switch resistance from the channel conductance with both controls high
let vdd_now = v(vdd)[0]
set pv = $curplot
alter vwinh dc = {$pv}.vdd_now
op
let ron_dump_out_ohm = 1/(@n.xintg.xmon.nsg13_lv_nmos[gds] + @n.xintg.xmop.nsg13_lv_pmos[gds])
let ron_dump_sum_ohm = 1/@n.xintg.xmsp.nsg13_lv_nmos[gds]
let ron_win_ohm = 1/@n.xintg.xmgp.nsg13_lv_nmos[gds]
echo "ron_dump_out_ohm = $&ron_dump_out_ohm"
echo "ron_dump_sum_ohm = $&ron_dump_sum_ohm"
echo "ron_win_ohm = $&ron_win_ohm"
.endc
.end
