integrator steps, gain against swing and droop, driven by the trim dac through corr_top
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/corr_mult.spice
.include @ROOT@/circuits/corr_intg.spice
.include @ROOT@/circuits/corr_top.spice
@OPTIONS@

* macro, trim code 63 with half clear, both ports quiet
xtop vdd 0 en echo_p echo_n rep_p rep_n win dump strobe high high high high high high low cmp out_p out_n corr_top
ccmp_load cmp 0 5f
.nodeset v(cmp)=0

* supplies
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* timing inputs through standard-cell drivers
xdrive_en en vdig vdig 0 sg13g2_buf_1
xdrive_high high vdig vdig 0 sg13g2_buf_1
xdrive_low low 0 vdig 0 sg13g2_buf_1
xdrive_strobe strobe 0 vdig 0 sg13g2_buf_1
vdump_src dump_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
xdrive_dump dump dump_src vdig 0 sg13g2_buf_1
@WINDOWS@
xdrive_win win win_src vdig 0 sg13g2_buf_1

* quiet ports
recho_p echo_p echo_ap 50
recho_n echo_n echo_an 50
cblock_p echo_ap 0 20p
cblock_n echo_an 0 20p
rrep_p rep_p 0 50
rrep_n rep_n 0 50

.save v(xtop.mult_p) v(xtop.mult_n) v(out_p) v(out_n) v(xtop.xintg.sum_p) v(xtop.xintg.sum_n)

.control
set num_threads=1
@CONTROL@
.endc
.end
