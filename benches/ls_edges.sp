ls_edges: one rising and one falling input edge through a VDDD buffer, each output into a ladder switch gate
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvssa vssa 0 0
vvssd vssd 0 0
rrefl vrefl 0 2

* code bit from the sequencer's output stage
vcode code 0 pwl(0 0 5n 0 5.1n {vddd} 45n {vddd} 45.1n 0)
xdriver in code vddd vssd sg13g2_buf_1

xdut in out outb vdda vddd vssa vssd wesel_ls

* the VREFH switch of a leg on out, the VREFL switch on outb, channels held at VREFL, with the
* macro's estimated wire load on each gate net
xswitch_high vrefl out vrefl vssa sg13_hv_nmos w=400u l=0.45u ng=40
xswitch_low vrefl outb vrefl vssa sg13_hv_nmos w=240u l=0.45u ng=24
xwire_out out vssa cparasitic c=15f
xwire_outb outb vssa cparasitic c=15f

* switch threshold: the gate voltage of one switch finger at 100 nA a square
xthreshold threshold threshold vssa vssa sg13_hv_nmos w=10u l=0.45u ng=1
ithreshold 0 threshold 2.222u

.control
save v(in) v(out) v(outb) v(threshold) v(vdda) v(vddd)
tran 10p 85n

* sentinels, so that a failed measure stops the run instead of keeping a stale value
let unset = -1e9
let vth = unset
let core = unset
let supply = unset
let out_low_start = unset
let outb_high_start = unset
let out_high_mid = unset
let outb_low_mid = unset
let out_low_end = unset
let outb_high_end = unset
let in_rise = unset
let in_fall = unset
let out_rise = unset
let outb_fall = unset
let out_fall = unset
let outb_rise = unset
let out_on = unset
let outb_off = unset
let out_off = unset
let outb_on = unset

meas tran vth find v(threshold) at = 1n
meas tran core find v(vddd) at = 1n
meas tran supply find v(vdda) at = 1n
meas tran out_low_start find v(out) at = 4.9n
meas tran outb_high_start find v(outb) at = 4.9n
meas tran out_high_mid find v(out) at = 44.9n
meas tran outb_low_mid find v(outb) at = 44.9n
meas tran out_low_end find v(out) at = 84.9n
meas tran outb_high_end find v(outb) at = 84.9n

* half-supply crossings for the delays
let half_core = core / 2
let half_supply = supply / 2
meas tran in_rise when v(in) = $&half_core rise = 1
meas tran in_fall when v(in) = $&half_core fall = 1
meas tran out_rise when v(out) = $&half_supply rise = 1
meas tran outb_fall when v(outb) = $&half_supply fall = 1
meas tran out_fall when v(out) = $&half_supply fall = 1
meas tran outb_rise when v(outb) = $&half_supply rise = 1

* threshold crossings for break-before-make
meas tran out_on when v(out) = $&vth rise = 1
meas tran outb_off when v(outb) = $&vth fall = 1
meas tran out_off when v(out) = $&vth fall = 1
meas tran outb_on when v(outb) = $&vth rise = 1

foreach name vth core supply out_low_start outb_high_start out_high_mid outb_low_mid out_low_end outb_high_end in_rise in_fall out_rise outb_fall out_fall outb_rise out_on outb_off out_off outb_on
  if $name = unset
    echo "measure $name failed"
    quit 1
  end
end

* every output must have settled within 1% of its rail before the next edge and at the end
let low_limit = 0.01 * supply
let high_limit = 0.99 * supply
if out_low_start > low_limit or outb_high_start < high_limit or out_high_mid < high_limit or outb_low_mid > low_limit or out_low_end > low_limit or outb_high_end < high_limit
  echo "an output had not settled before an edge"
  quit 1
end

let delay_out_rise_ns = (out_rise - in_rise) * 1e9
let delay_outb_fall_ns = (outb_fall - in_rise) * 1e9
let delay_out_fall_ns = (out_fall - in_fall) * 1e9
let delay_outb_rise_ns = (outb_rise - in_fall) * 1e9
let delay_ns = delay_out_rise_ns
foreach name delay_outb_fall_ns delay_out_fall_ns delay_outb_rise_ns
  if $name > delay_ns
    let delay_ns = $name
  end
end
let gap_rise_ns = (out_on - outb_off) * 1e9
let gap_fall_ns = (outb_on - out_off) * 1e9
let gap_ns = gap_rise_ns
if gap_fall_ns < gap_ns
  let gap_ns = gap_fall_ns
end
print vth delay_out_rise_ns delay_outb_fall_ns delay_out_fall_ns delay_outb_rise_ns delay_ns
print gap_rise_ns gap_fall_ns gap_ns
.endc
.end
