correlator system bench: wake, trim search, aligned, inverted and delayed bursts
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice
.include ../circuits/corr_top.spice
.include ../build/stim/system.inc
.include harness.inc
.include search.inc

.save v(out_p) v(out_n) v(cmp) v(strobe) v(clk_src) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(half) v(done)
* trapezoidal steps, and xspice bridges left at the default trtol, take a burst in 70 to 90 s
* of cpu; against gear steps at reltol 1e-4 and trtol 1 they read one aligned burst about 12% low
.option reltol=1e-3 xtrtol=7 method=trap
.tran 100p {t_end} 0 5n

.control
run
let out_diff = v(out_p) - v(out_n)
rusage time accept totiter rejected

* burst n ends at the n-th rising strobe, and the search takes its decision at the clock edge n + 1
meas tran out_aligned find out_diff when v(strobe)=0.6 rise=7
meas tran out_inverted find out_diff when v(strobe)=0.6 rise=8
meas tran out_delayed find out_diff when v(strobe)=0.6 rise=9
meas tran cmp_aligned find v(cmp) when v(clk_src)=0.6 rise=8
meas tran cmp_inverted find v(cmp) when v(clk_src)=0.6 rise=9
meas tran out_last_search find out_diff when v(strobe)=0.6 rise=6

* final code from the driver outputs
let code = 0
foreach bit t5 t4 t3 t2 t1 t0
  let code = 2*code + (v($bit)[length(v($bit))-1] gt 0.6)
end
let half_final = v(half)[length(v(half))-1] gt 0.6
let done_final = v(done)[length(v(done))-1] gt 0.6

let wrong = (cmp_aligned lt 0.6) + (cmp_inverted gt 0.6) + (done_final lt 0.5)
let aligned_mv_value = out_aligned*1e3
let delayed_mv_value = abs(out_delayed)*1e3
let inverted_mv_value = out_inverted*1e3
let ratio = aligned_mv_value/(delayed_mv_value + 1e-3)
let last_search_mv = out_last_search*1e3

echo "wrong_decisions = $&wrong"
echo "aligned_mv = $&aligned_mv_value"
echo "inverted_mv = $&inverted_mv_value"
echo "delayed_mv = $&delayed_mv_value"
echo "aligned_to_delayed = $&ratio"
echo "trim_code = $&code"
echo "half_after_search = $&half_final"
echo "last_search_mv = $&last_search_mv"

* differential output of the aligned, inverted and delayed bursts for the datasheet, on a 1 ns
* grid from the start of the aligned burst (the last three bursts of 1650 ns each)
let waveform_start = time[length(time)-1] - 3*1650n
set waveform_start = "$&waveform_start"
set tran_plot = $curplot
setplot new
let time = $waveform_start + 1n*vector(4951)
setscale time
let out_diff = interpolate({$tran_plot}.out_diff)
set wr_singlescale
set wr_vecnames
wrdata bursts.csv out_diff
.endc
.end
