lin: static transfer of the whole macro over all codes
.include $ROOT/spice/wesel_analog.spice
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/fixture.inc

xdut dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 en_pre1 en_pre2 en_buf en_lad
+ vrefh vrefl out atest vdda vssa vddd vssd wesel_analog

* one code every 0.8 us from 0 to 255, each bit a square wave, read at the end of each hold. Against
* a 1.6 us hold no code from 3 to 252 moves by more than 0.01 LSB. Only the settled value counts, so
* the edges may take coarse steps
.option trtol=40 chgtol=1e-12
.param hold_time = 0.8u
.csparam hold = {hold_time}
vc7 c7 0 pulse(0 {vddd} {128*hold_time} 1n 1n {128*hold_time-1n} {256*hold_time})
vc6 c6 0 pulse(0 {vddd} {64*hold_time} 1n 1n {64*hold_time-1n} {128*hold_time})
vc5 c5 0 pulse(0 {vddd} {32*hold_time} 1n 1n {32*hold_time-1n} {64*hold_time})
vc4 c4 0 pulse(0 {vddd} {16*hold_time} 1n 1n {16*hold_time-1n} {32*hold_time})
vc3 c3 0 pulse(0 {vddd} {8*hold_time} 1n 1n {8*hold_time-1n} {16*hold_time})
vc2 c2 0 pulse(0 {vddd} {4*hold_time} 1n 1n {4*hold_time-1n} {8*hold_time})
vc1 c1 0 pulse(0 {vddd} {2*hold_time} 1n 1n {2*hold_time-1n} {4*hold_time})
vc0 c0 0 pulse(0 {vddd} {hold_time} 1n 1n {hold_time-1n} {2*hold_time})
ve_pre1 e_pre1 0 0
ve_pre2 e_pre2 0 0
ve_buf e_buf 0 0
ve_lad e_lad 0 0
.param code_value = 0 path_value = 0
.include $ROOT/benches/guesses.inc

* ac probe into lad for the ladder's source resistance
ilad 0 xdut.xloop.lad dc 0 ac 1

.control
* ladder source resistance from a 1 A ac probe at code 0
ac lin 1 1 1
let r_ladder = mag(v(xdut.xloop.lad))
let r_ladder_kohm = r_ladder / 1000
print r_ladder_kohm
set ac_plot = $curplot

save v(out) v(xdut.xloop.lad) v(xdut.xloop.xbuffer.stage) v(xdut.xloop.xbuffer.mirror) v(xdut.xloop.xbuffer.tail) v(vrefh) v(vrefl)
+ v(xdut.xloop.xladder.mid7) v(xdut.xloop.xladder.leg7)
let stop = 256 * hold
tran 100n $&stop
echo "# code vout" > lin.dat
echo "# code vlad" > lad.dat
let code = 0
while code < 256
  let at_time = (code + 0.98) * hold
  meas tran value find v(out) at = $&at_time
  meas tran ladder find v(xdut.xloop.lad) at = $&at_time
  echo "$&code $&value" >> lin.dat
  echo "$&code $&ladder" >> lad.dat
  if code = 3
    let out_3 = value
    let follow_3 = value - ladder
  end

  * both halves of the pair at code 0, where the rest switch holds the driver's gate, and code 3.
  * The extracted buffer renumbers its devices, so the margin is taken against 0.201 V, above the
  * largest saturation voltage that the schematic-only pairsat bench prints (0.172 V)
  if code < 4
    if code <> 1
      if code <> 2
        meas tran stage_now find v(xdut.xloop.xbuffer.stage) at = $&at_time
        meas tran mirror_now find v(xdut.xloop.xbuffer.mirror) at = $&at_time
        meas tran tail_now find v(xdut.xloop.xbuffer.tail) at = $&at_time
        let vsd_low = tail_now - stage_now
        if tail_now - mirror_now < vsd_low
          let vsd_low = tail_now - mirror_now
        end
        if code = 0
          let pair_vsd_code0 = vsd_low
        else
          let pair_vsd_code3 = vsd_low
        end
      end
    end
  end
  if code = 127
    let out_127 = value
    meas tran low_leg find v(xdut.xloop.xladder.leg7) at = $&at_time
    meas tran low_mid find v(xdut.xloop.xladder.mid7) at = $&at_time
    meas tran low_rail find v(vrefl) at = $&at_time
  end
  if code = 128
    let out_128 = value
    let offset_128_mv = (value - ladder) * 1000
    meas tran high_leg find v(xdut.xloop.xladder.leg7) at = $&at_time
    meas tran high_mid find v(xdut.xloop.xladder.mid7) at = $&at_time
    meas tran high_rail find v(vrefh) at = $&at_time
  end
  if code = 252
    let out_252 = value
  end
  if code >= 3
    if code <= 40
      let follow = value - ladder
      if code = 3
        let follow_low = follow
        let follow_high = follow
      end
      if follow < follow_low
        let follow_low = follow
      end
      if follow > follow_high
        let follow_high = follow
      end
    end
  end
  if code = 40
    let follow_40 = value - ladder
  end
  let code = code + 1
end
let fitted_lsb = (out_252 - out_3) / 249
let dnl_127_128 = (out_128 - out_127) / fitted_lsb - 1
let follow_code3_mv = follow_3 * 1000
let follow_code40_mv = follow_40 * 1000
let follow_move_mv = (follow_high - follow_low) * 1000
let pair_margin = pair_vsd_code0 - 0.201
if pair_vsd_code3 < pair_vsd_code0
  let pair_margin = pair_vsd_code3 - 0.201
end
* msb switches, with the current from the drop across one unit
let switch_high_ohm = (high_rail - high_leg) / (high_leg - high_mid) * {$ac_plot}.r_ladder
let switch_low_ohm = (low_leg - low_rail) / (low_mid - low_leg) * {$ac_plot}.r_ladder
print switch_high_ohm switch_low_ohm
print dnl_127_128 follow_code3_mv follow_code40_mv follow_move_mv pair_vsd_code0 pair_vsd_code3 pair_margin offset_128_mv

.endc
.end
