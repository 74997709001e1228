ladder10_dnl: static transfer of the drawn Wesel10 ladder at lad over every code
* supplies, and the references behind 2 ohm as in the macro benches
vdda vdda 0 {vdd}
vvssa vssa 0 0
vrefh refh_src 0 {vref}
rrefh refh_src vrefh 2
rrefl vrefl 0 2

* thermometer lines and low bits at VDDA level, and their complements
vcode code 0 0
.include $ROOT/benches/code_lines10.inc
xlines code line_t6 line_t5 line_t4 line_t3 line_t2 line_t1 line_t0
+ line_d6 line_d5 line_d4 line_d3 line_d2 line_d1 line_d0 vdda code_lines10
bnot_t6 line_tb6 0 v = v(vdda) - v(line_t6)
bnot_t5 line_tb5 0 v = v(vdda) - v(line_t5)
bnot_t4 line_tb4 0 v = v(vdda) - v(line_t4)
bnot_t3 line_tb3 0 v = v(vdda) - v(line_t3)
bnot_t2 line_tb2 0 v = v(vdda) - v(line_t2)
bnot_t1 line_tb1 0 v = v(vdda) - v(line_t1)
bnot_t0 line_tb0 0 v = v(vdda) - v(line_t0)
bnot6 line_db6 0 v = v(vdda) - v(line_d6)
bnot5 line_db5 0 v = v(vdda) - v(line_d5)
bnot4 line_db4 0 v = v(vdda) - v(line_d4)
bnot3 line_db3 0 v = v(vdda) - v(line_d3)
bnot2 line_db2 0 v = v(vdda) - v(line_d2)
bnot1 line_db1 0 v = v(vdda) - v(line_d1)
bnot0 line_db0 0 v = v(vdda) - v(line_d0)

* each gate behind 1 kohm, above the on-resistance of the level shifter's output pull-up (wesel_ls
* M9, w = 10 um, ng = 2: 0.53 kohm at tt and 0.69 kohm at ss, at 3.3 V and 27 C)
rt6 line_t6 t6 1k
rt5 line_t5 t5 1k
rt4 line_t4 t4 1k
rt3 line_t3 t3 1k
rt2 line_t2 t2 1k
rt1 line_t1 t1 1k
rt0 line_t0 t0 1k
rtb6 line_tb6 tb6 1k
rtb5 line_tb5 tb5 1k
rtb4 line_tb4 tb4 1k
rtb3 line_tb3 tb3 1k
rtb2 line_tb2 tb2 1k
rtb1 line_tb1 tb1 1k
rtb0 line_tb0 tb0 1k
rd6 line_d6 d6 1k
rd5 line_d5 d5 1k
rd4 line_d4 d4 1k
rd3 line_d3 d3 1k
rd2 line_d2 d2 1k
rd1 line_d1 d1 1k
rd0 line_d0 d0 1k
rdb6 line_db6 db6 1k
rdb5 line_db5 db5 1k
rdb4 line_db4 db4 1k
rdb3 line_db3 db3 1k
rdb2 line_db2 db2 1k
rdb1 line_db1 db1 1k
rdb0 line_db0 db0 1k

xdut t6 t5 t4 t3 t2 t1 t0 tb6 tb5 tb4 tb3 tb2 tb1 tb0 d6 d5 d4 d3 d2 d1 d0 db6 db5 db4 db3 db2 db1 db0
+ vrefh vrefl lad vdda vssa wesel_ladder10

* the ladder has no state, so a DC sweep gives each code's settled level.
* echo prints only six significant digits (10 uV above 1 V, 0.009 LSB), so each level is written
* digit by digit to 0.1 uV, with its sign in front
.control
save v(lad)
dc vcode 0 1023 1
let level = v(lad)
let count = length(level)
let tenths = floor(abs(level) * 1e7 + 0.5)
set point = "."
echo "# code lad" > ladder10.dat
let index = 0
while index < count
  let code = index
  let whole = floor(tenths[index] / 1e7)
  let digit1 = floor(tenths[index] / 1e6) - 10 * floor(tenths[index] / 1e7)
  let digit2 = floor(tenths[index] / 1e5) - 10 * floor(tenths[index] / 1e6)
  let digit3 = floor(tenths[index] / 1e4) - 10 * floor(tenths[index] / 1e5)
  let digit4 = floor(tenths[index] / 1e3) - 10 * floor(tenths[index] / 1e4)
  let digit5 = floor(tenths[index] / 1e2) - 10 * floor(tenths[index] / 1e3)
  let digit6 = floor(tenths[index] / 1e1) - 10 * floor(tenths[index] / 1e2)
  let digit7 = tenths[index] - 10 * floor(tenths[index] / 1e1)
  set sign = ""
  if level[index] < 0
    set sign = "-"
  end
  echo "$&code $sign$&whole$point$&digit1$&digit2$&digit3$&digit4$&digit5$&digit6$&digit7" >> ladder10.dat
  let index = index + 1
end
.endc
.end
