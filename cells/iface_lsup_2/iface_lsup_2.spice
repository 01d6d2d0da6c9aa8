* iface_lsup_2 DCVSL up-shifter, twice the output drive of iface_lsup_1
* Circuit: High Performance Energy Efficient CMOS Voltage Level Shifters, section 1.5
.subckt iface_lsup_2 A X VDDL VDDH VSS VNWL VNWH VSUB
MNI AB A VSS VSUB sg13_lv_nmos w=0.6u l=0.13u ng=1
MPI AB A VDDL VNWL sg13_lv_pmos w=1u l=0.13u ng=1
MN1 NB A VSS VSUB sg13_hv_nmos w=3u l=0.45u ng=2
MN2 N AB VSS VSUB sg13_hv_nmos w=2.5u l=0.45u ng=2
MP1 NB N VDDH VNWH sg13_hv_pmos w=0.35u l=0.4u ng=1
MP2 N NB VDDH VNWH sg13_hv_pmos w=0.3u l=0.6u ng=1
MNO X NB VSS VSUB sg13_hv_nmos w=0.9u l=0.45u ng=1
MPO X NB VDDH VNWH sg13_hv_pmos w=1.2u l=0.4u ng=1
.ends
