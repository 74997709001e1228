entry: test entry at code 255 with ATEST at 0 V, a path change and the exit, path chosen by sel
.include $ROOT/spice/wesel_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/code_bits.inc
.include $ROOT/benches/sequencer.inc
.model seq_rtl d_cosim simulation = "ivlng" delay = 25n sim_args = ["$ROOT/build/seq/wesel_seq.vvp"]

xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel_analog

* tester: load 255, enter test mode at 2 us, change path at 140 us, leave test mode at 150 us.
* the buffered path closes near 128 us on either setting of sel, and with sel high the sequencer
* moves to the ladder path about 1 us later
vrst rst_n_a 0 pwl(0 0 100n 0 101n {vddd})
vcode code 0 pwl(0 0 0.2u 0 0.201u 255)
vtest test_en_a 0 pwl(0 0 2u 0 2.001u {vddd} 150u {vddd} 150.001u 0)
vsel sel_lad_a 0 pwl(0 {sel * vddd} 140u {sel * vddd} 140.001u {(1 - sel) * vddd})
vstrobe strobe_a 0 0

.param code_value = 0 path_value = 0
.include $ROOT/benches/guesses.inc

.control
save v(out) v(atest) v(en_buf) v(en_lad) v(vddd)
tran 10n 160u
let lsb = 1.2 / 256

* sentinels, so that a failed measure stops the run instead of keeping a stale value
let unset = -1e9
let before = unset
let out_move_lsb = unset
let entry_move_lsb = unset
let change_move_lsb = unset
let exit_move_lsb = unset
let pre1_move_lsb = unset
let pre2_move_lsb = unset
let atest_settled = unset
let core = unset
let buffer_closes = unset
let ladder_closes = unset
meas tran before find v(out) at = 1.9u
let movement = abs(v(out) - before) / lsb
meas tran out_move_lsb max movement from = 2u to = 160u
meas tran entry_move_lsb max movement from = 2u to = 139u
meas tran change_move_lsb max movement from = 140u to = 149u
meas tran exit_move_lsb max movement from = 150u to = 160u
* each precharge step on its own
meas tran pre1_move_lsb max movement from = 2u to = 122u
meas tran pre2_move_lsb max movement from = 122u to = 128u
let gap = abs(v(atest) - v(out)) / lsb
meas tran atest_settled when gap = 0.25 cross = last from = 2u to = 139u

* clocks from the buffered enable to the first ladder enable, at least 50 on either setting
meas tran core find v(vddd) at = 1.9u
let half_core = core / 2
meas tran buffer_closes when v(en_buf) = $&half_core rise = 1 from = 2u
meas tran ladder_closes when v(en_lad) = $&half_core rise = 1 from = 2u
foreach name before out_move_lsb entry_move_lsb change_move_lsb exit_move_lsb pre1_move_lsb pre2_move_lsb atest_settled core buffer_closes ladder_closes
  if $name = unset
    echo "measure $name failed"
    quit 1
  end
end

let atest_settle_us = (atest_settled - 2u) * 1e6
let ladder_wait_clocks = (ladder_closes - buffer_closes) / 20n
print atest_settle_us ladder_wait_clocks
.endc
.end
