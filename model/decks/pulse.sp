multiplier output and integrator step of single pulses through corr_top
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/corr_mult.spice
.include @ROOT@/circuits/corr_intg.spice
.include @ROOT@/circuits/corr_top.spice
@OPTIONS@

* macro, trim code 32 with half set
xtop vdd 0 en echo_p echo_n rep_p rep_n win dump strobe high low low low low low high cmp out_p out_n corr_top
ccmp_load cmp 0 5f
.nodeset v(cmp)=0

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* timing inputs through standard-cell drivers
* dump is released at 100 ns and the window is centred on the replica at t0
.param t0=110n
xdrive_en en vdig vdig 0 sg13g2_buf_1
xdrive_high high vdig vdig 0 sg13g2_buf_1
xdrive_low low 0 vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1
vdump_src dump_src 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
xdrive_dump dump dump_src vdig 0 sg13g2_buf_1
vwin_src win_src 0 pwl(0 0 109n 0 109.05n {vdd} 111n {vdd} 111.05n 0)
xdrive_win win win_src vdig 0 sg13g2_buf_1

* pulse sources
* echo_level and rep_level set the open-circuit amplitude a side, and echo_shift the echo's delay
* in ns. the gate opens 2.6 ns before t0, so an echo 1.5 ns early is whole.
vecho_level echo_level 0 0
vrep_level rep_level 0 0
vecho_shift echo_shift 0 0
vgate gate 0 pwl(0 0 107.4n 0 107.41n 1)
.param two_sigma_squared={2*0.24n*0.24n} omega={6.283185307179586*4e9}
becho echo_src_p 0 v = v(echo_level)*v(gate)*exp(-(time-t0-v(echo_shift)*1n)^2/two_sigma_squared)*cos(omega*(time-t0-v(echo_shift)*1n))
brep rep_src_p 0 v = v(rep_level)*v(gate)*exp(-(time-t0)^2/two_sigma_squared)*cos(omega*(time-t0))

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

.save v(xtop.mult_p) v(xtop.mult_n) v(out_p) v(out_n)

.control
set num_threads=1
@CONTROL@
.endc
.end
