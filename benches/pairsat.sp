pairsat: saturation voltage of the input pair at code 3, from device probes on the schematic
xbias vb1 vb2 vdda vssa wesel_bias
xbuffer lad out out vb1 vb2 vdda vssa wesel_buffer
vdda vdda 0 {vdd}
vvssa vssa 0 0
vladder source 0 {3 * vref / 256}
rladder source lad 9k
cout out 0 5p
.nodeset v(out)=0.014 v(vb1)={vdd-1.2} v(vb2)=0.9 v(xbuffer.stage)=0.7 v(xbuffer.tail)=1.4

.control
op
let pair_vsd_code3 = abs(@n.xbuffer.xm3.nsg13_hv_pmos[vds])
let pair_vdsat_code3 = abs(@n.xbuffer.xm3.nsg13_hv_pmos[vdss])
let pair_margin_code3 = pair_vsd_code3 - pair_vdsat_code3
print pair_vsd_code3 pair_vdsat_code3 pair_margin_code3
.endc
.end
