common-mode loop gain of corr_mult, biased and loaded as in corr_top
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice

* newton stalls at the default 1 uv on nodes that only leakage holds, and 10 uv is well under
* reltol on every node a figure reads
.option vntol=1e-5

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* integrator controls, shared by both copies
vwin_level win_src 0 0
vdump_level dump_src 0 {vdd}
xdrive_win win win_src vdig 0 sg13g2_buf_1
xdrive_dump dump dump_src vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1

* trim code 32 with half set, as the search starts
xdrive_high code_high vdig vdig 0 sg13g2_buf_1
xdrive_low code_low 0 vdig 0 sg13g2_buf_1
xdrive_en en vdig vdig 0 sg13g2_buf_1

* copy with the loop broken between the amplifier output and the load gates
xbias vdd 0 en ib_mult ib_ota ib_dac vcmi vcmo corr_bias
vsense_mult mult_bias ib_mult 0
rsp echo_p block_p 50
rsn echo_n block_n 50
cbp block_p 0 100p
cbn block_n 0 100p
rrp rep_p 0 50
rrn rep_n 0 50
xcore vdd 0 mult_bias echo_p echo_n rep_p rep_n mult_p mult_n cms gate corr_mult_core
xcmfb vdd 0 mult_bias cms vcmi amp corr_mult_cmfb
xdac vdd 0 ib_dac code_high code_low code_low code_low code_low code_low code_high mult_p mult_n corr_dac
xintg vdd 0 ib_ota mult_p mult_n win dump vcmi vcmo out_p out_n corr_intg
xcomp vdd 0 ib_dac strobe out_p out_n cmp cmp_b corr_comp
ccmp cmp 0 5f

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

* intact copy for the closed-loop output common mode
xbias2 vdd 0 en ib2_mult ib2_ota ib2_dac vcmi2 vcmo2 corr_bias
rsp2 echo2_p block2_p 50
rsn2 echo2_n block2_n 50
cbp2 block2_p 0 100p
cbn2 block2_n 0 100p
rrp2 rep2_p 0 50
rrn2 rep2_n 0 50
xmult2 vdd 0 ib2_mult echo2_p echo2_n rep2_p rep2_n vcmi2 mult2_p mult2_n corr_mult
xdac2 vdd 0 ib2_dac code_high code_low code_low code_low code_low code_low code_high mult2_p mult2_n corr_dac
xintg2 vdd 0 ib2_ota mult2_p mult2_n win dump vcmi2 vcmo2 out2_p out2_n corr_intg
xcomp2 vdd 0 ib2_dac strobe out2_p out2_n cmp2 cmp2_b corr_comp
ccmp2 cmp2 0 5f
* the latch holds its state while the strobe is low, and a guess for it helps the operating
* point, which otherwise often fell back to a transient one
.nodeset v(cmp)=0 v(cmp_b)={vdd} v(cmp2)=0 v(cmp2_b)={vdd}
xwire2_mult_p mult2_p 0 cparasitic c=30f
xwire2_mult_n mult2_n 0 cparasitic c=30f
xwire2_out_p out2_p 0 cparasitic c=20f
xwire2_out_n out2_n 0 cparasitic c=20f
xwire2_vcmi vcmi2 0 cparasitic c=40f
xwire2_vcmo vcmo2 0 cparasitic c=20f
xwire2_ib_mult ib2_mult 0 cparasitic c=20f
xwire2_ib_ota ib2_ota 0 cparasitic c=20f
xwire2_ib_dac ib2_dac 0 cparasitic c=20f

* tian's method, with a series voltage and a shunt current injection that are both zero at dc, so the operating point stays
vinj gate amp dc 0 ac 0
iinj 0 gate dc 0 ac 0

.save v(amp) v(gate) i(vinj) v(mult2_p) v(mult2_n) v(mult_p) v(mult_n) v(vdd) v(vcmi) i(vsense_mult)

.control
let vdd_now = 0
let open = 1

op
let vdd_now = v(vdd)
let ib_mult_ua = i(vsense_mult)*1e6
let vcmi_mv = v(vcmi)*1e3
echo "ib_mult_ua = $&ib_mult_ua"
echo "vcmi_mv = $&vcmi_mv"

* the loop is measured in a window, where r_in ends on the summing nodes, and in dump, where
* r_in ends on vcmi and the output common mode reaches the loop's own reference. between
* windows r_in also ends on vcmi, but the summing nodes float and leave no operating point.
foreach state window dump
  let level = open*vdd_now
  alter vwin_level dc = $&level
  let level = (1 - open)*vdd_now
  alter vdump_level dc = $&level
  op
  let out_cm_mv = (v(mult2_p) + v(mult2_n))*500
  let open_cm_mv = (v(mult_p) + v(mult_n))*500
  echo "out_cm_mv = $&out_cm_mv"
  echo "open_cm_mv = $&open_cm_mv"

  alter vinj acmag = 1
  ac dec 20 1e4 1e10
  set voltage_plot = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1e4 1e10
  alter iinj acmag = 0

  let voltage_ratio = -{$voltage_plot}.v(amp)/{$voltage_plot}.v(gate)
  let current_ratio = i(vinj)/(1 - i(vinj))
  let t = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  wrdata loop_{$state}.csv t
  let open = 0
end
.endc

.end
