common-mode kick of the integrator's window gate, with the replica on and the echo quiet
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

* trim code 32 with half set, as the search starts
xdrive_high code_high vdig vdig 0 sg13g2_buf_1
xdrive_low code_low 0 vdig 0 sg13g2_buf_1

* a 20 ns dump, then four 2 ns windows centred on the replica pulses at 25 ns spacing
vdump dumps 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vwin wins 0 pwl(0 0 29n 0 29.05n {vdd} 31n {vdd} 31.05n 0 54n 0 54.05n {vdd} 56n {vdd} 56.05n 0
+ 79n 0 79.05n {vdd} 81n {vdd} 81.05n 0 104n 0 104.05n {vdd} 106n {vdd} 106.05n 0)
xdrive_dump dump dumps vdig 0 sg13g2_buf_1
xdrive_win win wins vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1

* replica, 650 mvpp differential
* the gate is zero more than 1.2 ns from a pulse centre, and its corners make the simulator
* step afresh into each pulse
vgate gate 0 pwl(0 0 28.8n 0 28.81n 1 31.2n 1 31.21n 0 53.8n 0 53.81n 1 56.2n 1 56.21n 0
+ 78.8n 0 78.81n 1 81.2n 1 81.21n 0 103.8n 0 103.81n 1 106.2n 1 106.21n 0)
.param two_sigma_squared={2*0.24n*0.24n} omega={6.283185307179586*4e9}
brp rep_src_p 0 v = 0.1625*v(gate)*(exp(-(time-30n)^2/two_sigma_squared)*cos(omega*(time-30n))
+ + exp(-(time-55n)^2/two_sigma_squared)*cos(omega*(time-55n))
+ + exp(-(time-80n)^2/two_sigma_squared)*cos(omega*(time-80n))
+ + exp(-(time-105n)^2/two_sigma_squared)*cos(omega*(time-105n)))
ern rep_src_n 0 rep_src_p 0 -1
rrp rep_src_p rep_p 50
rrn rep_src_n rep_n 50

* echo port quiet, 50 ohm a side behind dc blocks
rsp echo_p block_p 50
rsn echo_n block_n 50
cbp block_p 0 100p
cbn block_n 0 100p

* analog chain of corr_top
xmult vdd 0 mult_bias echo_p echo_n rep_p rep_n vcmi mult_p mult_n corr_mult
xdac vdd 0 ib_dac code_high code_low code_low code_low code_low code_low code_high mult_p mult_n corr_dac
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

.save v(xintg.sum_p) v(xintg.sum_n) v(vcmi) v(out_p) v(out_n) v(mult_p) v(mult_n) i(vsense_mult)

.control
tran 10p 110n 0 20p
let ib_mult_ua = i(vsense_mult)[0]*1e6
let vcmi_mv = v(vcmi)[0]*1e3
echo "ib_mult_ua = $&ib_mult_ua"
echo "vcmi_mv = $&vcmi_mv"

* excursions from the first window to the end, against vcmi and against the levels held in dump
let sum_cm = (v(xintg.sum_p) + v(xintg.sum_n))/2
let sum_offset = abs(sum_cm - v(vcmi))
let vcmi_offset = abs(v(vcmi) - v(vcmi)[0])
let out_cm = (v(out_p) + v(out_n))/2
let out_offset = abs(out_cm - out_cm[0])
meas tran sum_worst max sum_offset from=28n to=110n
meas tran vcmi_worst max vcmi_offset from=28n to=110n
meas tran out_worst max out_offset from=28n to=110n
let sum_cm_mv = sum_worst*1e3
let vcmi_kick_mv = vcmi_worst*1e3
let out_cm_mv = out_worst*1e3
echo "sum_cm_mv = $&sum_cm_mv"
echo "vcmi_kick_mv = $&vcmi_kick_mv"
echo "out_cm_mv = $&out_cm_mv"

* integrated output after four windows
meas tran out_last find v(out_p) at=110n
meas tran out_last_n find v(out_n) at=110n
let window_out_mv = (out_last - out_last_n)*1e3
echo "window_out_mv = $&window_out_mv"
.endc
.end
