comparator decision time, hold current and kickback, strobed on the integrator outputs as in corr_top
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice

* newton stalls at the default 1 uv on nodes that only leakage holds, and 10 uv is well under
* reltol on every node a figure reads
.option vntol=1e-5

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vsense_comp vdd comp_vdd 0

* bias
xdrive_en en vdig vdig 0 sg13g2_buf_1
xbias vdd 0 en ib_mult ib_ota ib_dac vcmi vcmo corr_bias
vsense_mult mult_bias ib_mult 0

* three bursts, each a 20 ns dump, one window and a 10 ns strobe
* the dac sets the integrated input: code 33 with half set gives +2.5 units a side, code 30
* with half clear -2.5 units, and code 63 with half clear +63.5 units, whose window is set from
* the first burst for about 190 mv
.param long_window=160n
vdump dumps 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0
+ 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0)
vwin wins 0 pwl(0 0 25n 0 25.1n {vdd} 65n {vdd} 65.1n 0 115n 0 115.1n {vdd} 155n {vdd} 155.1n 0
+ 205n 0 205.1n {vdd} {205n+long_window} {vdd} {205.1n+long_window} 0)
vstrobe strobes 0 pwl(0 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0
+ {215n+long_window} 0 {215.1n+long_window} {vdd} {225n+long_window} {vdd} {225.1n+long_window} 0)
vcode_top a_top 0 pwl(0 {vdd} 92n {vdd} 92.1n 0 182n 0 182.1n {vdd})
vcode_middle a_middle 0 pwl(0 0 92n 0 92.1n {vdd})
vcode_bottom a_bottom 0 pwl(0 {vdd} 92n {vdd} 92.1n 0 182n 0 182.1n {vdd})
vcode_half a_half 0 pwl(0 {vdd} 92n {vdd} 92.1n 0)
xdrive_dump dump dumps vdig 0 sg13g2_buf_1
xdrive_win win wins vdig 0 sg13g2_buf_1
xdrive_strobe strobe strobes vdig 0 sg13g2_buf_1
xdrive_top code_top a_top vdig 0 sg13g2_buf_1
xdrive_middle code_middle a_middle vdig 0 sg13g2_buf_1
xdrive_bottom code_bottom a_bottom vdig 0 sg13g2_buf_1
xdrive_half half a_half vdig 0 sg13g2_buf_1

* quiet echo and replica ports
rsp echo_p block_p 50
rsn echo_n block_n 50
cbp block_p 0 100p
cbn block_n 0 100p
rrp rep_p 0 50
rrn rep_n 0 50

* analog chain of corr_top
xmult vdd 0 mult_bias echo_p echo_n rep_p rep_n vcmi mult_p mult_n corr_mult
xdac vdd 0 ib_dac code_top code_middle code_middle code_middle code_middle code_bottom half mult_p mult_n corr_dac
xintg vdd 0 ib_ota mult_p mult_n win dump vcmi vcmo out_p out_n corr_intg
xcomp comp_vdd 0 ib_dac strobe out_p out_n cmp cmp_b corr_comp
ccmp cmp 0 5f
* the latch holds its state while the strobe is low, and a nodeset still left it balanced at
* the operating point, so it is held low there and the first decision is a rising one
.ic v(cmp)=0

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

.save v(strobe) v(cmp) v(out_p) v(out_n) v(vcmi) i(vsense_comp) i(vsense_mult)
.control
let long_window = 0

* first burst alone, for the slope of the output against the dac current
tran 20p 74.9n 0 0.5n
let first = v(out_p)[length(time) - 1] - v(out_n)[length(time) - 1]
let long_window = 0.2*40n*2.5/(63.5*first)
if long_window gt 600n
  let long_window = 600n
end
if long_window lt 40n
  let long_window = 40n
end
set tp = $curplot
setplot const
destroy $tp
alterparam long_window = $&long_window
reset

let t_stop = 330n + long_window
tran 20p $&t_stop 0 0.5n
let ib_mult_ua = i(vsense_mult)[0]*1e6
let vcmi_mv = v(vcmi)[0]*1e3
echo "ib_mult_ua = $&ib_mult_ua"
echo "vcmi_mv = $&vcmi_mv"

let vhalf = v(strobe)[0] + 0.5*(vecmax(v(strobe)) - v(strobe)[0])
let vd = v(out_p) - v(out_n)
let edges = vector(6)
let held = vector(3)
let decided = vector(3)
let kicks = vector(6)

* strobe edges, the input held before each and the latch state before each falling edge
let burst = 0
while burst < 3
  let count = burst + 1
  meas tran t_rise when v(strobe)=vhalf rise=$&count
  meas tran t_fall when v(strobe)=vhalf fall=$&count
  let edges[2*burst] = t_rise
  let edges[2*burst + 1] = t_fall
  let t_before = t_rise - 0.1n
  let t_read = t_fall - 1n
  meas tran input find vd at=$&t_before
  meas tran state find v(cmp) at=$&t_read
  let held[burst] = input*1e3
  let decided[burst] = state gt vhalf
  let burst = burst + 1
end

* kickback, the largest change of the output difference within 3 ns after each edge
let edge = 0
while edge < 6
  let t_edge = edges[edge]
  let t_before = t_edge - 20p
  let t_end = t_edge + 3n
  meas tran base find vd at=$&t_before
  meas tran high max vd from=$&t_edge to=$&t_end
  meas tran low min vd from=$&t_edge to=$&t_end
  let kicks[edge] = 1e3*(0.5*(high - low + abs(high + low - 2*base)))
  let edge = edge + 1
end

* decision times of the two small inputs
let start = edges[0]
meas tran t_up when v(cmp)=vhalf td=$&start rise=1
let start = edges[2]
meas tran t_down when v(cmp)=vhalf td=$&start fall=1
let first_ns = (t_up - edges[0])*1e9
let second_ns = (t_down - edges[2])*1e9
let decision_ns = max(first_ns, second_ns)

* the strobe's own kick leaves the integrator's output common mode recovering for tens of ns,
* and its slope through the input pair's gate capacitance would read as supply current
let t_hold = 310n + long_window
meas tran i_hold avg i(vsense_comp) from=$&t_hold to=$&t_stop
let hold_na = abs(i_hold)*1e9
let wrong = (decided[0] eq 0) + (decided[1] eq 1) + (decided[2] eq 0)

let input_positive_mv = held[0]
let input_negative_mv = held[1]
let input_large_mv = held[2]
let kickback_small_mv = vecmax(kicks[0,3])
let kickback_large_mv = vecmax(kicks[4,5])
let kickback_mv = vecmax(kicks)
let decision_large = decided[2]
echo "input_positive_mv = $&input_positive_mv"
echo "input_negative_mv = $&input_negative_mv"
echo "input_large_mv = $&input_large_mv"
echo "decision_ns = $&decision_ns"
echo "hold_na = $&hold_na"
echo "wrong_decisions = $&wrong"
echo "decision_large = $&decision_large"
echo "kickback_small_mv = $&kickback_small_mv"
echo "kickback_large_mv = $&kickback_large_mv"
echo "kickback_mv = $&kickback_mv"
.endc
.end
