integrator steps against output level, for pulses and for the trim dac, and droop, through corr_top
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/corr_mult.spice
.include @ROOT@/circuits/corr_intg.spice
.include @ROOT@/circuits/corr_top.spice
@OPTIONS@

* macro
* the dac runs at code 63 in the ramp slots to raise the output, and at code 32 with half set
* in the others, where its current is a quarter lsb
xtop vdd 0 en echo_p echo_n rep_p rep_n win dump strobe t5 t4 t3 t2 t1 t0 half cmp out_p out_n corr_top
ccmp_load cmp 0 5f
.nodeset v(cmp)=0

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* timing and code inputs through standard-cell drivers
xdrive_en en vdig vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1
vdump_src dump_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
xdrive_dump dump dump_src vdig 0 sg13g2_buf_1
xdrive_win win win_src vdig 0 sg13g2_buf_1
xdrive_t5 t5 vdig vdig 0 sg13g2_buf_1
xdrive_t4 t4 ramp_src vdig 0 sg13g2_buf_1
xdrive_t3 t3 ramp_src vdig 0 sg13g2_buf_1
xdrive_t2 t2 ramp_src vdig 0 sg13g2_buf_1
xdrive_t1 t1 ramp_src vdig 0 sg13g2_buf_1
xdrive_t0 t0 ramp_src vdig 0 sg13g2_buf_1
xdrive_half half hold_src vdig 0 sg13g2_buf_1
@TIMING@

* aligned pulses in the pulse slots, rebuilt from a gate and the centre of the nearest pulse
.param two_sigma_squared={2*pulse_sigma_ns**2} omega={6.283185307179586*carrier_ghz}
@PULSES@
becho echo_src_p 0 v = echo_amplitude*v(gate)*exp(-(time*1e9-v(centre))**2/two_sigma_squared)*cos(omega*(time*1e9-v(centre)))
brep rep_src_p 0 v = replica_amplitude*v(gate)*exp(-(time*1e9-v(centre))**2/two_sigma_squared)*cos(omega*(time*1e9-v(centre)))

* echo port, 50 ohm a side behind dc blocks
eecho_n echo_src_n 0 echo_src_p 0 -1
recho_p echo_src_p echo_ap 50
recho_n echo_src_n echo_an 50
cblock_p echo_ap echo_p 20p
cblock_n echo_an echo_n 20p

* replica port, 50 ohm a side
erep_n rep_src_n 0 rep_src_p 0 -1
rrep_p rep_src_p rep_p 50
rrep_n rep_src_n rep_n 50

.save v(xtop.mult_p) v(xtop.mult_n) v(out_p) v(out_n) v(xtop.xintg.sum_p) v(xtop.xintg.sum_n)

.control
set num_threads=1
@CONTROL@
.endc
.end
