correlator settings check: an aligned, a delayed and a quiet burst under the system bench's settings, the trim bench's and tight ones
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice
.include ../circuits/corr_top.spice
.include ../build/stim/settings.inc
.include harness.inc

* code 32 held on the trim pins, half low, through the trim bench's pin drivers
vcode_high code_high 0 {vdd}
rdrive_t5 code_high t5 2k
rdrive_t4 0 t4 2k
rdrive_t3 0 t3 2k
rdrive_t2 0 t2 2k
rdrive_t1 0 t1 2k
rdrive_t0 0 t0 2k
rdrive_half 0 half 2k
cdrive_t5 t5 0 5f
cdrive_t4 t4 0 5f
cdrive_t3 t3 0 5f
cdrive_t2 t2 0 5f
cdrive_t1 t1 0 5f
cdrive_t0 t0 0 5f
cdrive_half half 0 5f

.save v(out_p) v(out_n) v(strobe)
.csparam t_end_value={t_end}

.control
let results = vector(9)

* the system bench's trapezoidal steps, the trim bench's gear steps at reltol 1e-3, then gear steps
* at reltol 1e-4 and trtol 1, over the three bursts of the stimulus
foreach setting 0 1 2
  if $setting eq 0
    option reltol=1e-3 xtrtol=7 method=trap
  end
  if $setting eq 1
    option reltol=1e-3 xtrtol=7 method=gear
  end
  if $setting eq 2
    option reltol=1e-4 trtol=1 method=gear
  end
  tran 100p $&t_end_value 0 5n
  rusage time
  let out_diff = v(out_p) - v(out_n)
  meas tran out_aligned find out_diff when v(strobe)=0.6 rise=1
  meas tran out_delayed find out_diff when v(strobe)=0.6 rise=2
  meas tran out_quiet find out_diff when v(strobe)=0.6 rise=3
  let results[3*$setting] = out_aligned*1e3
  let results[3*$setting + 1] = out_delayed*1e3
  let results[3*$setting + 2] = out_quiet*1e3
  set tp = $curplot
  setplot const
  destroy $tp
end

let aligned_long_mv = results[0]
let delayed_long_mv = results[1]
let quiet_long_mv = results[2]
let quiet_trim_mv = results[5]
let aligned_tight_mv = results[6]
let delayed_tight_mv = results[7]
let quiet_tight_mv = results[8]
let aligned_error_pct = 100*(aligned_long_mv - aligned_tight_mv)/aligned_tight_mv
let delayed_error_pct = 100*(delayed_long_mv - delayed_tight_mv)/abs(aligned_tight_mv)
* the quiet burst's offset is small and its error does not scale with it, so it is given in mV
let quiet_long_error_mv = quiet_long_mv - quiet_tight_mv
let quiet_trim_error_mv = quiet_trim_mv - quiet_tight_mv
echo "aligned_long_mv = $&aligned_long_mv"
echo "aligned_tight_mv = $&aligned_tight_mv"
echo "delayed_long_mv = $&delayed_long_mv"
echo "delayed_tight_mv = $&delayed_tight_mv"
echo "aligned_error_pct = $&aligned_error_pct"
echo "delayed_error_pct = $&delayed_error_pct"
echo "quiet_long_mv = $&quiet_long_mv"
echo "quiet_trim_mv = $&quiet_trim_mv"
echo "quiet_tight_mv = $&quiet_tight_mv"
echo "quiet_long_error_mv = $&quiet_long_error_mv"
echo "quiet_trim_error_mv = $&quiet_trim_error_mv"
.endc
.end
