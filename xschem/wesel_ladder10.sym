v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -290 80 -290 {}
L 4 -80 290 80 290 {}
L 4 -80 -290 -80 290 {}
L 4 80 -290 80 290 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=t6 dir=in}
B 5 -102.5 -252.5 -97.5 -247.5 {name=t5 dir=in}
B 5 -102.5 -232.5 -97.5 -227.5 {name=t4 dir=in}
B 5 -102.5 -212.5 -97.5 -207.5 {name=t3 dir=in}
B 5 -102.5 -192.5 -97.5 -187.5 {name=t2 dir=in}
B 5 -102.5 -172.5 -97.5 -167.5 {name=t1 dir=in}
B 5 -102.5 -152.5 -97.5 -147.5 {name=t0 dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=tb6 dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=tb5 dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=tb4 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=tb3 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=tb2 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=tb1 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=tb0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=d6 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=d5 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=d4 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=d3 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=d2 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=d1 dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=d0 dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=db6 dir=in}
B 5 -102.5 167.5 -97.5 172.5 {name=db5 dir=in}
B 5 -102.5 187.5 -97.5 192.5 {name=db4 dir=in}
B 5 -102.5 207.5 -97.5 212.5 {name=db3 dir=in}
B 5 -102.5 227.5 -97.5 232.5 {name=db2 dir=in}
B 5 -102.5 247.5 -97.5 252.5 {name=db1 dir=in}
B 5 -102.5 267.5 -97.5 272.5 {name=db0 dir=in}
B 5 -42.5 -312.5 -37.5 -307.5 {name=vrefh dir=inout}
B 5 -42.5 307.5 -37.5 312.5 {name=vrefl dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=lad dir=out}
B 5 37.5 -312.5 42.5 -307.5 {name=vdda dir=inout}
B 5 37.5 307.5 42.5 312.5 {name=vssa dir=inout}
L 4 -100 -270 -80 -270 {}
T {t6} -75 -276 0 0 0.2 0.2 {}
L 4 -100 -250 -80 -250 {}
T {t5} -75 -256 0 0 0.2 0.2 {}
L 4 -100 -230 -80 -230 {}
T {t4} -75 -236 0 0 0.2 0.2 {}
L 4 -100 -210 -80 -210 {}
T {t3} -75 -216 0 0 0.2 0.2 {}
L 4 -100 -190 -80 -190 {}
T {t2} -75 -196 0 0 0.2 0.2 {}
L 4 -100 -170 -80 -170 {}
T {t1} -75 -176 0 0 0.2 0.2 {}
L 4 -100 -150 -80 -150 {}
T {t0} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
T {tb6} -75 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
T {tb5} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -90 -80 -90 {}
T {tb4} -75 -96 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {tb3} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {tb2} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {tb1} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {tb0} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {d6} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {d5} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {d4} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {d3} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {d2} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {d1} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
T {d0} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
T {db6} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
T {db5} -75 164 0 0 0.2 0.2 {}
L 4 -100 190 -80 190 {}
T {db4} -75 184 0 0 0.2 0.2 {}
L 4 -100 210 -80 210 {}
T {db3} -75 204 0 0 0.2 0.2 {}
L 4 -100 230 -80 230 {}
T {db2} -75 224 0 0 0.2 0.2 {}
L 4 -100 250 -80 250 {}
T {db1} -75 244 0 0 0.2 0.2 {}
L 4 -100 270 -80 270 {}
T {db0} -75 264 0 0 0.2 0.2 {}
L 4 -40 -310 -40 -290 {}
T {vrefh} -35 -285 0 0 0.2 0.2 {}
L 4 -40 290 -40 310 {}
T {vrefl} -35 270 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {lad} 75 -6 0 1 0.2 0.2 {}
L 4 40 -310 40 -290 {}
T {vdda} 35 -285 0 1 0.2 0.2 {}
L 4 40 290 40 310 {}
T {vssa} 35 270 0 1 0.2 0.2 {}
T {@symname} -40 315 0 0 0.25 0.25 {}
T {@name} -40 -330 0 0 0.25 0.25 {}
