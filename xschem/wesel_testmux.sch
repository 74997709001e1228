v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -400 -290 -300 -290 {lab=out}
N -300 -290 400 -290 {lab=out}
N -300 -290 -300 150 {lab=out}
N -300 150 -300 550 {lab=out}
N 400 -230 400 -200 {lab=pre1_tap}
N 400 -200 400 -170 {lab=pre1_tap}
N 400 -200 600 -200 {lab=pre1_tap}
N 400 -110 400 -30 {lab=pre1_mid}
N 400 -30 620 -30 {lab=pre1_mid}
N 620 -30 880 -30 {lab=pre1_mid}
N 620 30 880 30 {lab=atest}
N 880 30 1850 30 {lab=atest}
N 620 0 660 0 {lab=vssa}
N 880 0 840 0 {lab=vdda}
N 480 0 580 0 {lab=en_pre1}
N 1020 0 920 0 {lab=en_pre1b}
N -300 150 400 150 {lab=out}
N 400 210 400 350 {lab=pre2_mid}
N 400 350 620 350 {lab=pre2_mid}
N 620 350 880 350 {lab=pre2_mid}
N 620 410 880 410 {lab=atest}
N 880 410 1850 410 {lab=atest}
N 620 380 660 380 {lab=vssa}
N 880 380 840 380 {lab=vdda}
N 580 380 540 380 {lab=pre2_gate}
N 540 380 440 380 {lab=pre2_gate}
N 540 380 540 430 {lab=pre2_gate}
N 540 490 540 510 {lab=vssa}
N 440 440 440 480 {lab=en_pre2}
N 440 480 360 480 {lab=en_pre2}
N 920 380 960 380 {lab=pre2_gateb}
N 960 380 1080 380 {lab=pre2_gateb}
N 960 380 960 330 {lab=pre2_gateb}
N 960 270 960 250 {lab=vdda}
N 1080 320 1080 280 {lab=en_pre2b}
N 1080 280 1160 280 {lab=en_pre2b}
N -300 550 400 550 {lab=out}
N 400 610 400 750 {lab=buf_mid}
N 400 750 620 750 {lab=buf_mid}
N 620 750 880 750 {lab=buf_mid}
N 620 810 880 810 {lab=atest}
N 880 810 1850 810 {lab=atest}
N 620 780 660 780 {lab=vssa}
N 880 780 840 780 {lab=vdda}
N 580 780 540 780 {lab=buf_gate}
N 540 780 440 780 {lab=buf_gate}
N 540 780 540 830 {lab=buf_gate}
N 540 890 540 910 {lab=vssa}
N 440 840 440 880 {lab=en_buf}
N 440 880 360 880 {lab=en_buf}
N 920 780 960 780 {lab=buf_gateb}
N 960 780 1080 780 {lab=buf_gateb}
N 960 780 960 730 {lab=buf_gateb}
N 960 670 960 650 {lab=vdda}
N 1080 720 1080 680 {lab=en_bufb}
N 1080 680 1160 680 {lab=en_bufb}
N -400 1070 620 1070 {lab=lad}
N 620 1070 880 1070 {lab=lad}
N 620 1130 880 1130 {lab=atest}
N 880 1130 1850 1130 {lab=atest}
N 620 1100 660 1100 {lab=vssa}
N 880 1100 840 1100 {lab=vdda}
N 580 1100 540 1100 {lab=lad_gate}
N 540 1100 440 1100 {lab=lad_gate}
N 540 1100 540 1150 {lab=lad_gate}
N 540 1210 540 1230 {lab=vssa}
N 440 1160 440 1200 {lab=en_lad}
N 440 1200 360 1200 {lab=en_lad}
N 920 1100 960 1100 {lab=lad_gateb}
N 960 1100 1080 1100 {lab=lad_gateb}
N 960 1100 960 1050 {lab=lad_gateb}
N 960 990 960 970 {lab=vdda}
N 1080 1040 1080 1000 {lab=en_ladb}
N 1080 1000 1160 1000 {lab=en_ladb}
N 1850 30 1850 410 {lab=atest}
N 1850 410 1850 610 {lab=atest}
N 1850 610 1850 810 {lab=atest}
N 1850 810 1850 1130 {lab=atest}
N 1850 610 1950 610 {lab=atest}
C {iopin.sym} -400 -290 0 1 {name=p1 lab=out}
C {iopin.sym} -400 1070 0 1 {name=p2 lab=lad}
C {iopin.sym} 1950 610 0 0 {name=p3 lab=atest}
C {ipin.sym} 480 0 0 0 {name=p4 lab=en_pre1}
C {ipin.sym} 1020 0 0 1 {name=p5 lab=en_pre1b}
C {ipin.sym} 360 480 0 0 {name=p6 lab=en_pre2}
C {ipin.sym} 1160 280 0 1 {name=p7 lab=en_pre2b}
C {ipin.sym} 360 880 0 0 {name=p8 lab=en_buf}
C {ipin.sym} 1160 680 0 1 {name=p9 lab=en_bufb}
C {ipin.sym} 360 1200 0 0 {name=p10 lab=en_lad}
C {ipin.sym} 1160 1000 0 1 {name=p11 lab=en_ladb}
C {iopin.sym} -400 -420 0 1 {name=p12 lab=vdda}
C {iopin.sym} -400 -380 0 1 {name=p13 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mpre1n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 1 {name=Mpre1p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 400 -260 0 0 {name=Rpre1a
w=0.5e-6
l=80e-6
model=rppd
body=vssa
spiceprefix=X
b=3
m=1
}
C {sg13g2_pr/rppd.sym} 400 -140 0 0 {name=Rpre1b
w=0.5e-6
l=80e-6
model=rppd
body=vssa
spiceprefix=X
b=3
m=1
}
C {sg13g2_pr/cap_cmim.sym} 600 -170 0 1 {name=Cpre1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 380 0 0 {name=Mpre2n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 380 0 1 {name=Mpre2p
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 400 180 0 0 {name=Rpre2
w=1e-6
l=42e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=Mbufn
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 1 {name=Mbufp
l=0.45u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 400 580 0 0 {name=Riso
w=2e-6
l=15e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=Mladn
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1100 0 1 {name=Mladp
l=0.45u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 440 410 2 0 {name=Rpre2g1
w=0.5e-6
l=112e-6
model=rhigh
body=vssa
spiceprefix=X
b=2
m=1
}
C {sg13g2_pr/cap_cmim.sym} 540 460 0 1 {name=Cpre2g1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 1080 350 0 0 {name=Rpre2g2
w=0.5e-6
l=112e-6
model=rhigh
body=vssa
spiceprefix=X
b=2
m=1
}
C {sg13g2_pr/cap_cmim.sym} 960 300 2 1 {name=Cpre2g2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 440 810 2 0 {name=Rbufg1
w=0.5e-6
l=190e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 540 860 0 1 {name=Cbufg1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1080 750 0 0 {name=Rbufg2
w=0.5e-6
l=190e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 960 700 2 1 {name=Cbufg2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 440 1130 2 0 {name=Rladg1
w=0.5e-6
l=190e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 540 1180 0 1 {name=Cladg1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1080 1070 0 0 {name=Rladg2
w=0.5e-6
l=190e-6
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 960 1020 2 1 {name=Cladg2
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 660 0 0 1 {name=l1 lab=vssa}
C {lab_pin.sym} 840 0 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 600 -140 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 660 380 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 840 380 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} 540 510 0 1 {name=l6 lab=vssa}
C {lab_pin.sym} 960 250 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 660 780 0 1 {name=l8 lab=vssa}
C {lab_pin.sym} 840 780 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 540 910 0 1 {name=l10 lab=vssa}
C {lab_pin.sym} 960 650 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 660 1100 0 1 {name=l12 lab=vssa}
C {lab_pin.sym} 840 1100 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 540 1230 0 1 {name=l14 lab=vssa}
C {lab_pin.sym} 960 970 0 1 {name=l15 lab=vdda}
C {lab_wire.sym} 480 -200 0 0 {name=l16 lab=pre1_tap}
C {lab_wire.sym} 500 -30 0 0 {name=l17 lab=pre1_mid}
C {lab_wire.sym} 500 350 0 0 {name=l18 lab=pre2_mid}
C {lab_wire.sym} 500 750 0 0 {name=l19 lab=buf_mid}
C {lab_wire.sym} 500 380 0 0 {name=l20 lab=pre2_gate}
C {lab_wire.sym} 1040 380 0 0 {name=l21 lab=pre2_gateb}
C {lab_wire.sym} 500 780 0 0 {name=l22 lab=buf_gate}
C {lab_wire.sym} 1040 780 0 0 {name=l23 lab=buf_gateb}
C {lab_wire.sym} 500 1100 0 0 {name=l24 lab=lad_gate}
C {lab_wire.sym} 1040 1100 0 0 {name=l25 lab=lad_gateb}
T {every resistor sits on the out side of its gate, so switch charge
and the discharged pad land on atest rather than on out} -260 -250 0 0 0.2 0.2 {}
T {Rpre1a, Rpre1b: 330 k holds the first step to 4 uA at fast_hot. rppd rather than rhigh,
because its 1.25x spread over the corners against about 2.2x lets one count serve
slow_cold and one step size serve fast_hot} 560 -300 0 0 0.2 0.2 {}
T {1 pF at the tap ramps the step current in over
about 80 ns, slow enough for the buffer to follow} 700 -190 0 0 0.2 0.2 {}
T {Mpre1n: minimum switch, its 2.5 k is lost in Rpre1a and Rpre1b
Mpre1p: same width as Mpre1n} 640 -85 0 0 0.2 0.2 {}
T {11 k, with the switch 13 k at slow_cold, so the
10 Mohm tester leaves atest only 1.6 mV low} 560 150 0 0 0.2 0.2 {}
T {Mpre2n: 1.2 k at slow_cold,
a tenth of the step
Mpre2p: same width as Mpre2n} 640 260 0 0 0.2 0.2 {}
T {1 M and 0.3 pF slow both gate edges to about 300 ns, so the 3 uA that the second step draws from out
ramps in instead of stepping (a 0.4 LSB dip at slow_cold without the filter). rhigh gives 1 M in a fifth
of the rppd area, and its wider spread only moves the edge} 640 450 0 0 0.2 0.2 {}
T {2 k keeps the tester's 50 pF off the loop} 560 555 0 0 0.2 0.2 {}
T {Mbufn: 0.64 k at slow_cold,
1 k allowed
Mbufp: three times Mbufn, so that
its overlap charge cancels the
nmos edge} 640 630 0 0 0.2 0.2 {}
T {100 k and 0.3 pF slow both gate edges to about 30 ns, so the nmos and pmos charge
cancels instead of kicking out by millivolts when the gate turns} 640 850 0 0 0.2 0.2 {}
T {Mladn: 0.64 k at slow_cold, 0.79 k at ff,
105 C and 3.0 V, 0.3 nA off leakage at fast_hot
Mladp: three times Mladn, because lad is a 9 k
node and takes the whole edge charge} 620 960 0 0 0.2 0.2 {}
T {100 k and 0.3 pF slow both gate edges to about 30 ns, so the nmos and pmos charge
cancels instead of kicking lad by millivolts when the gate turns} 640 1170 0 0 0.2 0.2 {}
