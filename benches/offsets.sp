input offsets of the ota and the comparator, biased and loaded as in corr_top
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
vsense_ota ota_bias ib_ota 0

* integrator between windows, its inputs at vcmi as the multiplier outputs are
xdrive_win win 0 vdig 0 sg13g2_buf_1
xdrive_dump dump 0 vdig 0 sg13g2_buf_1
xintg vdd 0 ota_bias vcmi vcmi win dump vcmi vcmo out_p out_n corr_intg

* ota in unity-gain differential feedback
* the controlled sources hold the summing nodes' common mode at vcmi while their difference
* follows minus the output difference plus vset, so the output difference is vset less the
* ota's offset, and with vset at zero the summing nodes' difference is the input that gives
* zero output, to within 1/gain
ecm cm_ref 0 vcmi 0 1
vsetp setp cm_ref dc 0
vsetn setn cm_ref dc 0
einp xintg.sum_p setp out_n out_p 0.5
einn xintg.sum_n setn out_p out_n 0.5

* comparator on the integrator outputs, one strobe a run
vclk clk_src 0 pwl(0 0 1n 0 1.05n {vdd})
xdrive_strobe strobe clk_src vdig 0 sg13g2_buf_1
xcomp vdd 0 ib_dac strobe out_p out_n cmp cmp_b corr_comp
ccmp cmp 0 5f

* the dac's reference diode carries the comparator's bias line, as in corr_top; its outputs sink
* into a fixed level here, since the integrator's inputs are held at vcmi
xdac vdd 0 ib_dac 0 0 0 0 0 0 0 dac_out dac_out corr_dac
vdac_out dac_out 0 {0.35}
* the latch holds its state while the strobe is low, and a guess for it helps the operating
* point, which otherwise often fell back to a transient one
.nodeset v(cmp)=0 v(cmp_b)={vdd}

* estimated routing of corr_top
xwire_out_p out_p 0 cparasitic c=20f
xwire_out_n out_n 0 cparasitic c=20f
xwire_vcmi vcmi 0 cparasitic c=40f
xwire_vcmo vcmo 0 cparasitic c=20f
xwire_ib_ota ib_ota 0 cparasitic c=20f
xwire_strobe strobe 0 cparasitic c=20f

.save i(vsense_ota) v(vdd) v(vcmi) v(vcmo) v(xintg.sum_p) v(xintg.sum_n) v(out_p) v(out_n) v(cmp)
.control
let lo = -0.032
let hi = 0.032
let lo_input = lo
let hi_input = hi
let step = 0
let vset = 0
let half_set = 0

op
let ib_ota_ua = i(vsense_ota)*1e6
let vcmi_mv = v(vcmi)*1e3
let vcmo_mv = v(vcmo)*1e3
echo "ib_ota_ua = $&ib_ota_ua"
echo "vcmi_mv = $&vcmi_mv"
echo "vcmo_mv = $&vcmo_mv"

* signed, so that the mismatch run's sigma is that of the offset
let ota_offset_mv = (v(xintg.sum_p) - v(xintg.sum_n))*1e3
echo "ota_offset_mv = $&ota_offset_mv"
set opplot = $curplot

* comparator binary search on vset
* each step is a fresh run from the reset state, and the decision is read 4 ns after the
* strobe, which leaves room for the slow ones near the threshold. the comparator input is the
* output difference at the operating point of each run, and an offset beyond about 32 mv would
* read as the end of the range.
while step lt 12
  let vset = (lo + hi)/2
  let half_set = vset/2
  alter vsetp dc = $&half_set
  let half_set = -vset/2
  alter vsetn dc = $&half_set
  tran 10p 5n
  let input = v(out_p)[0] - v(out_n)[0]
  let qend = v(cmp)[length(v(cmp)) - 1]
  let vhalf = v(vdd)[0]/2
  if qend gt vhalf
    let hi = vset
    let hi_input = input
  else
    let lo = vset
    let lo_input = input
  end
  set tp = $curplot
  setplot $opplot
  destroy $tp
  let step = step + 1
end
let comp_offset_mv = (lo_input + hi_input)/2*1e3
echo "comp_offset_mv = $&comp_offset_mv"
.endc
.end
