input offsets of the ota and the comparator, read in place on the analog chain of corr_top
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice

* newton stalls at the default 1 uv on nodes that only leakage holds, and 10 uv is well under
* reltol on every node a figure reads
.option vntol=1e-5

* dump until 10 ns and hold until 30 ns, when the window opens at trim level 0 and lowers the
* outputs. the level steps to 126 at t_switch and raises them until the window closes at t_close.
* the strobe rises at t_strobe.
.param t_switch=40n t_close=56n t_strobe=86n

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* bias
xdrive_en en vdig vdig 0 sg13g2_buf_1
xbias vdd 0 en ib_mult ib_ota ib_dac vcmi vcmo corr_bias

* logic
vdump dump_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vwin win_src 0 pwl(0 0 30n 0 30.05n {vdd} {t_close} {vdd} {t_close+50p} 0)
vstrobe strobe_src 0 pwl(0 0 {t_strobe} 0 {t_strobe+50p} {vdd})
xdrive_dump dump dump_src vdig 0 sg13g2_buf_1
xdrive_win win win_src vdig 0 sg13g2_buf_1
xdrive_strobe strobe strobe_src vdig 0 sg13g2_buf_1

* trim pins
vcode code_src 0 pwl(0 0 {t_switch} 0 {t_switch+50p} {vdd})
xdrive_t5 t5 code_src vdig 0 sg13g2_buf_1
xdrive_t4 t4 code_src vdig 0 sg13g2_buf_1
xdrive_t3 t3 code_src vdig 0 sg13g2_buf_1
xdrive_t2 t2 code_src vdig 0 sg13g2_buf_1
xdrive_t1 t1 code_src vdig 0 sg13g2_buf_1
xdrive_t0 t0 code_src vdig 0 sg13g2_buf_1
xdrive_half half 0 vdig 0 sg13g2_buf_1

* quiet echo and replica ports
rsp echo_p block_p 50
rsn echo_n block_n 50
cbp block_p 0 100p
cbn block_n 0 100p
rrp rep_p 0 50
rrn rep_n 0 50

* analog chain of corr_top
xmult vdd 0 ib_mult echo_p echo_n rep_p rep_n vcmi mult_p mult_n corr_mult
xdac vdd 0 ib_dac t5 t4 t3 t2 t1 t0 half mult_p mult_n corr_dac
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
xwire_win win 0 cparasitic c=20f
xwire_dump dump 0 cparasitic c=20f
xwire_strobe strobe 0 cparasitic c=20f

.save v(vdd) v(xintg.sum_p) v(xintg.sum_n) v(out_p) v(out_n) v(cmp)
.save v(vdd) v(xintg.sum_p) v(xintg.sum_n) v(out_p) v(out_n) v(cmp)
.control
set num_threads=1
let vdd_level = @vdd[dc]

* the comparator is judged on a settled input: the strobe comes 30 ns after the last window,
* when the summing nodes and the preamplifier's load have settled to 1%, and its decision is
* read 5 ns later
let settle = 30n
let span = 2.5e-3
let v_low = -1
let v_high = 1

* first run: the ota's offset, the output slopes at level 0 and level 126, and one decision
* in hold only c_f closes the loop, so 20 ns after the dump the summing nodes' difference is the
* input that holds the outputs where they are, within 1/gain of the offset
tran 20p 91n 0 4n
meas tran sum_hold_p find v(xintg.sum_p) at=29.5n
meas tran sum_hold_n find v(xintg.sum_n) at=29.5n
let ota_offset_mv = (sum_hold_p - sum_hold_n)*1e3
echo "ota_offset_mv = $&ota_offset_mv"
meas tran start_p find v(out_p) at=30n
meas tran start_n find v(out_n) at=30n
meas tran low_a_p find v(out_p) at=34n
meas tran low_a_n find v(out_n) at=34n
meas tran low_b_p find v(out_p) at=40n
meas tran low_b_n find v(out_n) at=40n
meas tran high_a_p find v(out_p) at=48n
meas tran high_a_n find v(out_n) at=48n
meas tran high_b_p find v(out_p) at=56n
meas tran high_b_n find v(out_n) at=56n
meas tran input_p find v(out_p) at=86n
meas tran input_n find v(out_n) at=86n
meas tran state find v(cmp) at=90.9n
let slope_low_v_us = ((low_b_p - low_b_n) - (low_a_p - low_a_n))/6n*1e-6
let slope_high_v_us = ((high_b_p - high_b_n) - (high_a_p - high_a_n))/8n*1e-6
echo "slope_low_v_us = $&slope_low_v_us"
echo "slope_high_v_us = $&slope_high_v_us"

* a reset leaves a run's plot out of reach of the next, so the search keeps its state in const
set run = $curplot
setplot const
let start = {$run}.start_p - {$run}.start_n
let slope_low = {$run}.slope_low_v_us*1e6
let slope_high = {$run}.slope_high_v_us*1e6
let input = {$run}.input_p - {$run}.input_n
let high = {$run}.state gt vdd_level/2
destroy $run
if high
  let v_high = input
else
  let v_low = input
end

* comparator: the further runs share the time at level 0, which takes the outputs below the span,
* and differ only in the time at level 126, in which the landing is nearly linear. the first of
* them takes its line from the first run's slopes and landing, and the others from the last two.
let usable = (slope_low lt 0) & (slope_high gt 0)
let offset = input - start - slope_low*10n - slope_high*16n
let lowest = -span - 2n*slope_high
let lower_length = (lowest - start)/slope_low
if lower_length lt 2n
  let lower_length = 2n
end
let line_slope = slope_high
let line_base = start + slope_low*lower_length + offset
let last_length = 0
let last_input = 0
let step = 0
while usable & (step lt 5)
  let lower = v_low
  if lower lt -span
    let lower = -span
  end
  let upper = v_high
  if upper gt span
    let upper = span
  end
  let target = (lower + upper)/2
  let length = (target - line_base)/line_slope
  if length lt 1n
    let length = 1n
  end
  if length gt 60n
    let length = 60n
  end
  let t_switch = 30n + lower_length
  let t_close = t_switch + length
  let t_strobe = t_close + settle
  let t_read = t_strobe + 4.9n
  let t_stop = t_strobe + 5n
  alterparam t_switch = $&t_switch
  alterparam t_close = $&t_close
  alterparam t_strobe = $&t_strobe
  reset
  tran 20p $&t_stop 0 4n
  meas tran input_p find v(out_p) at=$&t_strobe
  meas tran input_n find v(out_n) at=$&t_strobe
  meas tran state find v(cmp) at=$&t_read
  set run = $curplot
  setplot const
  let input = {$run}.input_p - {$run}.input_n
  let high = {$run}.state gt vdd_level/2
  destroy $run
  if step gt 0
    if abs(length - last_length) gt 10p
      let line_slope = (input - last_input)/(length - last_length)
    end
  end
  if line_slope lt slope_high/4
    let line_slope = slope_high
  end
  let line_base = input - line_slope*length
  let last_length = length
  let last_input = input
  if high
    if input lt v_high
      let v_high = input
    end
  else
    if input gt v_low
      let v_low = input
    end
  end
  let input_mv = input*1e3
  echo "run $&step window $&length input_mv $&input_mv high $&high"
  let step = step + 1
end

* a search that never saw both decisions, or saw them out of order, gives no threshold
let bracket_mv = (v_high - v_low)*1e3
echo "bracket_mv = $&bracket_mv"
if usable & (v_low gt -1) & (v_high lt 1) & (bracket_mv gt 0)
  let comp_offset_mv = (v_low + v_high)/2*1e3
  echo "comp_offset_mv = $&comp_offset_mv"
else
  echo "the search found no comparator threshold within 2.5 mv of zero"
end
.endc
.end
