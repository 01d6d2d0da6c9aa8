* iface_end row end slice
.subckt iface_end VDDH VDDL VSS
.ends
