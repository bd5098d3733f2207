comparator threshold in place, on the integrator outputs of corr_top, 5 ns after a window
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice
.include ../circuits/corr_top.spice

* macro first, so that sample n is the same die as in the harness benches
xtop vdd 0 en echo_p echo_n rep_p rep_n win dump strobe t5 t4 t3 t2 t1 t0 half cmp out_p out_n corr_top
ccmp_load cmp 0 5f
.nodeset v(cmp)=0

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* quiet ports behind their source resistance
recho_p echo_p echo_ac_p 50
recho_n echo_n echo_ac_n 50
cecho_p echo_ac_p 0 20p
cecho_n echo_ac_n 0 20p
rrep_p rep_p 0 50
rrep_n rep_n 0 50

* one burst: a dump, one window of win_len, and the strobe 5 ns after it, as after the 64th window
.param win_len=128n
ven en_src 0 {vdd}
vdump dump_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vwin win_src 0 pwl(0 0 25n 0 25.1n {vdd} {25n+win_len} {vdd} {25.1n+win_len} 0)
vstrobe strobe_src 0 pwl(0 0 {30n+win_len} 0 {30.1n+win_len} {vdd})
xdrive_en en en_src vdig 0 sg13g2_buf_1
xdrive_win win win_src vdig 0 sg13g2_buf_1
xdrive_dump dump dump_src vdig 0 sg13g2_buf_1
xdrive_strobe strobe strobe_src vdig 0 sg13g2_buf_1

* trim pins through the output resistance and capacitance of a small buffer, as in the trim bench
vcode5 a_t5 0 0
vcode4 a_t4 0 0
vcode3 a_t3 0 0
vcode2 a_t2 0 0
vcode1 a_t1 0 0
vcode0 a_t0 0 0
vcodeh a_half 0 0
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

.save v(out_p) v(out_n) v(cmp) v(strobe)

* at the default 1 uv the time step collapsed on the win gate's inner node in one mismatch sample
* at fast_hot, and 10 uv is well under reltol on every node a figure reads
.option reltol=1e-4 method=gear vntol=1e-5
.control
set num_threads=1
let base_len = 128n
let short_len = 8n
let vdd_level = @vdd[dc]

* runs 0 to 6 search the 127 dac levels at the full window. level k is k/2 lsb above code 0, since
* the half cell takes half an lsb off the code above it. run 7 repeats the upper level with a short
* window, for the part of the held input that does not grow with the window (the dump release).
* runs 8 to 10 then set inputs inside the bracket by the window length at one of the two levels.
let k_low = 0
let k_high = 126
let v_low = -1
let v_high = 1
let v_low_full = -1
let v_high_full = 1
let v_short = 0
let step = 0
while step lt 11
  let length = base_len
  if step lt 7
    let level = floor((k_low + k_high)/2)
  end
  if step eq 7
    let level = k_high
    let length = short_len
  end
  if step gt 7
    let target = (v_low + v_high)/2
    let level = k_high
    let length = short_len + (target - v_short)*(base_len - short_len)/(v_high_full - v_short)
    if (length lt short_len) or (length gt 2.5*base_len)
      let level = k_low
      let length = short_len + (target - v_short)*(base_len - short_len)/(v_low_full - v_short)
    end
    if (length lt short_len) or (length gt 2.5*base_len)
      let level = k_high
      let length = base_len
    end
  end
  alterparam win_len = $&length
  reset
  let code = floor((level + 1)/2)
  let halfbit = 2*code - level
  foreach bit 5 4 3 2 1 0
    let weight = 2^$bit
    let drive = vdd_level*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter vcode$bit dc = $&drive
  end
  let drive = vdd_level*halfbit
  alter vcodeh dc = $&drive
  let t_stop = 36n + length
  tran 20p $&t_stop 0 0.5n
  let t_before = 29.95n + length
  let t_read = t_stop - 0.2n
  meas tran input_p find v(out_p) at=$&t_before
  meas tran input_n find v(out_n) at=$&t_before
  meas tran state find v(cmp) at=$&t_read
  let input = input_p - input_n
  let high = state gt vdd_level/2
  if step lt 7
    if high
      let k_high = level
      let v_high_full = input
    else
      let k_low = level
      let v_low_full = input
    end
  end
  if step eq 7
    let v_short = input
  end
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
  echo "run $&step level $&level window $&length input_mv $&input_mv high $&high"
  set tp = $curplot
  setplot const
  destroy $tp
  let step = step + 1
end

* a later run decided against an earlier one where the bracket comes out negative
let threshold_mv = (v_low + v_high)/2*1e3
let bracket_mv = (v_high - v_low)*1e3
echo "comp_threshold_mv = $&threshold_mv"
echo "threshold_bracket_mv = $&bracket_mv"
.endc
.end
