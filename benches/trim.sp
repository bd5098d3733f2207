correlator trim bench: untrimmed and residual offset, and drift of the trimmed output
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice
.include ../circuits/corr_top.spice
.include ../build/stim/trim.inc
.include harness.inc

* search, verilated, because icarus cannot be restarted for the temperature runs
abridge_in [clk_src rstn_src start_src cmp] [d_clk d_rstn d_start d_cmp] sar_in
.model sar_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
asar [d_clk d_rstn d_start d_cmp] [d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_half d_done] sar
.model sar d_cosim simulation="$ROOT/build/rtl/sar_vector.so"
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

.save v(out_p) v(out_n) v(strobe) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(half) v(done)
* trapezoidal steps, and xspice bridges left at the default trtol, take a burst in about 80 s
* of cpu; against trtol 1 they read the aligned output about 5% low
.option reltol=1e-3 xtrtol=7 method=trap
.tran 100p {t_end} 0 2n

.control
* six search bursts, then the residual burst with half off
run
let out_diff = v(out_p) - v(out_n)
meas tran out_first find out_diff when v(strobe)=0.6 rise=1
meas tran out_trimmed find out_diff when v(strobe)=0.6 rise=7
let code = 0
foreach bit t5 t4 t3 t2 t1 t0
  let code = 2*code + (v($bit)[length(v($bit))-1] gt 0.6)
end
let neighbour = code + 1 - 2*(code gt 62)

* vectors stay with the plot of their run, so the held runs read these variables
set trimmed_code = "$&code"
set neighbour_code = "$&neighbour"
set direction = "($&neighbour - $&code)"
set untrimmed = "($&out_first)"
set trimmed = "($&out_trimmed)"

* one burst at the neighbour code (run 0), then the trimmed code at -20 and 85 c (runs 1 and 2)
alter vhold dc=1
foreach run 0 1 2
  let held = $trimmed_code
  if $run = 0
    let held = $neighbour_code
  end
  if $run = 1
    option temp=-20
  end
  if $run = 2
    option temp=85
  end
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    let level = floor(held/weight)
    let held = held - level*weight
    alter vheld$bit dc=$&level
  end
  tran 100p 2.12u 0 2n
  let out_diff = v(out_p) - v(out_n)
  meas tran out_held find out_diff when v(strobe)=0.6 rise=1
  set out_$run = "($&out_held)"
end

let untrimmed_mv_value = abs($untrimmed)*1e3
let residual_mv_value = abs($trimmed)*1e3
let drift_cold = abs($out_1 - $trimmed)
let drift_hot = abs($out_2 - $trimmed)
let drift_mv_value = (drift_cold + drift_hot + abs(drift_cold - drift_hot))/2*1e3
let step_mv_value = ($out_0 - $trimmed)*$direction*1e3
let code_value = $trimmed_code
echo "untrimmed_mv = $&untrimmed_mv_value"
echo "residual_mv = $&residual_mv_value"
echo "drift_mv = $&drift_mv_value"
echo "trim_code = $&code_value"
echo "step_mv = $&step_mv_value"
.endc
.end
