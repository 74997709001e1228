* binary keys of the voltage on node code, for the 10-bit sequencer's code pins
.subckt code_keys10 code k9 k8 k7 k6 k5 k4 k3 k2 k1 k0 vddd
b9 k9 0 v = v(vddd) * (floor((v(code) + 0.5) / 512) - 2 * floor((v(code) + 0.5) / 1024))
b8 k8 0 v = v(vddd) * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))
b7 k7 0 v = v(vddd) * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
b6 k6 0 v = v(vddd) * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
b5 k5 0 v = v(vddd) * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
b4 k4 0 v = v(vddd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
b3 k3 0 v = v(vddd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
b2 k2 0 v = v(vddd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
b1 k1 0 v = v(vddd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
b0 k0 0 v = v(vddd) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
.ends
