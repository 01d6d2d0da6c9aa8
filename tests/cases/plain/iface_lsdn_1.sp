* iface_lsdn_1 at the reference point, typical corner

* Supplies, and a second set for the copy held with its input high
Vvdd vdd 0 1.2
Viovdd iovdd 0 3.3
Vvss vss 0 0
Vvdd2 vdd2 0 1.2
Viovdd2 iovdd2 0 3.3

* One 50 ps rise at 1 ns and one fall at 11 ns
Vi i 0 PWL(0 0 1n 0 1.05n 3.3 11n 3.3 11.05n 0)
Xdut i o vdd iovdd vss vdd iovdd vss iface_lsdn_1
Cload o 0 10f

* Copy with its input high, for leakage
Vi2 i2 0 3.3
Xhigh i2 o2 vdd2 iovdd2 vss vdd2 iovdd2 vss iface_lsdn_1
Cload2 o2 0 10f

.control
op
print i(vvdd) i(viovdd) i(vvdd2) i(viovdd2)
tran 1p 21n 0 5p
meas tran tplh TRIG v(i) VAL=1.65 RISE=1 TARG v(o) VAL=0.6 RISE=1
meas tran tphl TRIG v(i) VAL=1.65 FALL=1 TARG v(o) VAL=0.6 FALL=1
meas tran q_vdd_rise INTEG i(vvdd) FROM=1n TO=10.9n
meas tran q_iovdd_rise INTEG i(viovdd) FROM=1n TO=10.9n
meas tran q_vdd_fall INTEG i(vvdd) FROM=11n TO=20.9n
meas tran q_iovdd_fall INTEG i(viovdd) FROM=11n TO=20.9n
quit
.endc
.end
