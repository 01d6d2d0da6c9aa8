* iface_tap tap slice
.subckt iface_tap VDDH VDDL VSS
.ends
