corr_dac code steps over all 64 codes, biased and loaded as in corr_top
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice

* newton stalls at the default 1 uv on nodes that only leakage holds, and 10 uv is well under
* reltol on every node a figure reads
.option vntol=1e-5

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* bias
xdrive_en en vdig vdig 0 sg13g2_buf_1
xbias vdd 0 en ib_mult ib_ota ib_dac vcmi vcmo corr_bias
vsense_mult mult_bias ib_mult 0

* trim code through standard-cell drivers
* one code every 20 ns, counting down from 63 with the half cell set in the first interval and
* clear after, so a single operating point serves the whole sweep
vt5 a_t5 0 pulse({vdd} 0 660n 0.1n 0.1n 639.9n 1280n)
vt4 a_t4 0 pulse({vdd} 0 340n 0.1n 0.1n 319.9n 640n)
vt3 a_t3 0 pulse({vdd} 0 180n 0.1n 0.1n 159.9n 320n)
vt2 a_t2 0 pulse({vdd} 0 100n 0.1n 0.1n 79.9n 160n)
vt1 a_t1 0 pulse({vdd} 0 60n 0.1n 0.1n 39.9n 80n)
vt0 a_t0 0 pulse({vdd} 0 40n 0.1n 0.1n 19.9n 40n)
vhalf a_half 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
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
xmult vdd 0 mult_bias echo_p echo_n rep_p rep_n vcmi mult_p mult_n corr_mult
xdac vdd 0 ib_dac t5 t4 t3 t2 t1 t0 half dac_p dac_n corr_dac
vsense_p dac_p mult_p 0
vsense_n dac_n mult_n 0
xintg vdd 0 ib_ota mult_p mult_n win dump vcmi vcmo out_p out_n corr_intg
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

.save i(vsense_p) i(vsense_n) i(vsense_mult) v(vcmi) v(vdd)

.control
tran 1n 1300n
let ib_mult_ua = i(vsense_mult)[0]*1e6
let vcmi_mv = v(vcmi)[0]*1e3
echo "ib_mult_ua = $&ib_mult_ua"
echo "vcmi_mv = $&vcmi_mv"

* output current difference 1 ns before the end of each interval
let output = i(vsense_p) - i(vsense_n)
let current = vector(64)
let interval = 1
while interval < 65
  let t_read = interval*20n + 19n
  meas tran reading find output at=$&t_read
  let current[64 - interval] = reading
  let interval = interval + 1
end
meas tran half_reading find output at=19n

let steps = current[1,63] - current[0,62]
let mean_step = mean(steps)
let step_error = abs(steps - mean_step) / mean_step
let worst = vecmax(step_error)
let midscale = step_error[31]
let lsb = mean_step * 1e6
let half_step = (half_reading - current[63]) / mean_step
echo "worst_step_error_lsb = $&worst"
echo "midscale_step_error_lsb = $&midscale"
echo "lsb_ua = $&lsb"
echo "half_step_lsb = $&half_step"
.endc

.end
