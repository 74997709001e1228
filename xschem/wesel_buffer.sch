v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -500 150 -500 {lab=vdda}
N 150 -500 220 -500 {lab=vdda}
N 220 -500 250 -500 {lab=vdda}
N 250 -500 350 -500 {lab=vdda}
N 350 -500 820 -500 {lab=vdda}
N 820 -500 850 -500 {lab=vdda}
N -300 300 120 300 {lab=vssa}
N 120 300 150 300 {lab=vssa}
N 150 300 320 300 {lab=vssa}
N 320 300 350 300 {lab=vssa}
N 350 300 490 300 {lab=vssa}
N 490 300 820 300 {lab=vssa}
N 820 300 850 300 {lab=vssa}
N -300 -430 160 -430 {lab=vb1}
N 160 -430 180 -430 {lab=vb1}
N 160 -430 160 -470 {lab=vb1}
N 160 -470 760 -470 {lab=vb1}
N 760 -470 760 -430 {lab=vb1}
N 760 -430 780 -430 {lab=vb1}
N -300 -380 740 -380 {lab=vb2}
N 740 -380 740 -300 {lab=vb2}
N 740 -300 780 -300 {lab=vb2}
N 220 -460 220 -500 {lab=vdda}
N 220 -430 250 -430 {lab=vdda}
N 250 -430 250 -500 {lab=vdda}
N 220 -400 220 -350 {lab=tail}
N 120 -350 220 -350 {lab=tail}
N 220 -350 320 -350 {lab=tail}
N 120 -330 120 -350 {lab=tail}
N 320 -330 320 -350 {lab=tail}
N 120 -300 150 -300 {lab=vdda}
N 150 -300 150 -500 {lab=vdda}
N 320 -300 350 -300 {lab=vdda}
N 350 -300 350 -500 {lab=vdda}
N -300 -300 80 -300 {lab=inn}
N -300 -220 260 -220 {lab=inp}
N 260 -220 260 -300 {lab=inp}
N 260 -300 280 -300 {lab=inp}
N 120 -270 120 60 {lab=mirror}
N 120 60 120 80 {lab=mirror}
N 120 140 120 170 {lab=diode}
N 80 200 60 200 {lab=mirror}
N 60 200 60 60 {lab=mirror}
N 60 60 120 60 {lab=mirror}
N 120 60 200 60 {lab=mirror}
N 200 60 200 200 {lab=mirror}
N 200 200 280 200 {lab=mirror}
N 120 230 120 240 {lab=sa}
N 120 200 150 200 {lab=vssa}
N 150 200 150 300 {lab=vssa}
N 320 -270 320 0 {lab=stage}
N 320 0 320 170 {lab=stage}
N 320 230 320 240 {lab=sb}
N 320 200 350 200 {lab=vssa}
N 350 200 350 300 {lab=vssa}
N 320 0 460 0 {lab=stage}
N 460 0 560 0 {lab=stage}
N 560 0 740 0 {lab=stage}
N 740 0 740 200 {lab=stage}
N 740 200 780 200 {lab=stage}
N 560 0 560 30 {lab=stage}
N 560 90 560 120 {lab=zero}
N 560 120 660 120 {lab=zero}
N 660 120 660 90 {lab=zero}
N 660 30 660 -50 {lab=out}
N 660 -50 820 -50 {lab=out}
N 820 -460 820 -500 {lab=vdda}
N 820 -430 850 -430 {lab=vdda}
N 850 -430 850 -500 {lab=vdda}
N 820 -400 820 -350 {lab=source}
N 820 -330 820 -350 {lab=source}
N 820 -300 850 -300 {lab=source}
N 850 -300 850 -350 {lab=source}
N 850 -350 820 -350 {lab=source}
N 820 -270 820 -50 {lab=out}
N 820 -50 820 170 {lab=out}
N 820 -50 1100 -50 {lab=out}
N 820 230 820 300 {lab=vssa}
N 820 200 850 200 {lab=vssa}
N 850 200 850 300 {lab=vssa}
N 460 390 460 0 {lab=stage}
N -300 420 420 420 {lab=lift}
N 460 450 460 480 {lab=rest}
N 460 480 460 500 {lab=rest}
N 420 530 420 480 {lab=rest}
N 420 480 460 480 {lab=rest}
N 420 580 420 530 {lab=rest}
N 640 580 420 580 {lab=rest}
N 640 510 640 580 {lab=rest}
N 460 420 490 420 {lab=vssa}
N 460 530 490 530 {lab=vssa}
N 460 560 490 560 {lab=vssa}
N 490 300 490 420 {lab=vssa}
N 490 420 490 530 {lab=vssa}
N 490 530 490 560 {lab=vssa}
N 580 480 600 480 {lab=vb1}
N 640 450 670 450 {lab=vdda}
N 670 450 670 480 {lab=vdda}
N 640 480 670 480 {lab=vdda}
C {ipin.sym} -300 -220 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -300 0 0 {name=p2 lab=inn}
C {opin.sym} 1100 -50 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -430 0 1 {name=p4 lab=vb1}
C {iopin.sym} -300 -380 0 1 {name=p5 lab=vb2}
C {iopin.sym} -300 -500 0 1 {name=p6 lab=vdda}
C {iopin.sym} -300 300 0 1 {name=p7 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -430 0 0 {name=M1
l=2u
w=4.4u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=M2
l=2u
w=50u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M3
l=2u
w=50u
ng=1
m=8
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=M4
l=4u
w=12u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M5
l=4u
w=12u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -430 0 0 {name=M6
l=2u
w=4.4u
ng=1
m=20
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M7
l=2u
w=4.4u
ng=1
m=20
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M8
l=0.5u
w=100u
ng=2
m=15
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -300 420 0 0 {name=p8 lab=lift}
C {lab_pin.sym} 580 480 0 0 {name=l7 lab=vb1}
C {lab_pin.sym} 670 450 0 1 {name=l8 lab=vdda}
C {lab_wire.sym} 530 580 0 0 {name=l9 lab=rest}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 420 0 0 {name=M9
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 530 0 0 {name=M10
l=0.5u
w=1.8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 480 0 0 {name=M11
l=2u
w=4.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 660 60 0 0 {name=R1
w=2e-6
l=17e-6
b=0
m=1
body=vssa
model=rppd
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 120 110 0 0 {name=R2
w=1e-6
l=58e-6
b=0
m=1
body=vssa
model=rppd
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 120 270 0 0 {name=R3
w=2e-6
l=24e-6
b=0
m=1
body=vssa
model=rppd
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 270 0 0 {name=R4
w=2e-6
l=24e-6
b=0
m=1
body=vssa
model=rppd
spiceprefix=X
}
C {lab_wire.sym} 120 235 0 0 {name=l10 lab=sa}
C {lab_wire.sym} 320 235 0 0 {name=l11 lab=sb}
C {sg13g2_pr/cap_cmim.sym} 560 60 0 0 {name=C1
w=44e-6
l=44e-6
m=1
model=cap_cmim
spiceprefix=X
}
C {lab_wire.sym} 270 -350 0 0 {name=l1 lab=tail}
C {lab_wire.sym} 120 20 0 0 {name=l2 lab=mirror}
C {lab_wire.sym} 120 155 0 0 {name=l6 lab=diode}
C {lab_wire.sym} 440 0 0 0 {name=l3 lab=stage}
C {lab_wire.sym} 610 120 0 0 {name=l4 lab=zero}
C {lab_wire.sym} 820 -370 0 0 {name=l5 lab=source}
T {tail, four bias units, 40 uA at tt and 15 uA at slow_cold} 260 -470 0 0 0.2 0.2 {}
T {pair in moderate inversion, 800 um2 a side, wide so that its gm holds the mirror's
mismatch to 0.7 mV sigma at the input, well on VDDA so that it stays saturated at a 0 V input} -60 -270 0 0 0.2 0.2 {}
T {matched to M2} 360 -270 0 0 0.2 0.2 {}
T {about 14 kohm, 10 kohm plus R3's drop again: holds M4's drain at the driver's gate
level, so that M4 and M5 see the same Vds and the weak-inversion driver adds no systematic offset} -220 100 0 0 0.2 0.2 {}
T {mirror, two bias units a side, short enough to keep its pole near 3x unity gain}
T {R3, R4: source degeneration, about 3 kohm a side, drawn alike side by side. About 60 mV
at tt and 100 mV at fast_hot, well under M5's Vds at the driver's 0.5 V gate. It cuts the
mirror's threshold mismatch at the input, one sigma of the offset from 0.53 to 0.38 mV over
100 samples, for 3 deg of phase margin at fast_hot, where the pair's drain capacitance
now sees the mirror's higher node resistance} -220 330 0 0 0.2 0.2 {} -120 240 0 0 0.2 0.2 {}
T {mirror output, matched to M4} 360 230 0 0 0.2 0.2 {}
T {output source, twenty units, five times the tail, so that the output stage outruns
the first stage's slew into 5 pF and the driver gate never collapses} 870 -460 0 0 0.2 0.2 {}
T {cascode, twenty M2 units, holds M6 at the bias unit's Vsd} 870 -330 0 0 0.2 0.2 {}
T {driver, wide and short to stay in weak inversion at code 3 and fast_hot, two fingers a unit
so that each unit's drain strip is shared and OUT sees half the drain junction} 870 230 0 0 0.2 0.2 {}
T {Rz about 2.3 kohm: the zero stays in the left half plane near 2x unity gain, and the
loop gain where it flattens above the zero stays 12 dB under 0 dB at fast_hot} 690 50 0 0 0.2 0.2 {}
T {Cc 2.9 pF for the wider pair, unity gain 13.8 MHz at tt and 7.6 MHz at slow_cold, where the bias current falls to 0.4x} 380 140 0 0 0.2 0.2 {}
T {rest switch, closed at code 0 only, so that the fitted codes never see the rest level} 100 380 0 0 0.2 0.2 {}
T {rest level, a driver-length diode on one bias unit: at code 0 it holds the driver's gate
near 0.84 V at every corner, so OUT rests 2.5 to 3.2 mV above VREFL, below code 1,
and the loop never winds the gate up} 100 600 0 0 0.2 0.2 {}
T {one bias unit} 690 500 0 0 0.2 0.2 {}
