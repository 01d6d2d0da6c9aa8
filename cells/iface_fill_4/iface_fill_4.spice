* iface_fill_4 fill slice, 4 sites
.subckt iface_fill_4 VDDH VDDL VSS
.ends
