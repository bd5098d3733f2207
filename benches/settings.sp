correlator settings check: one aligned and one delayed burst under the long benches' settings and under tight ones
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

.control
let results = vector(4)

* the system and trim benches' settings, then gear steps at reltol 1e-4 and trtol 1, over the 3.6 us
* of the stimulus
foreach setting 0 1
  if $setting eq 0
    option reltol=1e-3 xtrtol=7 method=trap
  else
    option reltol=1e-4 trtol=1 method=gear
  end
  tran 100p 3.6u 0 5n
  rusage time
  let out_diff = v(out_p) - v(out_n)
  meas tran out_aligned find out_diff when v(strobe)=0.6 rise=1
  meas tran out_delayed find out_diff when v(strobe)=0.6 rise=2
  let results[2*$setting] = out_aligned*1e3
  let results[2*$setting + 1] = out_delayed*1e3
  set tp = $curplot
  setplot const
  destroy $tp
end

let aligned_long_mv = results[0]
let delayed_long_mv = results[1]
let aligned_tight_mv = results[2]
let delayed_tight_mv = results[3]
let aligned_error_pct = 100*(aligned_long_mv - aligned_tight_mv)/aligned_tight_mv
let delayed_error_pct = 100*(delayed_long_mv - delayed_tight_mv)/abs(aligned_tight_mv)
echo "aligned_long_mv = $&aligned_long_mv"
echo "aligned_tight_mv = $&aligned_tight_mv"
echo "delayed_long_mv = $&delayed_long_mv"
echo "delayed_tight_mv = $&delayed_tight_mv"
echo "aligned_error_pct = $&aligned_error_pct"
echo "delayed_error_pct = $&delayed_error_pct"
.endc
.end
