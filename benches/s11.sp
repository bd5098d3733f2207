echo port differential input impedance of corr_mult, biased and loaded as in corr_top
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

* integrator held in dump with its window open, so that r_in ends on summing nodes held at
* vcmi as in a window; the integrator has no dc differential feedback of its own
xdrive_win win vdig vdig 0 sg13g2_buf_1
xdrive_dump dump vdig vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1

* echo port, 100 ohm differential behind dc blocks
vsp src_p 0 dc 0 ac 0.5
vsn src_n 0 dc 0 ac -0.5
rsp src_p block_p 50
rsn src_n block_n 50
cbp block_p probe_p 100p
cbn block_n probe_n 100p
vip probe_p echo_p 0
vin probe_n echo_n 0

* replica port quiet
rrp rep_p 0 50
rrn rep_n 0 50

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

.save v(echo_p) v(echo_n) i(vip) i(vin) i(vsense_mult) v(vcmi)

.control
op
let ib_mult_ua = i(vsense_mult)*1e6
let vcmi_mv = v(vcmi)*1e3
echo "ib_mult_ua = $&ib_mult_ua"
echo "vcmi_mv = $&vcmi_mv"

ac lin 39 3.1e9 5e9
let idiff = (i(vip) - i(vin))/2
let zin = (v(echo_p) - v(echo_n))/idiff
wrdata s11.csv zin

* pin capacitance from the imaginary part of each pin's own admittance under the differential drive
let cap_p = imag(i(vip)/v(echo_p))/(2*pi*frequency)
let cap_n = imag(i(vin)/v(echo_n))/(2*pi*frequency)
let cap_max = vecmax(cap_p)
if vecmax(cap_n) > cap_max
  let cap_max = vecmax(cap_n)
end
let echo_cap_ff = cap_max*1e15
echo "echo_cap_ff = $&echo_cap_ff"
.endc

.end
