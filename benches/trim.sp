correlator trim bench: untrimmed and residual offset, and drift of the trimmed output
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice
.include ../circuits/corr_top.spice
.include ../build/stim/trim.inc
.include harness.inc

* trim logic, verilated, because icarus cannot be restarted for the temperature runs
* fuses unblown and the fuse override off
vfuse_src fuse_src 0 0
vuse_fuse_src use_fuse_src 0 0
abridge_in [clk_src rstn_src start_src cmp fuse_src fuse_src fuse_src fuse_src fuse_src fuse_src use_fuse_src]
+ [d_clk d_rstn d_start d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_use_fuse] sar_in
.model sar_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
asar [d_clk d_rstn d_start d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_use_fuse]
+ [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_done d_o5 d_o4 d_o3 d_o2 d_o1 d_o0] trim
.model trim d_cosim simulation="$ROOT/build/rtl/sar_vector.so"
abridge_out [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_done] [s_t5 s_t4 s_t3 s_t2 s_t1 s_t0 s_half done] sar_out
.model sar_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* held code for the temperature runs, which restart the search
vhold hold 0 0
vheld5 held5 0 0
vheld4 held4 0 0
vheld3 held3 0 0
vheld2 held2 0 0
vheld1 held1 0 0
vheld0 held0 0 0
bhold_t5 a_t5 0 v=v(hold) > 0.5 ? v(held5)*vdd : v(s_t5)
bhold_t4 a_t4 0 v=v(hold) > 0.5 ? v(held4)*vdd : v(s_t4)
bhold_t3 a_t3 0 v=v(hold) > 0.5 ? v(held3)*vdd : v(s_t3)
bhold_t2 a_t2 0 v=v(hold) > 0.5 ? v(held2)*vdd : v(s_t2)
bhold_t1 a_t1 0 v=v(hold) > 0.5 ? v(held1)*vdd : v(s_t1)
bhold_t0 a_t0 0 v=v(hold) > 0.5 ? v(held0)*vdd : v(s_t0)
bhold_half a_half 0 v=v(hold) > 0.5 ? 0 : v(s_half)

* trim pin drivers
* the code only moves between bursts, so each pin is driven through the output resistance and
* capacitance of a small buffer instead of a standard cell simulated as four transistors
rdrive_t5 a_t5 t5 2k
rdrive_t4 a_t4 t4 2k
rdrive_t3 a_t3 t3 2k
rdrive_t2 a_t2 t2 2k
rdrive_t1 a_t1 t1 2k
rdrive_t0 a_t0 t0 2k
rdrive_half a_half half 2k
cdrive_t5 t5 0 5f
cdrive_t4 t4 0 5f
cdrive_t3 t3 0 5f
cdrive_t2 t2 0 5f
cdrive_t1 t1 0 5f
cdrive_t0 t0 0 5f
cdrive_half half 0 5f

.save v(out_p) v(out_n) v(strobe) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(half) v(done)
* gear steps at reltol 1e-3, with the xspice bridges left at the default trtol, for about a third
* more cpu than trapezoidal steps: against gear steps at reltol 1e-4 and trtol 1 on two mismatch
* samples, trapezoidal steps misread a quiet burst's offset by 8.6 and 12.3 mV, as much as the
* residual limit, and these by 0.4 and 4.0 mV (make settings-check)
.option reltol=1e-3 xtrtol=7 method=gear
.tran 100p {t_end} 0 5n

.control
* six search bursts, then the residual burst with half off
run
rusage time accept totiter rejected
let out_diff = v(out_p) - v(out_n)
meas tran out_first find out_diff when v(strobe)=0.6 rise=1
meas tran out_fifth find out_diff when v(strobe)=0.6 rise=5
meas tran out_sixth find out_diff when v(strobe)=0.6 rise=6
meas tran out_trimmed find out_diff when v(strobe)=0.6 rise=7
meas tran first_strobe when v(strobe)=0.6 rise=1
let code = 0
foreach bit t5 t4 t3 t2 t1 t0
  let code = 2*code + (v($bit)[length(v($bit))-1] gt 0.6)
end

* bursts 5 and 6 try codes one step apart, up when the search kept bit 1 and down when it cleared it
let direction = 2*(v(t1)[length(v(t1))-1] gt 0.6) - 1
let step_mv_value = (out_sixth - out_fifth)*direction*1e3
let untrimmed_mv_value = abs(out_first)*1e3
let residual_mv_value = abs(out_trimmed)*1e3
let held_end = first_strobe + 5n

* vectors stay with the plot of their run, so the held runs read these variables
set trimmed = "($&out_trimmed)"
set held_end = "$&held_end"
echo "untrimmed_mv = $&untrimmed_mv_value"
echo "residual_mv = $&residual_mv_value"
echo "trim_code = $&code"
echo "step_mv = $&step_mv_value"

* the trimmed code at -20 and 85 c, each run a wake and one burst
alter vhold dc=1
let held = code
foreach bit 5 4 3 2 1 0
  let weight = 2^$bit
  let level = floor(held/weight)
  let held = held - level*weight
  alter vheld$bit dc=$&level
end
foreach temperature -20 85
  option temp=$temperature
  tran 100p $held_end 0 5n
  rusage time accept totiter rejected
  let out_diff = v(out_p) - v(out_n)
  meas tran out_held find out_diff when v(strobe)=0.6 rise=1
  if $temperature < 0
    set cold = "($&out_held)"
  else
    set hot = "($&out_held)"
  end
end

let drift_cold = abs($cold - $trimmed)
let drift_hot = abs($hot - $trimmed)
let drift_mv_value = (drift_cold + drift_hot + abs(drift_cold - drift_hot))/2*1e3
echo "drift_mv = $&drift_mv_value"

* worse of the two held outputs
let held_cold = abs($cold)
let held_hot = abs($hot)
let held_mv_value = (held_cold + held_hot + abs(held_cold - held_hot))/2*1e3
echo "held_mv = $&held_mv_value"
.endc
.end
