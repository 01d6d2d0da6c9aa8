* iface_fill_2 fill slice, 2 sites
.subckt iface_fill_2 VDDH VDDL VSS
.ends
