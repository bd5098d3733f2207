.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice

.param t0=110n

* newton stalls at the default 1 uv on nodes that only leakage holds, and 10 uv is well under
* reltol on every node a figure reads. trtol 1 lets the truncation error set steps of a few ps
* through the pulses and 1 ns through the settling, within 0.1% of 5 ps steps throughout.
.option vntol=1e-5 trtol=1

* supplies, lowered together in the search
* every run starts from the operating point at the corner's supply and ramps down by the drop
* over 20 ns, then settles for 75 ns before the pulse. some mismatch samples found no
* operating point at a lowered supply, even through source stepping and a transient one.
vnominal nominal 0 {vdd}
vdrop drop 0 0
vramp ramp 0 pwl(0 0 5n 0 25n 1)
bvdd vdd 0 v = v(nominal) - v(drop)*v(ramp)
bvdig vdig 0 v = v(nominal) - v(drop)*v(ramp)
vsense_supply vdd mult_vdd 0

* bias
xdrive_en en vdig vdig 0 sg13g2_buf_1
xbias vdd 0 en ib_mult ib_ota ib_dac vcmi vcmo corr_bias
vsense_mult mult_bias ib_mult 0

* the multiplier's common-mode reference, raised by vshift for the quad's own margin
vshift mult_vcmi vcmi 0

* trim code 32 with half set, as the search starts
xdrive_high code_high vdig vdig 0 sg13g2_buf_1
xdrive_low code_low 0 vdig 0 sg13g2_buf_1

* dump released, then a 2 ns window on the pulse
vdump_level dump_level 0 pwl(0 1 100n 1 100.05n 0)
vwin_level win_level 0 pwl(0 0 109n 0 109.05n 1 111n 1 111.05n 0)
bdump dump_src 0 v = v(vdig)*v(dump_level)
bwin win_src 0 v = v(vdig)*v(win_level)
xdrive_dump dump dump_src vdig 0 sg13g2_buf_1
xdrive_win win win_src vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1

* pulses
* the gate is zero until 1.5 ns before the aligned pulse, and its corner makes the simulator
* step afresh into the pulses
vgate gate 0 pwl(0 0 108.5n 0 108.51n 1)
.param two_sigma_squared={2*0.24n*0.24n} omega={6.283185307179586*4e9}

* echo, 170 mvpp differential into a matched port
bep echo_src_p 0 v = 0.085*v(gate)*exp(-(time-t0)^2/two_sigma_squared)*cos(omega*(time-t0))
eecho_n echo_src_n 0 echo_src_p 0 -1
rep echo_src_p block_p 50
ren echo_src_n block_n 50
cbp block_p echo_p 100p
cbn block_n echo_n 100p

* replica, 650 mvpp differential times the level of vreplica
vreplica replica_level 0 1
brp rep_src_p 0 v = 0.1625*v(replica_level)*v(gate)*exp(-(time-t0)^2/two_sigma_squared)*cos(omega*(time-t0))
erep_n rep_src_n 0 rep_src_p 0 -1
rrp rep_src_p rep_p 50
rrn rep_src_n rep_n 50

* analog chain of corr_top
xmult mult_vdd 0 mult_bias echo_p echo_n rep_p rep_n mult_vcmi mult_p mult_n corr_mult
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

.save v(mult_p) v(mult_n) v(vdd) v(vcmi) i(vsense_supply) i(vsense_mult)

.control
* every variable starts in the const plot, so the transient plots can be destroyed
let valid = 1
let conversion = 0
let reference = 0
let step = 0
let held = 0
let held_conversion = 0
let failed = 0
let failed_conversion = 0
let halvings = 0
let runs = 0
let share = 0
let margin = 0
let margin_mv = 0
let largest_step = 0.2
let coarse_step = 0.04

op
let nominal = v(vdd)
let ib_mult_ua = i(vsense_mult)*1e6
let vcmi_mv = v(vcmi)*1e3
let supply_ma = i(vsense_supply)*1e3
echo "ib_mult_ua = $&ib_mult_ua"
echo "vcmi_mv = $&vcmi_mv"
echo "supply_ma = $&supply_ma"
set tp = $curplot
setplot const
destroy $tp

* the step at which the aligned conversion falls 1%: search 0 lowers the supply, with the
* benches' replica, and search 1 raises the multiplier's output common mode, with the replica
* 10% high. each goes in steps of 40 mv until the conversion falls 1%, then two halvings and a
* straight line between the last step that held and the first that did not. the conversion is
* taken against the output 1 ns before the pulses, which holds the offset of the dac's half lsb.
let search = @vsearch[dc]
if search eq 0
  alter vreplica dc = 1
else
  alter vreplica dc = 1.1
end
let step = 0
let held = 0
let failed = 0
let halvings = 0
let runs = 0
while runs < 12
  if search eq 0
    alter vdrop dc = $&step
  else
    alter vshift dc = $&step
  end
  tran 1n 113n
  let conversion = 0
  if time[length(time) - 1] gt 112.9n
    let output = v(mult_p) - v(mult_n)
    meas tran base find output at=108n
    let signal = output - base
    meas tran aligned_integral integ signal from=109n to=111n
    let conversion = aligned_integral*1e12
  else
    let valid = 0
  end
  set tp = $curplot
  setplot const
  destroy $tp
  let runs = runs + 1
  echo "search $&search: step $&step V, $&conversion mV ns"

  if runs eq 1
    let reference = conversion
    if search eq 0
      echo "aligned_mvns = $&reference"
    else
      echo "replica_high_mvns = $&reference"
    end
  end
  if conversion ge 0.99*reference
    let held = step
    let held_conversion = conversion
  else
    let failed = step
    let failed_conversion = conversion
  end

  if failed eq 0
    if step ge largest_step - 1e-6
      break
    end
    let step = step + coarse_step
  else
    if halvings ge 2
      break
    end
    let step = (held + failed)/2
    let halvings = halvings + 1
  end
end

* a conversion that holds over the whole search gives its span, a lower bound. a run that
* stopped short leaves the margin unprinted.
if failed eq 0
  let margin = held
else
  let share = (held_conversion - 0.99*reference)/(held_conversion - failed_conversion)
  let margin = held + share*(failed - held)
end
let margin_mv = margin*1e3
if valid eq 1
  if search eq 0
    echo "margin_mv = $&margin_mv"
  else
    echo "quad_margin_mv = $&margin_mv"
  end
end
.endc
