* lsup_1 with its wells left floating

* Supplies; the substrate is tied, both wells are not
Vvddl vddl 0 {vdd}
Vvddh vddh 0 {vddh}

* 50 ps input edges, 10 ns apart
Va a 0 PWL(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
Xdut a x vddl vddh 0 nwl nwh 0 iface_lsup_1
Cload x 0 10f

.tran 1p 22n
.meas tran nwh_low MIN v(nwh) FROM=1n TO=22n
.meas tran sag_mv PARAM='(vddh - nwh_low) * 1000'
.end
