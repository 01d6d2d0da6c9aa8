* sg13g2_LevelDown_core at the reference point, typical corner

* Supply, and a second one for the copy held with its input high
Vvdd vdd 0 1.2
Vvss vss 0 0
Vvdd2 vdd2 0 1.2

* One 50 ps rise to VDDH at 1 ns and one fall at 11 ns
Vpadres padres 0 PWL(0 0 1n 0 1.05n 3.3 11n 3.3 11.05n 0)
Xdut vdd vss padres core sg13g2_LevelDown_core
Cload core 0 10f

* Copy with its input high, for leakage
Vpadres2 padres2 0 3.3
Xhigh vdd2 vss padres2 core2 sg13g2_LevelDown_core
Cload2 core2 0 10f

.control
op
print i(vvdd) i(vvdd2)
tran 1p 21n 0 5p
meas tran tplh TRIG v(padres) VAL=1.65 RISE=1 TARG v(core) VAL=0.6 RISE=1
meas tran tphl TRIG v(padres) VAL=1.65 FALL=1 TARG v(core) VAL=0.6 FALL=1
meas tran q_vdd_rise INTEG i(vvdd) FROM=1n TO=10.9n
meas tran q_vdd_fall INTEG i(vvdd) FROM=11n TO=20.9n
quit
.endc
.end
