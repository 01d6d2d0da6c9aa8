* lsup_2 delays at 20 fF

* Supplies; wells and substrate on their supplies
Vvddl vddl 0 {vdd}
Vvddh vddh 0 {vddh}

* 50 ps input edges, 10 ns apart
Va a 0 PWL(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
Xdut a x vddl vddh 0 vddl vddh 0 iface_lsup_2
Cload x 0 20f

.tran 1p 22n
.meas tran tplh TRIG v(a) VAL='vdd/2' RISE=1 TARG v(x) VAL='vddh/2' RISE=1
.meas tran tphl TRIG v(a) VAL='vdd/2' FALL=1 TARG v(x) VAL='vddh/2' FALL=1
.meas tran tplh_ps PARAM='tplh*1e12'
.meas tran tphl_ps PARAM='tphl*1e12'
.end
