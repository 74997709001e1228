* the kit's analog pad without its two dantenna parts, whose model stops transients with a time step
* too small (the small diode of the secondary protection whenever a test gate switches, the DCNDiode
* at 105 C as atest passes 0.08 V)
.subckt testmux_pad iovss iovdd pad padres sub
xnclamp iovss iovdd pad sg13g2_Clamp_N20N0D
xpclamp iovss iovdd pad sg13g2_Clamp_P20N0D
xdcpdiode pad iovdd iovss sg13g2_DCPDiode
xseries pad padres sub rppd l=2.0um w=1.0um
xdiode padres iovdd dpantenna l=0.64um w=4.98um
xguard1 iovss sg13g2_GuardRing_P576W948HFF
xguard2 iovss sg13g2_GuardRing_P456W948HFF
xguard3 iovdd sg13g2_GuardRing_N1324W456HTF
.ends
