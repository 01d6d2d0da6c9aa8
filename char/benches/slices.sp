* slices: DC current through the slices without logic

* Each slice on its own sources, so that each current is its own
Vtap_vddh tap_vddh 0 {vddh}
Vtap_vddl tap_vddl 0 {vdd}
Vtap_vss tap_vss 0 0
Xtap tap_vddh tap_vddl tap_vss iface_tap

Vend_vddh end_vddh 0 {vddh}
Vend_vddl end_vddl 0 {vdd}
Vend_vss end_vss 0 0
Xend end_vddh end_vddl end_vss iface_end

Vfill_1_vddh fill_1_vddh 0 {vddh}
Vfill_1_vddl fill_1_vddl 0 {vdd}
Vfill_1_vss fill_1_vss 0 0
Xfill_1 fill_1_vddh fill_1_vddl fill_1_vss iface_fill_1

Vfill_2_vddh fill_2_vddh 0 {vddh}
Vfill_2_vddl fill_2_vddl 0 {vdd}
Vfill_2_vss fill_2_vss 0 0
Xfill_2 fill_2_vddh fill_2_vddl fill_2_vss iface_fill_2

Vfill_4_vddh fill_4_vddh 0 {vddh}
Vfill_4_vddl fill_4_vddl 0 {vdd}
Vfill_4_vss fill_4_vss 0 0
Xfill_4 fill_4_vddh fill_4_vddl fill_4_vss iface_fill_4

.tran 10p 2n
.meas tran tap_vddh AVG i(vtap_vddh) FROM=1n TO=2n
.meas tran tap_vddl AVG i(vtap_vddl) FROM=1n TO=2n
.meas tran tap_vss AVG i(vtap_vss) FROM=1n TO=2n
.meas tran tap_pa PARAM='1e12 * (abs(tap_vddh) + abs(tap_vddl) + abs(tap_vss))'
.meas tran end_vddh AVG i(vend_vddh) FROM=1n TO=2n
.meas tran end_vddl AVG i(vend_vddl) FROM=1n TO=2n
.meas tran end_vss AVG i(vend_vss) FROM=1n TO=2n
.meas tran end_pa PARAM='1e12 * (abs(end_vddh) + abs(end_vddl) + abs(end_vss))'
.meas tran fill_1_vddh AVG i(vfill_1_vddh) FROM=1n TO=2n
.meas tran fill_1_vddl AVG i(vfill_1_vddl) FROM=1n TO=2n
.meas tran fill_1_vss AVG i(vfill_1_vss) FROM=1n TO=2n
.meas tran fill_1_pa PARAM='1e12 * (abs(fill_1_vddh) + abs(fill_1_vddl) + abs(fill_1_vss))'
.meas tran fill_2_vddh AVG i(vfill_2_vddh) FROM=1n TO=2n
.meas tran fill_2_vddl AVG i(vfill_2_vddl) FROM=1n TO=2n
.meas tran fill_2_vss AVG i(vfill_2_vss) FROM=1n TO=2n
.meas tran fill_2_pa PARAM='1e12 * (abs(fill_2_vddh) + abs(fill_2_vddl) + abs(fill_2_vss))'
.meas tran fill_4_vddh AVG i(vfill_4_vddh) FROM=1n TO=2n
.meas tran fill_4_vddl AVG i(vfill_4_vddl) FROM=1n TO=2n
.meas tran fill_4_vss AVG i(vfill_4_vss) FROM=1n TO=2n
.meas tran fill_4_pa PARAM='1e12 * (abs(fill_4_vddh) + abs(fill_4_vddl) + abs(fill_4_vss))'
.meas tran rail_current_pa PARAM='tap_pa + end_pa + fill_1_pa + fill_2_pa + fill_4_pa'
.end
