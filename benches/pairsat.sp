pairsat: saturation voltage of both halves of the input pair at codes 3 and 0, from device probes on the schematic
xbias vb1 vb2 vdda vssa wesel_bias
xbuffer lad out out vb1 vb2 lift vdda vssa wesel_buffer
vdda vdda 0 {vdd}
vvssa vssa 0 0
.param level_value = {3 * vref / 256} lift_value = 0
vladder source 0 {level_value}
rladder source lad 9k
vlift lift 0 {lift_value * vdd}
cout out 0 5p
.nodeset v(out)=0.014 v(vb1)={vdd-1.2} v(vb2)=0.9 v(xbuffer.stage)=0.7 v(xbuffer.tail)=1.4

* code 3 with the rest switch open, then code 0 with it closed
.control
let pair_margin = 10
let pair_vdsat = 0
foreach case 3 0
  if $case = 3
    alterparam level_value = 0.0140625
    alterparam lift_value = 0
  else
    alterparam level_value = 0
    alterparam lift_value = 1
  end
  reset
  op
  let vsd_inverting = abs(@n.xbuffer.xm2.nsg13_hv_pmos[vds])
  let vsd_following = abs(@n.xbuffer.xm3.nsg13_hv_pmos[vds])
  let vdsat_inverting = abs(@n.xbuffer.xm2.nsg13_hv_pmos[vdss])
  let vdsat_following = abs(@n.xbuffer.xm3.nsg13_hv_pmos[vdss])
  echo "code $case: M2 $&vsd_inverting V over $&vdsat_inverting V, M3 $&vsd_following V over $&vdsat_following V"
  let margin = min(vsd_inverting - vdsat_inverting, vsd_following - vdsat_following)
  if margin < pair_margin
    let pair_margin = margin
  end
  if vdsat_inverting > pair_vdsat
    let pair_vdsat = vdsat_inverting
  end
  if vdsat_following > pair_vdsat
    let pair_vdsat = vdsat_following
  end
end
print pair_margin pair_vdsat
.endc
.end
