common-mode loop gain of corr_mult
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

* quiet echo and replica ports
Rsp echo_p block_p 50
Rsn echo_n block_n 50
Cbp block_p 0 100p
Cbn block_n 0 100p
Rrp rep_p 0 50
Rrn rep_n 0 50

* corr_mult as its two halves, so that the loop can be broken between the amplifier output and the load gates
Xcore vdd vss ib echo_p echo_n rep_p rep_n out_p out_n cms gate corr_mult_core
Xcmfb vdd vss ib cms vcmi amp corr_mult_cmfb

* intact copy for the closed-loop output common mode
Rsp2 echo2_p block2_p 50
Rsn2 echo2_n block2_n 50
Cbp2 block2_p 0 100p
Cbn2 block2_n 0 100p
Rrp2 rep2_p 0 50
Rrn2 rep2_n 0 50
XRip2 out2_p vload vss rppd w=1u l=38u b=0 m=1
XRin2 out2_n vload vss rppd w=1u l=38u b=0 m=1
XClp2 out2_p vss cparasitic c=50f
XCln2 out2_n vss cparasitic c=50f
Xref vdd vss ib2 echo2_p echo2_n rep2_p rep2_n vcmi out2_p out2_n corr_mult
Iib2 ib2 0 20u

* tian's method, with a series voltage and a shunt current injection that are both zero at dc, so the operating point stays
Vinj gate amp dc 0 ac 0
Iinj 0 gate dc 0 ac 0

.save v(amp) v(gate) i(vinj) v(out2_p) v(out2_n) v(out_p) v(out_n)

.control
op
let out_cm_mv = (v(out2_p) + v(out2_n))*500
let open_cm_mv = (v(out_p) + v(out_n))*500
echo "out_cm_mv = $&out_cm_mv"
echo "open_cm_mv = $&open_cm_mv"

alter vinj acmag = 1
ac dec 20 1e4 1e10
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1e4 1e10

let voltage_ratio = -ac1.v(amp)/ac1.v(gate)
let current_ratio = i(vinj)/(1 - i(vinj))
let t = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
wrdata loop.csv t
.endc

.end
