* thermometer lines and low bits of the voltage on node code, for the std-cell drivers.
* line tK rises at code 128 (rank + 1), the decoder's rank being t3 0, t4 1, t2 2, t5 3, t1 4,
* t6 5, t0 6
.subckt code_lines10 code t6 t5 t4 t3 t2 t1 t0 c6 c5 c4 c3 c2 c1 c0 vddd
bt3 t3 0 v = v(vddd) * min(1, floor((v(code) + 0.5) / 128))
bt4 t4 0 v = v(vddd) * min(1, floor((v(code) + 0.5) / 256))
bt2 t2 0 v = v(vddd) * min(1, floor((v(code) + 0.5) / 384))
bt5 t5 0 v = v(vddd) * min(1, floor((v(code) + 0.5) / 512))
bt1 t1 0 v = v(vddd) * min(1, floor((v(code) + 0.5) / 640))
bt6 t6 0 v = v(vddd) * min(1, floor((v(code) + 0.5) / 768))
bt0 t0 0 v = v(vddd) * min(1, floor((v(code) + 0.5) / 896))

b6 c6 0 v = v(vddd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
b5 c5 0 v = v(vddd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
b4 c4 0 v = v(vddd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
b3 c3 0 v = v(vddd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
b2 c2 0 v = v(vddd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
b1 c1 0 v = v(vddd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
b0 c0 0 v = v(vddd) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
.ends
