ladder_entry: change from the settled buffered path to the ladder path at code 255
.include $ROOT/spice/wesel_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/fixture.inc

xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel_analog

vcode code 0 255
.include $ROOT/benches/code_bits.inc
xbits code c7 c6 c5 c4 c3 c2 c1 c0 vddd code_bits

* buffered path closed from the operating point on, which is the state that the precharge and the
* 50-clock settling leave. The change follows the sequencer's clock edges and its 5 ns bridge edges
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 pwl(0 {vddd} 2u {vddd} 2.005u 0)
ve_lad e_lad 0 pwl(0 0 2.02u 0 2.025u {vddd})

* pad held at its settled level for the operating point, without which Newton, gmin and source
* stepping all fail at slow_cold. It is released at time 0 and settles through the isolation
* resistor (about 130 ns) long before the change
.ic v(atest)=1.1947 v(pad)=1.1947
.param code_value = 255 path_value = 1
.include $ROOT/benches/guesses.inc

.control
save v(out) v(xdut.xloop.lad) v(xdut.xloop.en_lad_hv) v(vdda)
tran 5n 8u
let lsb = 1.2 / 256

* sentinels, so that a failed measure stops the run instead of keeping a stale value
let unset = -1e9
let out_before = unset
let lad_before = unset
let supply = unset
let lad_closes = unset
let lad_closed = unset
let out_high = unset
let out_low = unset
meas tran out_before find v(out) at = 1.9u
meas tran lad_before find v(xdut.xloop.lad) at = 1.9u
meas tran supply find v(vdda) at = 1.9u
let half_supply = supply / 2
meas tran lad_closes when v(xdut.xloop.en_lad_hv) = $&half_supply rise = 1 from = 2u
let closed_at = lad_closes + 100n
meas tran lad_closed find v(xdut.xloop.lad) at = $&closed_at
meas tran out_high max v(out) from = 2u to = 8u
meas tran out_low min v(out) from = 2u to = 8u
foreach name out_before lad_before supply lad_closes lad_closed out_high out_low
  if $name = unset
    echo "measure $name failed"
    quit 1
  end
end

let out_lad_lsb = (out_before - lad_before) / lsb

* lad is read 100 ns after the ladder enable rises, when its filtered gate has closed and the
* charge sharing with the pad is over, but the tester's static drop (0.5 us time constant) has
* hardly begun
let lad_jump_lsb = (lad_closed - lad_before) / lsb

let out_move_lsb = (out_high - out_before) / lsb
if out_before - out_low > out_high - out_before
  let out_move_lsb = (out_before - out_low) / lsb
end
print out_lad_lsb lad_jump_lsb out_move_lsb
.endc
.end
