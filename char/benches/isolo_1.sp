* isolo_1 delays at the reference point

* Supplies; wells and substrate on their supplies
Vvddl vddl 0 {vdd}
Vvddh vddh 0 {vddh}

* A rises and falls with ISO low, rises again, then ISO rises and falls; 50 ps edges from 0 to VDDH, 10 ns apart
Va a 0 PWL(0 0 2n 0 2.05n {vddh} 12n {vddh} 12.05n 0 22n 0 22.05n {vddh})
Viso iso 0 PWL(0 0 32n 0 32.05n {vddh} 42n {vddh} 42.05n 0)
Xdut a iso x vddl vddh 0 vddl vddh 0 iface_isolo_1
Cload x 0 10f

.tran 1p 52n
.meas tran a_tplh TRIG v(a) VAL='vddh/2' TD=1n RISE=1 TARG v(x) VAL='vddh/2' TD=1n RISE=1
.meas tran a_tphl TRIG v(a) VAL='vddh/2' TD=11n FALL=1 TARG v(x) VAL='vddh/2' TD=11n FALL=1
.meas tran iso_tphl TRIG v(iso) VAL='vddh/2' TD=31n RISE=1 TARG v(x) VAL='vddh/2' TD=31n FALL=1
.meas tran iso_tplh TRIG v(iso) VAL='vddh/2' TD=41n FALL=1 TARG v(x) VAL='vddh/2' TD=41n RISE=1
.meas tran a_tplh_ps PARAM='a_tplh*1e12'
.meas tran a_tphl_ps PARAM='a_tphl*1e12'
.meas tran iso_tphl_ps PARAM='iso_tphl*1e12'
.meas tran iso_tplh_ps PARAM='iso_tplh*1e12'
.end
