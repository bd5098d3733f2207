headroom of corr_mult through one aligned echo pulse
.include ../circuits/corr_mult.spice

.param t0=1.5n delay=1.5n

Vdd vdd 0 {vdd}
Vdd_del vdd_del 0 {vdd}
Vss vss 0 0
Iib ib 0 20u
Iib_del ib_del 0 20u

* common-mode reference and integrator stand-ins
Vcmi vcmi_src 0 0.35
Rcmi vcmi_src vcmi 300
Vload vload 0 0.35
XRip out_p vload vss rppd w=1u l=38u b=0 m=1
XRin out_n vload vss rppd w=1u l=38u b=0 m=1
XClp out_p vss cparasitic c=50f
XCln out_n vss cparasitic c=50f
XRip_del del_p vload vss rppd w=1u l=38u b=0 m=1
XRin_del del_n vload vss rppd w=1u l=38u b=0 m=1
XClp_del del_p vss cparasitic c=50f
XCln_del del_n vss cparasitic c=50f

* echo, 170 mvpp differential into a matched port
Bep echo_src_p 0 v = 0.085*exp(-(time-t0)^2/(2*0.24n^2))*cos(2*pi*4e9*(time-t0))
Ben echo_src_n 0 v = -0.085*exp(-(time-t0)^2/(2*0.24n^2))*cos(2*pi*4e9*(time-t0))
Rep echo_src_p block_p 50
Ren echo_src_n block_n 50
Cbp block_p echo_p 100p
Cbn block_n echo_n 100p
Rep_del echo_src_p block_del_p 50
Ren_del echo_src_n block_del_n 50
Cbp_del block_del_p echo_del_p 100p
Cbn_del block_del_n echo_del_n 100p

* replica, 650 mvpp differential, aligned and delayed
Brp rep_src_p 0 v = 0.1625*exp(-(time-t0)^2/(2*0.24n^2))*cos(2*pi*4e9*(time-t0))
Brn rep_src_n 0 v = -0.1625*exp(-(time-t0)^2/(2*0.24n^2))*cos(2*pi*4e9*(time-t0))
Rrp rep_src_p rep_p 50
Rrn rep_src_n rep_n 50
Brp_del rep_del_src_p 0 v = 0.1625*exp(-(time-t0-delay)^2/(2*0.24n^2))*cos(2*pi*4e9*(time-t0-delay))
Brn_del rep_del_src_n 0 v = -0.1625*exp(-(time-t0-delay)^2/(2*0.24n^2))*cos(2*pi*4e9*(time-t0-delay))
Rrp_del rep_del_src_p rep_del_p 50
Rrn_del rep_del_src_n rep_del_n 50

Xdut vdd vss ib echo_p echo_n rep_p rep_n vcmi out_p out_n corr_mult
Xdel vdd_del vss ib_del echo_del_p echo_del_n rep_del_p rep_del_n vcmi del_p del_n corr_mult

* current sources, cg pair, quad and loads of the aligned copy
.save @n.xdut.xcore.xmcp.nsg13_lv_pmos[vds] @n.xdut.xcore.xmcp.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xmcn.nsg13_lv_pmos[vds] @n.xdut.xcore.xmcn.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xmgp.nsg13_lv_pmos[vds] @n.xdut.xcore.xmgp.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xmgn.nsg13_lv_pmos[vds] @n.xdut.xcore.xmgn.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xqa1.nsg13_lv_pmos[vds] @n.xdut.xcore.xqa1.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xqa2.nsg13_lv_pmos[vds] @n.xdut.xcore.xqa2.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xqb1.nsg13_lv_pmos[vds] @n.xdut.xcore.xqb1.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xqb2.nsg13_lv_pmos[vds] @n.xdut.xcore.xqb2.nsg13_lv_pmos[vdss]
.save @n.xdut.xcore.xmlp.nsg13_lv_nmos[vds] @n.xdut.xcore.xmlp.nsg13_lv_nmos[vdss]
.save @n.xdut.xcore.xmln.nsg13_lv_nmos[vds] @n.xdut.xcore.xmln.nsg13_lv_nmos[vdss]
.save v(out_p) v(out_n) v(del_p) v(del_n) i(vdd)

.control
tran 2p 4n 0 5p

* least vds - vdsat over the stacks, through the whole run
let margin = 1
foreach device mcp mcn mgp mgn qa1 qa2 qb1 qb2
  let least = vecmin(abs(@n.xdut.xcore.x{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.x{$device}.nsg13_lv_pmos[vdss]))
  if least < margin
    let margin = least
  end
end
foreach device mlp mln
  let least = vecmin(abs(@n.xdut.xcore.x{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.x{$device}.nsg13_lv_nmos[vdss]))
  if least < margin
    let margin = least
  end
end
let margin_mv = margin*1e3
echo "margin_mv = $&margin_mv"

* windows centred on the replica pulse
let aligned = v(out_p) - v(out_n)
let delayed = v(del_p) - v(del_n)
meas tran aligned_integral integ aligned from=0.5n to=2.5n
meas tran delayed_integral integ delayed from=2n to=4n
let aligned_mvns = aligned_integral*1e12
let delayed_mvns = delayed_integral*1e12
echo "aligned_mvns = $&aligned_mvns"
echo "delayed_mvns = $&delayed_mvns"

meas tran supply_current avg i(vdd) from=0 to=0.5n
let supply_ma = -supply_current*1e3
echo "supply_ma = $&supply_ma"
.endc

.end
