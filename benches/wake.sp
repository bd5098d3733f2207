correlator wake bench: each stage's 1% settling after en rises, with dump held
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice
.include ../circuits/corr_top.spice
.include ../build/stim/wake.inc
.include harness.inc
.include search.inc

.save i(vdd) v(en) v(xtop.vcmi) v(xtop.vcmo) v(xtop.mult_p) v(xtop.mult_n) v(out_p) v(out_n)
.tran 100p 1u 0 2n

.control
run
meas tran enable_at when v(en)=0.6 rise=1

* last time outside a band of 1% of the final value, taken at 1 us
define settled(signal, band) vecmax(time*(abs(signal - signal[length(signal)-1]) gt band))
let supply = -i(vdd)
let mult_cm = (v(xtop.mult_p) + v(xtop.mult_n))/2
let out_cm = (v(out_p) + v(out_n))/2
let out_diff = v(out_p) - v(out_n)
let supply_final = supply[length(supply)-1]
let t_supply = settled(supply, 0.01*supply_final)
let t_vcmi = settled(v(xtop.vcmi), 0.01*0.35)
let t_vcmo = settled(v(xtop.vcmo), 0.01*0.5)
let t_mult_cm = settled(mult_cm, 0.01*0.35)
let t_out_cm = settled(out_cm, 0.01*0.5)
let t_out_diff = settled(out_diff, 1e-3)

* a stage never outside its band counts as settled at the enable edge
define after_enable(t) (t gt enable_at)*(t - enable_at)*1e9
let supply_ns = after_enable(t_supply)
let vcmi_ns = after_enable(t_vcmi)
let vcmo_ns = after_enable(t_vcmo)
let mult_cmfb_ns = after_enable(t_mult_cm)
let ota_cmfb_ns = after_enable(t_out_cm)
let dump_ns = after_enable(t_out_diff)
let stages = vector(6)
let stages[0] = supply_ns
let stages[1] = vcmi_ns
let stages[2] = vcmo_ns
let stages[3] = mult_cmfb_ns
let stages[4] = ota_cmfb_ns
let stages[5] = dump_ns
let ready = vecmax(stages)
echo "supply_ns = $&supply_ns"
echo "vcmi_ns = $&vcmi_ns"
echo "vcmo_ns = $&vcmo_ns"
echo "mult_cmfb_ns = $&mult_cmfb_ns"
echo "ota_cmfb_ns = $&ota_cmfb_ns"
echo "dump_ns = $&dump_ns"
echo "ready_ns = $&ready"

* supply current and common-mode levels for the datasheet, on a 1 ns grid from 20 ns before
* the enable edge to the end of the run
let waveform_start = enable_at - 20n
let waveform_points = floor((time[length(time)-1] - waveform_start)/1n) + 1
let vcmi_level = v(xtop.vcmi)
let vcmo_level = v(xtop.vcmo)
set waveform_start = "$&waveform_start"
set waveform_points = "$&waveform_points"
set tran_plot = $curplot
setplot new
let time = $waveform_start + 1n*vector($waveform_points)
setscale time
let supply = interpolate({$tran_plot}.supply)
let vcmi = interpolate({$tran_plot}.vcmi_level)
let vcmo = interpolate({$tran_plot}.vcmo_level)
let mult_cm = interpolate({$tran_plot}.mult_cm)
let out_cm = interpolate({$tran_plot}.out_cm)
set wr_singlescale
set wr_vecnames
wrdata wake.csv supply vcmi vcmo mult_cm out_cm
.endc
.end
