# iface-audit package
