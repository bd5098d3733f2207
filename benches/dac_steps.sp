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
vt5 a_t5 0 0
vt4 a_t4 0 0
vt3 a_t3 0 0
vt2 a_t2 0 0
vt1 a_t1 0 0
vt0 a_t0 0 0
vhalf a_half 0 0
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
xcomp vdd 0 strobe out_p out_n cmp cmp_b corr_comp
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
let logic = 0
let current = vector(64)
let half_current = 0

op
let logic = v(vdd)
let ib_mult_ua = i(vsense_mult)*1e6
let vcmi_mv = v(vcmi)*1e3
echo "ib_mult_ua = $&ib_mult_ua"
echo "vcmi_mv = $&vcmi_mv"
set tp = $curplot
setplot const
destroy $tp

* code sweep with the half cell off
let code = 0
while code < 64
  let rest = code
  let weight = 32
  foreach bit t5 t4 t3 t2 t1 t0
    let level = floor(rest / weight) * logic
    alter v$bit dc = $&level
    let rest = rest - floor(rest / weight) * weight
    let weight = weight / 2
  end
  op
  let current[code] = i(vsense_p) - i(vsense_n)
  set tp = $curplot
  setplot const
  destroy $tp
  let code = code + 1
end

* half cell on at the last code
alter vhalf dc = $&logic
op
let half_current = i(vsense_p) - i(vsense_n)
set tp = $curplot
setplot const
destroy $tp

let steps = current[1,63] - current[0,62]
let mean_step = mean(steps)
let step_error = abs(steps - mean_step) / mean_step
let worst = vecmax(step_error)
let midscale = step_error[31]
let lsb = mean_step * 1e6
let half_step = (half_current - current[63]) / mean_step
echo "worst_step_error_lsb = $&worst"
echo "midscale_step_error_lsb = $&midscale"
echo "lsb_ua = $&lsb"
echo "half_step_lsb = $&half_step"
.endc

.end
