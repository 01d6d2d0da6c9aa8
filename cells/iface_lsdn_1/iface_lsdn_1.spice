* iface_lsdn_1 two-inverter down-shifter
* Circuit: High Performance Energy Efficient CMOS Voltage Level Shifters, section 1.6
.subckt iface_lsdn_1 A X VDDL VDDH VSS VNWL VNWH VSUB
MNH Y A VSS VSUB sg13_hv_nmos w=0.6u l=0.45u ng=1
MPH Y A VDDL VNWL sg13_hv_pmos w=1.4u l=0.45u ng=2
MNX X Y VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1
MPX X Y VDDL VNWL sg13_lv_pmos w=1u l=0.13u ng=1
.ends
