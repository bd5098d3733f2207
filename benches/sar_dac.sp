corr_dac output current over all 64 codes with the half cell off and on, for the model's table
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include ROOT/circuits/corr_mult.spice
.include ROOT/circuits/corr_intg.spice

* newton stalls at the default 1 uv on nodes that only leakage holds
.option vntol=1e-5

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* bias
xdrive_en en vdig vdig 0 sg13g2_buf_1
xbias vdd 0 en ib_mult ib_ota ib_dac vcmi vcmo corr_bias

* trim code through standard-cell drivers
* one code every 40 ns, counting down from 63, with the half cell set for the first 20 ns of
* each code and clear for the last 20, so a single operating point serves the whole sweep
vt5 a_t5 0 pulse({vdd} 0 1280n 0.1n 0.1n 1279.9n 2560n)
vt4 a_t4 0 pulse({vdd} 0 640n 0.1n 0.1n 639.9n 1280n)
vt3 a_t3 0 pulse({vdd} 0 320n 0.1n 0.1n 319.9n 640n)
vt2 a_t2 0 pulse({vdd} 0 160n 0.1n 0.1n 159.9n 320n)
vt1 a_t1 0 pulse({vdd} 0 80n 0.1n 0.1n 79.9n 160n)
vt0 a_t0 0 pulse({vdd} 0 40n 0.1n 0.1n 39.9n 80n)
vhalf a_half 0 pulse({vdd} 0 20n 0.1n 0.1n 19.9n 40n)
xdrive_t5 t5 a_t5 vdig 0 sg13g2_buf_1
xdrive_t4 t4 a_t4 vdig 0 sg13g2_buf_1
xdrive_t3 t3 a_t3 vdig 0 sg13g2_buf_1
xdrive_t2 t2 a_t2 vdig 0 sg13g2_buf_1
xdrive_t1 t1 a_t1 vdig 0 sg13g2_buf_1
xdrive_t0 t0 a_t0 vdig 0 sg13g2_buf_1
xdrive_half half a_half vdig 0 sg13g2_buf_1

* integrator held in dump
xdrive_win win 0 vdig 0 sg13g2_buf_1
xdrive_dump dump vdig vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1

* quiet echo and replica ports
rsp echo_p block_p 50
rsn echo_n block_n 50
cbp block_p 0 100p
cbn block_n 0 100p
rrp rep_p 0 50
rrn rep_n 0 50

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

.save i(vsense_p) i(vsense_n)

.control
set num_threads=1
tran 1n 2560n
rusage time accept totiter rejected

* differential current into the multiplier outputs 1 ns before each half cell or code change
let output = i(vsense_p) - i(vsense_n)
let interval = 0
while interval < 64
  let code = 63 - interval
  let t_on = interval*40n + 19n
  let t_off = interval*40n + 39n
  meas tran current_on find output at=$&t_on
  meas tran current_off find output at=$&t_off
  let on_ua = current_on*1e6
  let off_ua = current_off*1e6
  echo "dac_ua $&code 0 $&off_ua"
  echo "dac_ua $&code 1 $&on_ua"
  let interval = interval + 1
end
.endc

.end
