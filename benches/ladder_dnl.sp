ladder_dnl: static transfer of the drawn ladder at lad over the fitted codes
* supplies, and the references behind 2 ohm as in the macro benches
vdda vdda 0 {vdd}
vvssa vssa 0 0
vrefh refh_src 0 {vref}
rrefh refh_src vrefh 2
rrefl vrefl 0 2

* code bits at VDDA level and their complements
vcode code 0 0
.include $ROOT/benches/code_bits.inc
xbits code c7 c6 c5 c4 c3 c2 c1 c0 vdda code_bits
bnot7 cb7 0 v = v(vdda) - v(c7)
bnot6 cb6 0 v = v(vdda) - v(c6)
bnot5 cb5 0 v = v(vdda) - v(c5)
bnot4 cb4 0 v = v(vdda) - v(c4)
bnot3 cb3 0 v = v(vdda) - v(c3)
bnot2 cb2 0 v = v(vdda) - v(c2)
bnot1 cb1 0 v = v(vdda) - v(c1)
bnot0 cb0 0 v = v(vdda) - v(c0)

* each gate behind 1 kohm, above the on-resistance of the level shifter's output pull-up (wesel_ls
* M9, w = 10 um, ng = 2: 0.53 kohm at tt and 0.69 kohm at ss, at 3.3 V and 27 C)
rd7 c7 d7 1k
rd6 c6 d6 1k
rd5 c5 d5 1k
rd4 c4 d4 1k
rd3 c3 d3 1k
rd2 c2 d2 1k
rd1 c1 d1 1k
rd0 c0 d0 1k
rdb7 cb7 db7 1k
rdb6 cb6 db6 1k
rdb5 cb5 db5 1k
rdb4 cb4 db4 1k
rdb3 cb3 db3 1k
rdb2 cb2 db2 1k
rdb1 cb1 db1 1k
rdb0 cb0 db0 1k

xdut d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 vrefh vrefl lad vdda vssa wesel_ladder

* the ladder has no state, so a DC sweep over the fitted codes gives each code's settled level.
* echo prints six significant digits, 10 uV above 1 V, which is 0.002 LSB
.control
save v(lad)
dc vcode 3 252 1
let level = v(lad)
let count = length(level)
echo "# code lad" > ladder.dat
let index = 0
while index < count
  let code = index + 3
  let value = level[index]
  echo "$&code $&value" >> ladder.dat
  let index = index + 1
end
.endc
.end
