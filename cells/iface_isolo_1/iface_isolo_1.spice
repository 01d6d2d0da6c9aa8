* iface_isolo_1 clamp-low isolation slice
* ISO gates the NAND's pull-down stack, so a floating A draws no current while ISO is high
.subckt iface_isolo_1 A ISO X VDDL VDDH VSS VNWL VNWH VSUB
MNE ISOB ISO VSS VSUB sg13_hv_nmos w=1u l=0.45u ng=1
MPE ISOB ISO VDDH VNWH sg13_hv_pmos w=1u l=0.45u ng=1
MNB M ISOB VSS VSUB sg13_hv_nmos w=1u l=0.45u ng=1
MNA N A M VSUB sg13_hv_nmos w=1u l=0.45u ng=1
MPB N ISOB VDDH VNWH sg13_hv_pmos w=1u l=0.45u ng=1
MPA N A VDDH VNWH sg13_hv_pmos w=1u l=0.45u ng=1
MNO X N VSS VSUB sg13_hv_nmos w=1u l=0.45u ng=1
MPO X N VDDH VNWH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
