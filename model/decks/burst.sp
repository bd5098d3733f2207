one untrimmed burst of the macro, trim code fixed
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/corr_mult.spice
.include @ROOT@/circuits/corr_intg.spice
.include @ROOT@/circuits/corr_top.spice
.include @STIMULUS@
.include @ROOT@/benches/harness.inc
@OPTIONS@

* static trim code
@TRIM@

.save v(out_p) v(out_n) v(strobe)

.control
set num_threads=1
@CONTROL@
.endc
.end
