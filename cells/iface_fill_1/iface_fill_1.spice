* iface_fill_1 fill slice, 1 site
.subckt iface_fill_1 VDDH VDDL VSS
.ends
