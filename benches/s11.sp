echo port differential input impedance of corr_mult
.include ../circuits/corr_mult.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Iib ib 0 20u

* common-mode reference and integrator stand-in
Vcmi vcmi_src 0 0.35
Rcmi vcmi_src vcmi 300
Vload vload 0 0.35
XRip out_p vload vss rppd w=1u l=38u b=0 m=1
XRin out_n vload vss rppd w=1u l=38u b=0 m=1
XClp out_p vss cparasitic c=50f
XCln out_n vss cparasitic c=50f

* 100 ohm differential port behind dc blocks
Vsp src_p 0 dc 0 ac 0.5
Vsn src_n 0 dc 0 ac -0.5
Rsp src_p block_p 50
Rsn src_n block_n 50
Cbp block_p probe_p 100p
Cbn block_n probe_n 100p
Vip probe_p echo_p 0
Vin probe_n echo_n 0

* replica port quiet
Rrp rep_p 0 50
Rrn rep_n 0 50

Xdut vdd vss ib echo_p echo_n rep_p rep_n vcmi out_p out_n corr_mult

.save v(echo_p) v(echo_n) i(vip) i(vin)

.control
ac lin 39 3.1e9 5e9
let idiff = (i(vip) - i(vin))/2
let zin = (v(echo_p) - v(echo_n))/idiff
wrdata s11.csv zin

* pin capacitance from the imaginary part of each pin's own admittance under the differential drive
let cap_p = imag(i(vip)/v(echo_p))/(2*pi*frequency)
let cap_n = imag(i(vin)/v(echo_n))/(2*pi*frequency)
let cap_max = vecmax(cap_p)
if vecmax(cap_n) > cap_max
  let cap_max = vecmax(cap_n)
end
let echo_cap_ff = cap_max*1e15
echo "echo_cap_ff = $&echo_cap_ff"
.endc

.end
