* macro
* it comes ahead of every driver, because mismatch is drawn in netlist order and sample n must
* be the same die whatever drives it
xtop vdd 0 en echo_p echo_n rep_p rep_n win dump strobe t5 t4 t3 t2 t1 t0 half cmp out_p out_n corr_top
ccmp_load cmp 0 5f
rdone done 0 100k
* the comparator latch holds its state while clk is low, so the operating point would
* otherwise leave it balanced and drawing current until the first strobe
.nodeset v(cmp)=0

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* pulse sources
* each pulse is rebuilt from its gate and the centre of the nearest pulse, so the simulator
* steps through it by truncation error instead of stopping at every point of a dense table
.param two_sigma_squared={2*pulse_sigma_ns**2} omega={6.283185307179586*carrier_ghz}
becho echo_src 0 v=echo_amplitude*v(echo_gate)*exp(-(time*1e9-v(echo_centre))**2/two_sigma_squared)*cos(omega*(time*1e9-v(echo_centre)))
brep rep_src 0 v=replica_amplitude*v(rep_gate)*exp(-(time*1e9-v(rep_centre))**2/two_sigma_squared)*cos(omega*(time*1e9-v(rep_centre)))

* echo port, an lna modelled as 50 ohm a side behind dc blocks
eecho_n echo_src_n 0 echo_src 0 -1
recho_p echo_src echo_ap 50
recho_n echo_src_n echo_an 50
cblock_p echo_ap echo_p 20p
cblock_n echo_an echo_n 20p

* replica port, 50 ohm a side
erep_n rep_src_n 0 rep_src 0 -1
rrep_p rep_src rep_p 50
rrep_n rep_src_n rep_n 50

* timing inputs through standard-cell drivers on their own supply
xdrive_en en en_src vdig 0 sg13g2_buf_1
xdrive_win win win_src vdig 0 sg13g2_buf_1
xdrive_dump dump dump_src vdig 0 sg13g2_buf_1
xdrive_strobe strobe strobe_src vdig 0 sg13g2_buf_1
