integrator and ota loop gains, biased and loaded as in corr_top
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

* logic
vwin wins 0 {vdd}
xdrive_win win wins vdig 0 sg13g2_buf_1
vdump dumps 0 0
xdrive_dump dump dumps vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1

* quiet echo and replica ports
rsp echo_p block_p 50
rsn echo_n block_n 50
cbp block_p 0 100p
cbn block_n 0 100p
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

* each loop is broken by middlebrook double injection (a series voltage, then a
* shunt current) across the small gate resistor that splits the ota input net
* (differential, both sides in antiphase) or the cmfb sense net (common mode);
* the sources carry no dc, so the operating point is that of the closed loop
vinjp xintg.xota.gp xintg.sum_p dc 0 ac 0
vinjn xintg.xota.gn xintg.sum_n dc 0 ac 0 180
iinjp 0 xintg.sum_p dc 0 ac 0
iinjn 0 xintg.sum_n dc 0 ac 0 180
vinjc xintg.xota.cms xintg.xota.cm dc 0 ac 0
iinjc 0 xintg.xota.cm dc 0 ac 0

* only c_f holds the summing nodes between windows, so a dc solution would let leakage place
* them (0.65 v at slow_cold in hold, which starves the input pair's tail). the inductors hold them
* at vcmi for dc only, as the charge on c_f does, and carry no signal above 1 khz
lholdp xintg.sum_p vcmi 1e6
lholdn xintg.sum_n vcmi 1e6

.control
op
let vdd_now = v(vdd)
let ib_mult_ua = i(vsense_mult)*1e6
let vcmi_mv = v(vcmi)*1e3
echo "ib_mult_ua = $&ib_mult_ua"
echo "vcmi_mv = $&vcmi_mv"
set pd = $curplot

* differential, win high
alter vinjp acmag = 1
alter vinjn acmag = 1
ac dec 20 1e6 10e9
let tv = -(v(xintg.sum_p)-v(xintg.sum_n))/(v(xintg.xota.gp)-v(xintg.xota.gn))
set pv = $curplot
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 20 1e6 10e9
let ti = -1/i(vinjp) - 1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
wrdata integrate.csv t
let tm = mag(t)
meas ac f_dm when tm=1 cross=last
let integrate_ugf_mhz = f_dm/1e6
echo "integrate_ugf_mhz = $&integrate_ugf_mhz"
alter iinjp acmag = 0
alter iinjn acmag = 0

* ota gain at 10 hz
alter vinjp acmag = 1
alter vinjn acmag = 1
ac lin 1 10 10
let a_ota = mag((v(out_p)-v(out_n))/(v(xintg.xota.gp)-v(xintg.xota.gn)))
let ota_gain_db = 20*log10(a_ota)
echo "ota_gain_db = $&ota_gain_db"
alter vinjp acmag = 0
alter vinjn acmag = 0

* common mode, win high
alter vinjc acmag = 1
ac dec 20 1e3 10e9
let tv = -v(xintg.xota.cm)/v(xintg.xota.cms)
set pv = $curplot
alter vinjc acmag = 0
alter iinjc acmag = 1
ac dec 20 1e3 10e9
let ti = -1/i(vinjc) - 1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
wrdata cmfb_integrate.csv t
let tm = mag(t)
meas ac f_cmi when tm=1 cross=last
let cmfb_integrate_ugf_mhz = f_cmi/1e6
echo "cmfb_integrate_ugf_mhz = $&cmfb_integrate_ugf_mhz"
alter iinjc acmag = 0

* common mode, hold (win and dump low)
alter vwin dc = 0
alter vinjc acmag = 1
ac dec 20 1e3 10e9
let tv = -v(xintg.xota.cm)/v(xintg.xota.cms)
set pv = $curplot
alter vinjc acmag = 0
alter iinjc acmag = 1
ac dec 20 1e3 10e9
let ti = -1/i(vinjc) - 1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
wrdata cmfb_hold.csv t
let tm = mag(t)
meas ac f_cmh when tm=1 cross=last
let cmfb_hold_ugf_mhz = f_cmh/1e6
echo "cmfb_hold_ugf_mhz = $&cmfb_hold_ugf_mhz"
alter iinjc acmag = 0

* common mode, dump high
alter vdump dc = {$pd}.vdd_now
alter vinjc acmag = 1
ac dec 20 1e3 10e9
let tv = -v(xintg.xota.cm)/v(xintg.xota.cms)
set pv = $curplot
alter vinjc acmag = 0
alter iinjc acmag = 1
ac dec 20 1e3 10e9
let ti = -1/i(vinjc) - 1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
wrdata cmfb_dump.csv t
let tm = mag(t)
meas ac f_cmd when tm=1 cross=last
let cmfb_dump_ugf_mhz = f_cmd/1e6
echo "cmfb_dump_ugf_mhz = $&cmfb_dump_ugf_mhz"

.endc
.end
