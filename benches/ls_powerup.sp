ls_powerup: VDDA ramps in 10 us while VDDD stays at 0 V, then VDDD comes up with the code bit low
vsupply supply_level 0 {vdd}
vramp ramp 0 pwl(0 0 1u 0 11u 1)
bvdda vdda 0 v = v(supply_level) * v(ramp)
vcore core_level 0 {vddd}
vcore_ramp core_ramp 0 pwl(0 0 20u 0 21u 1)
bvddd vddd 0 v = v(core_level) * v(core_ramp)
vvssa vssa 0 0
vvssd vssd 0 0
rrefl vrefl 0 2

* code bit from the sequencer's output stage, low throughout
vcode code 0 0
xdriver in code vddd vssd sg13g2_buf_1

xdut in out outb vdda vddd vssa vssd wesel_ls

xswitch_high vrefl out vrefl vssa sg13_hv_nmos w=400u l=0.45u ng=40
xswitch_low vrefl outb vrefl vssa sg13_hv_nmos w=240u l=0.45u ng=24
xwire_out out vssa cparasitic c=15f
xwire_outb outb vssa cparasitic c=15f

.control
save v(out) v(outb) v(vdda) v(vddd)
tran 10n 30u

let unset = -1e9
let supply = unset
let out_vddd_off = unset
let outb_vddd_off = unset
let out_vddd_on = unset
let outb_vddd_on = unset
meas tran supply find v(vdda) at = 19.9u
meas tran out_vddd_off find v(out) at = 19.9u
meas tran outb_vddd_off find v(outb) at = 19.9u
meas tran out_vddd_on find v(out) at = 29.9u
meas tran outb_vddd_on find v(outb) at = 29.9u
foreach name supply out_vddd_off outb_vddd_off out_vddd_on outb_vddd_on
  if $name = unset
    echo "measure $name failed"
    quit 1
  end
end

* a latch still between the rails has not resolved, and its state cannot be read
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply
let out_between = (out_vddd_off gt low_limit) * (out_vddd_off lt high_limit)
let outb_between = (outb_vddd_off gt low_limit) * (outb_vddd_off lt high_limit)
if out_between + outb_between > 0
  echo "the latch had not resolved by the end of the ramp"
  quit 1
end

let out_high = (out_vddd_off gt supply / 2) + (outb_vddd_off lt supply / 2) gt 0
let out_high_vddd_on = (out_vddd_on gt supply / 2) + (outb_vddd_on lt supply / 2) gt 0
print out_high out_vddd_off outb_vddd_off out_high_vddd_on
.endc
.end
