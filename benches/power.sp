correlator power bench: active power over eight pulse periods, then power-down current with the clocks running
.include ../circuits/corr_mult.spice
.include ../circuits/corr_intg.spice
.include ../circuits/corr_top.spice
.include ../build/stim/power.inc
.include harness.inc
.include search.inc

.save i(vdd) v(vdd) v(en) v(win)
.tran 100p {t_disable+2.5u} 0 2n

.control
run
* eight pulse periods from half a period before the first pulse, whose window opens 1 ns ahead of it
meas tran first_window when v(win)=0.6 rise=1
let active_from = first_window - 11.5n
let active_to = active_from + 200n

* the echo coupling capacitors and the multiplier nodes take about 1 us to relax after en falls,
* so the off current is read over the last 100 ns of 2.5 us; the echo and replica pulses stop where
* en falls, as the transmitter and the shaper sleep with the macro, while win, dump and strobe run on
meas tran en_falls when v(en)=0.6 fall=1
let off_from = en_falls + 2.4u
let off_to = en_falls + 2.5u

let supply_w = -v(vdd)*i(vdd)
meas tran active_w avg supply_w from=$&active_from to=$&active_to
meas tran off_a avg i(vdd) from=$&off_from to=$&off_to
let active_mw_value = active_w*1e3
let off_ua_value = abs(off_a)*1e6
echo "active_mw = $&active_mw_value"
echo "off_ua = $&off_ua_value"
.endc
.end
