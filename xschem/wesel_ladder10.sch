v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -1400 0 0 {name=p1 lab=t6}
C {ipin.sym} -800 -1370 0 0 {name=p2 lab=t5}
C {ipin.sym} -800 -1340 0 0 {name=p3 lab=t4}
C {ipin.sym} -800 -1310 0 0 {name=p4 lab=t3}
C {ipin.sym} -800 -1280 0 0 {name=p5 lab=t2}
C {ipin.sym} -800 -1250 0 0 {name=p6 lab=t1}
C {ipin.sym} -800 -1220 0 0 {name=p7 lab=t0}
C {ipin.sym} -800 -1190 0 0 {name=p8 lab=tb6}
C {ipin.sym} -800 -1160 0 0 {name=p9 lab=tb5}
C {ipin.sym} -800 -1130 0 0 {name=p10 lab=tb4}
C {ipin.sym} -800 -1100 0 0 {name=p11 lab=tb3}
C {ipin.sym} -800 -1070 0 0 {name=p12 lab=tb2}
C {ipin.sym} -800 -1040 0 0 {name=p13 lab=tb1}
C {ipin.sym} -800 -1010 0 0 {name=p14 lab=tb0}
C {ipin.sym} -800 -980 0 0 {name=p15 lab=d6}
C {ipin.sym} -800 -950 0 0 {name=p16 lab=d5}
C {ipin.sym} -800 -920 0 0 {name=p17 lab=d4}
C {ipin.sym} -800 -890 0 0 {name=p18 lab=d3}
C {ipin.sym} -800 -860 0 0 {name=p19 lab=d2}
C {ipin.sym} -800 -830 0 0 {name=p20 lab=d1}
C {ipin.sym} -800 -800 0 0 {name=p21 lab=d0}
C {ipin.sym} -800 -770 0 0 {name=p22 lab=db6}
C {ipin.sym} -800 -740 0 0 {name=p23 lab=db5}
C {ipin.sym} -800 -710 0 0 {name=p24 lab=db4}
C {ipin.sym} -800 -680 0 0 {name=p25 lab=db3}
C {ipin.sym} -800 -650 0 0 {name=p26 lab=db2}
C {ipin.sym} -800 -620 0 0 {name=p27 lab=db1}
C {ipin.sym} -800 -590 0 0 {name=p28 lab=db0}
C {iopin.sym} -800 -560 0 0 {name=p29 lab=vrefh}
C {iopin.sym} -800 -530 0 0 {name=p30 lab=vrefl}
C {opin.sym} -800 -500 0 0 {name=p31 lab=lad}
C {iopin.sym} -800 -470 0 0 {name=p32 lab=vdda}
C {iopin.sym} -800 -440 0 0 {name=p33 lab=vssa}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=Rt0a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 0 -270 0 -290 {lab=lad}
C {lab_pin.sym} 0 -290 3 0 {name=l1 sig_type=std_logic lab=lad}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=Rt0b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 0 -210 0 -170 {}
N 0 -110 0 -40 {}
N -60 -40 100 -40 {}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=midt0}
C {lab_pin.sym} 0 -40 0 0 {name=l3 sig_type=std_logic lab=legt0}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -10 0 0 {name=Mt0h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -100 -10 -120 -10 {lab=t0}
C {lab_pin.sym} -120 -10 0 0 {name=l4 sig_type=std_logic lab=t0}
N -60 20 -60 50 {lab=vrefh}
C {lab_pin.sym} -60 50 1 0 {name=l5 sig_type=std_logic lab=vrefh}
N -60 -10 -40 -10 {lab=vssa}
C {lab_pin.sym} -40 -10 2 0 {name=l6 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -10 0 0 {name=Mt0l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 60 -10 40 -10 {lab=tb0}
C {lab_pin.sym} 40 -10 0 0 {name=l7 sig_type=std_logic lab=tb0}
N 100 20 100 50 {lab=vrefl}
C {lab_pin.sym} 100 50 1 0 {name=l8 sig_type=std_logic lab=vrefl}
N 100 -10 120 -10 {lab=vssa}
C {lab_pin.sym} 120 -10 2 0 {name=l9 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 320 -240 0 0 {name=Rt1a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 320 -270 320 -290 {lab=lad}
C {lab_pin.sym} 320 -290 3 0 {name=l10 sig_type=std_logic lab=lad}
C {sg13g2_pr/rppd.sym} 320 -140 0 0 {name=Rt1b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 320 -210 320 -170 {}
N 320 -110 320 -40 {}
N 260 -40 420 -40 {}
C {lab_pin.sym} 320 -170 0 0 {name=l11 sig_type=std_logic lab=midt1}
C {lab_pin.sym} 320 -40 0 0 {name=l12 sig_type=std_logic lab=legt1}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -10 0 0 {name=Mt1h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -10 200 -10 {lab=t1}
C {lab_pin.sym} 200 -10 0 0 {name=l13 sig_type=std_logic lab=t1}
N 260 20 260 50 {lab=vrefh}
C {lab_pin.sym} 260 50 1 0 {name=l14 sig_type=std_logic lab=vrefh}
N 260 -10 280 -10 {lab=vssa}
C {lab_pin.sym} 280 -10 2 0 {name=l15 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -10 0 0 {name=Mt1l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 380 -10 360 -10 {lab=tb1}
C {lab_pin.sym} 360 -10 0 0 {name=l16 sig_type=std_logic lab=tb1}
N 420 20 420 50 {lab=vrefl}
C {lab_pin.sym} 420 50 1 0 {name=l17 sig_type=std_logic lab=vrefl}
N 420 -10 440 -10 {lab=vssa}
C {lab_pin.sym} 440 -10 2 0 {name=l18 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 640 -240 0 0 {name=Rt2a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 640 -270 640 -290 {lab=lad}
C {lab_pin.sym} 640 -290 3 0 {name=l19 sig_type=std_logic lab=lad}
C {sg13g2_pr/rppd.sym} 640 -140 0 0 {name=Rt2b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 640 -210 640 -170 {}
N 640 -110 640 -40 {}
N 580 -40 740 -40 {}
C {lab_pin.sym} 640 -170 0 0 {name=l20 sig_type=std_logic lab=midt2}
C {lab_pin.sym} 640 -40 0 0 {name=l21 sig_type=std_logic lab=legt2}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -10 0 0 {name=Mt2h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 -10 520 -10 {lab=t2}
C {lab_pin.sym} 520 -10 0 0 {name=l22 sig_type=std_logic lab=t2}
N 580 20 580 50 {lab=vrefh}
C {lab_pin.sym} 580 50 1 0 {name=l23 sig_type=std_logic lab=vrefh}
N 580 -10 600 -10 {lab=vssa}
C {lab_pin.sym} 600 -10 2 0 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -10 0 0 {name=Mt2l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 -10 680 -10 {lab=tb2}
C {lab_pin.sym} 680 -10 0 0 {name=l25 sig_type=std_logic lab=tb2}
N 740 20 740 50 {lab=vrefl}
C {lab_pin.sym} 740 50 1 0 {name=l26 sig_type=std_logic lab=vrefl}
N 740 -10 760 -10 {lab=vssa}
C {lab_pin.sym} 760 -10 2 0 {name=l27 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 960 -240 0 0 {name=Rt3a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 960 -270 960 -290 {lab=lad}
C {lab_pin.sym} 960 -290 3 0 {name=l28 sig_type=std_logic lab=lad}
C {sg13g2_pr/rppd.sym} 960 -140 0 0 {name=Rt3b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 960 -210 960 -170 {}
N 960 -110 960 -40 {}
N 900 -40 1060 -40 {}
C {lab_pin.sym} 960 -170 0 0 {name=l29 sig_type=std_logic lab=midt3}
C {lab_pin.sym} 960 -40 0 0 {name=l30 sig_type=std_logic lab=legt3}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -10 0 0 {name=Mt3h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 -10 840 -10 {lab=t3}
C {lab_pin.sym} 840 -10 0 0 {name=l31 sig_type=std_logic lab=t3}
N 900 20 900 50 {lab=vrefh}
C {lab_pin.sym} 900 50 1 0 {name=l32 sig_type=std_logic lab=vrefh}
N 900 -10 920 -10 {lab=vssa}
C {lab_pin.sym} 920 -10 2 0 {name=l33 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -10 0 0 {name=Mt3l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -10 1000 -10 {lab=tb3}
C {lab_pin.sym} 1000 -10 0 0 {name=l34 sig_type=std_logic lab=tb3}
N 1060 20 1060 50 {lab=vrefl}
C {lab_pin.sym} 1060 50 1 0 {name=l35 sig_type=std_logic lab=vrefl}
N 1060 -10 1080 -10 {lab=vssa}
C {lab_pin.sym} 1080 -10 2 0 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1280 -240 0 0 {name=Rt4a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1280 -270 1280 -290 {lab=lad}
C {lab_pin.sym} 1280 -290 3 0 {name=l37 sig_type=std_logic lab=lad}
C {sg13g2_pr/rppd.sym} 1280 -140 0 0 {name=Rt4b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1280 -210 1280 -170 {}
N 1280 -110 1280 -40 {}
N 1220 -40 1380 -40 {}
C {lab_pin.sym} 1280 -170 0 0 {name=l38 sig_type=std_logic lab=midt4}
C {lab_pin.sym} 1280 -40 0 0 {name=l39 sig_type=std_logic lab=legt4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -10 0 0 {name=Mt4h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1180 -10 1160 -10 {lab=t4}
C {lab_pin.sym} 1160 -10 0 0 {name=l40 sig_type=std_logic lab=t4}
N 1220 20 1220 50 {lab=vrefh}
C {lab_pin.sym} 1220 50 1 0 {name=l41 sig_type=std_logic lab=vrefh}
N 1220 -10 1240 -10 {lab=vssa}
C {lab_pin.sym} 1240 -10 2 0 {name=l42 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -10 0 0 {name=Mt4l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1340 -10 1320 -10 {lab=tb4}
C {lab_pin.sym} 1320 -10 0 0 {name=l43 sig_type=std_logic lab=tb4}
N 1380 20 1380 50 {lab=vrefl}
C {lab_pin.sym} 1380 50 1 0 {name=l44 sig_type=std_logic lab=vrefl}
N 1380 -10 1400 -10 {lab=vssa}
C {lab_pin.sym} 1400 -10 2 0 {name=l45 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1600 -240 0 0 {name=Rt5a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1600 -270 1600 -290 {lab=lad}
C {lab_pin.sym} 1600 -290 3 0 {name=l46 sig_type=std_logic lab=lad}
C {sg13g2_pr/rppd.sym} 1600 -140 0 0 {name=Rt5b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1600 -210 1600 -170 {}
N 1600 -110 1600 -40 {}
N 1540 -40 1700 -40 {}
C {lab_pin.sym} 1600 -170 0 0 {name=l47 sig_type=std_logic lab=midt5}
C {lab_pin.sym} 1600 -40 0 0 {name=l48 sig_type=std_logic lab=legt5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -10 0 0 {name=Mt5h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1500 -10 1480 -10 {lab=t5}
C {lab_pin.sym} 1480 -10 0 0 {name=l49 sig_type=std_logic lab=t5}
N 1540 20 1540 50 {lab=vrefh}
C {lab_pin.sym} 1540 50 1 0 {name=l50 sig_type=std_logic lab=vrefh}
N 1540 -10 1560 -10 {lab=vssa}
C {lab_pin.sym} 1560 -10 2 0 {name=l51 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -10 0 0 {name=Mt5l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 -10 1640 -10 {lab=tb5}
C {lab_pin.sym} 1640 -10 0 0 {name=l52 sig_type=std_logic lab=tb5}
N 1700 20 1700 50 {lab=vrefl}
C {lab_pin.sym} 1700 50 1 0 {name=l53 sig_type=std_logic lab=vrefl}
N 1700 -10 1720 -10 {lab=vssa}
C {lab_pin.sym} 1720 -10 2 0 {name=l54 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1920 -240 0 0 {name=Rt6a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1920 -270 1920 -290 {lab=lad}
C {lab_pin.sym} 1920 -290 3 0 {name=l55 sig_type=std_logic lab=lad}
C {sg13g2_pr/rppd.sym} 1920 -140 0 0 {name=Rt6b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1920 -210 1920 -170 {}
N 1920 -110 1920 -40 {}
N 1860 -40 2020 -40 {}
C {lab_pin.sym} 1920 -170 0 0 {name=l56 sig_type=std_logic lab=midt6}
C {lab_pin.sym} 1920 -40 0 0 {name=l57 sig_type=std_logic lab=legt6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -10 0 0 {name=Mt6h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 -10 1800 -10 {lab=t6}
C {lab_pin.sym} 1800 -10 0 0 {name=l58 sig_type=std_logic lab=t6}
N 1860 20 1860 50 {lab=vrefh}
C {lab_pin.sym} 1860 50 1 0 {name=l59 sig_type=std_logic lab=vrefh}
N 1860 -10 1880 -10 {lab=vssa}
C {lab_pin.sym} 1880 -10 2 0 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -10 0 0 {name=Mt6l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1980 -10 1960 -10 {lab=tb6}
C {lab_pin.sym} 1960 -10 0 0 {name=l61 sig_type=std_logic lab=tb6}
N 2020 20 2020 50 {lab=vrefl}
C {lab_pin.sym} 2020 50 1 0 {name=l62 sig_type=std_logic lab=vrefl}
N 2020 -10 2040 -10 {lab=vssa}
C {lab_pin.sym} 2040 -10 2 0 {name=l63 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} -160 -240 0 0 {name=Rdum1
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N -160 -270 -160 -290 {lab=vssa}
C {lab_pin.sym} -160 -290 3 0 {name=l64 sig_type=std_logic lab=vssa}
N -160 -210 -160 -190 {lab=vssa}
C {lab_pin.sym} -160 -190 1 0 {name=l65 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} -320 -240 0 0 {name=Rdum2
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N -320 -270 -320 -290 {lab=vssa}
C {lab_pin.sym} -320 -290 3 0 {name=l66 sig_type=std_logic lab=vssa}
N -320 -210 -320 -190 {lab=vssa}
C {lab_pin.sym} -320 -190 1 0 {name=l67 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 2080 -240 0 0 {name=Rdum3
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2080 -270 2080 -290 {lab=vssa}
C {lab_pin.sym} 2080 -290 3 0 {name=l68 sig_type=std_logic lab=vssa}
N 2080 -210 2080 -190 {lab=vssa}
C {lab_pin.sym} 2080 -190 1 0 {name=l69 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 2240 -240 0 0 {name=Rdum4
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2240 -270 2240 -290 {lab=vssa}
C {lab_pin.sym} 2240 -290 3 0 {name=l70 sig_type=std_logic lab=vssa}
N 2240 -210 2240 -190 {lab=vssa}
C {lab_pin.sym} 2240 -190 1 0 {name=l71 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} -160 560 0 0 {name=Rterma
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N -160 530 -160 510 {lab=n0}
C {lab_pin.sym} -160 510 3 0 {name=l72 sig_type=std_logic lab=n0}
C {sg13g2_pr/rppd.sym} -160 660 0 0 {name=Rtermb
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N -160 590 -160 630 {}
N -160 690 -160 760 {}
N -220 760 -60 760 {}
C {lab_pin.sym} -160 630 0 0 {name=l73 sig_type=std_logic lab=midterm}
C {lab_pin.sym} -160 760 0 0 {name=l74 sig_type=std_logic lab=legterm}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 790 0 0 {name=Mtermh
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -260 790 -280 790 {lab=vssa}
C {lab_pin.sym} -280 790 0 0 {name=l75 sig_type=std_logic lab=vssa}
N -220 820 -220 850 {lab=vrefh}
C {lab_pin.sym} -220 850 1 0 {name=l76 sig_type=std_logic lab=vrefh}
N -220 790 -200 790 {lab=vssa}
C {lab_pin.sym} -200 790 2 0 {name=l77 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 790 0 0 {name=Mterml
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -100 790 -120 790 {lab=vdda}
C {lab_pin.sym} -120 790 0 0 {name=l78 sig_type=std_logic lab=vdda}
N -60 820 -60 850 {lab=vrefl}
C {lab_pin.sym} -60 850 1 0 {name=l79 sig_type=std_logic lab=vrefl}
N -60 790 -40 790 {lab=vssa}
C {lab_pin.sym} -40 790 2 0 {name=l80 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 160 560 0 0 {name=R0a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 160 530 160 510 {lab=n0}
C {lab_pin.sym} 160 510 3 0 {name=l81 sig_type=std_logic lab=n0}
C {sg13g2_pr/rppd.sym} 160 660 0 0 {name=R0b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 160 590 160 630 {}
N 160 690 160 760 {}
N 100 760 260 760 {}
C {lab_pin.sym} 160 630 0 0 {name=l82 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 160 760 0 0 {name=l83 sig_type=std_logic lab=leg0}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 790 0 0 {name=M0h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 60 790 40 790 {lab=d0}
C {lab_pin.sym} 40 790 0 0 {name=l84 sig_type=std_logic lab=d0}
N 100 820 100 850 {lab=vrefh}
C {lab_pin.sym} 100 850 1 0 {name=l85 sig_type=std_logic lab=vrefh}
N 100 790 120 790 {lab=vssa}
C {lab_pin.sym} 120 790 2 0 {name=l86 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 790 0 0 {name=M0l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 790 200 790 {lab=db0}
C {lab_pin.sym} 200 790 0 0 {name=l87 sig_type=std_logic lab=db0}
N 260 820 260 850 {lab=vrefl}
C {lab_pin.sym} 260 850 1 0 {name=l88 sig_type=std_logic lab=vrefl}
N 260 790 280 790 {lab=vssa}
C {lab_pin.sym} 280 790 2 0 {name=l89 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 480 560 0 0 {name=R1a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 480 530 480 510 {lab=n1}
C {lab_pin.sym} 480 510 3 0 {name=l90 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 480 660 0 0 {name=R1b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 480 590 480 630 {}
N 480 690 480 760 {}
N 420 760 580 760 {}
C {lab_pin.sym} 480 630 0 0 {name=l91 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 480 760 0 0 {name=l92 sig_type=std_logic lab=leg1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 790 0 0 {name=M1h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 380 790 360 790 {lab=d1}
C {lab_pin.sym} 360 790 0 0 {name=l93 sig_type=std_logic lab=d1}
N 420 820 420 850 {lab=vrefh}
C {lab_pin.sym} 420 850 1 0 {name=l94 sig_type=std_logic lab=vrefh}
N 420 790 440 790 {lab=vssa}
C {lab_pin.sym} 440 790 2 0 {name=l95 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 790 0 0 {name=M1l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 790 520 790 {lab=db1}
C {lab_pin.sym} 520 790 0 0 {name=l96 sig_type=std_logic lab=db1}
N 580 820 580 850 {lab=vrefl}
C {lab_pin.sym} 580 850 1 0 {name=l97 sig_type=std_logic lab=vrefl}
N 580 790 600 790 {lab=vssa}
C {lab_pin.sym} 600 790 2 0 {name=l98 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 800 560 0 0 {name=R2a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 800 530 800 510 {lab=n2}
C {lab_pin.sym} 800 510 3 0 {name=l99 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 800 660 0 0 {name=R2b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 800 590 800 630 {}
N 800 690 800 760 {}
N 740 760 900 760 {}
C {lab_pin.sym} 800 630 0 0 {name=l100 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 800 760 0 0 {name=l101 sig_type=std_logic lab=leg2}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 790 0 0 {name=M2h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 790 680 790 {lab=d2}
C {lab_pin.sym} 680 790 0 0 {name=l102 sig_type=std_logic lab=d2}
N 740 820 740 850 {lab=vrefh}
C {lab_pin.sym} 740 850 1 0 {name=l103 sig_type=std_logic lab=vrefh}
N 740 790 760 790 {lab=vssa}
C {lab_pin.sym} 760 790 2 0 {name=l104 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 790 0 0 {name=M2l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 790 840 790 {lab=db2}
C {lab_pin.sym} 840 790 0 0 {name=l105 sig_type=std_logic lab=db2}
N 900 820 900 850 {lab=vrefl}
C {lab_pin.sym} 900 850 1 0 {name=l106 sig_type=std_logic lab=vrefl}
N 900 790 920 790 {lab=vssa}
C {lab_pin.sym} 920 790 2 0 {name=l107 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1120 560 0 0 {name=R3a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1120 530 1120 510 {lab=n3}
C {lab_pin.sym} 1120 510 3 0 {name=l108 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 1120 660 0 0 {name=R3b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1120 590 1120 630 {}
N 1120 690 1120 760 {}
N 1060 760 1220 760 {}
C {lab_pin.sym} 1120 630 0 0 {name=l109 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1120 760 0 0 {name=l110 sig_type=std_logic lab=leg3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 790 0 0 {name=M3h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 790 1000 790 {lab=d3}
C {lab_pin.sym} 1000 790 0 0 {name=l111 sig_type=std_logic lab=d3}
N 1060 820 1060 850 {lab=vrefh}
C {lab_pin.sym} 1060 850 1 0 {name=l112 sig_type=std_logic lab=vrefh}
N 1060 790 1080 790 {lab=vssa}
C {lab_pin.sym} 1080 790 2 0 {name=l113 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 790 0 0 {name=M3l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1180 790 1160 790 {lab=db3}
C {lab_pin.sym} 1160 790 0 0 {name=l114 sig_type=std_logic lab=db3}
N 1220 820 1220 850 {lab=vrefl}
C {lab_pin.sym} 1220 850 1 0 {name=l115 sig_type=std_logic lab=vrefl}
N 1220 790 1240 790 {lab=vssa}
C {lab_pin.sym} 1240 790 2 0 {name=l116 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1440 560 0 0 {name=R4a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1440 530 1440 510 {lab=n4}
C {lab_pin.sym} 1440 510 3 0 {name=l117 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 1440 660 0 0 {name=R4b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1440 590 1440 630 {}
N 1440 690 1440 760 {}
N 1380 760 1540 760 {}
C {lab_pin.sym} 1440 630 0 0 {name=l118 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 1440 760 0 0 {name=l119 sig_type=std_logic lab=leg4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 790 0 0 {name=M4h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1340 790 1320 790 {lab=d4}
C {lab_pin.sym} 1320 790 0 0 {name=l120 sig_type=std_logic lab=d4}
N 1380 820 1380 850 {lab=vrefh}
C {lab_pin.sym} 1380 850 1 0 {name=l121 sig_type=std_logic lab=vrefh}
N 1380 790 1400 790 {lab=vssa}
C {lab_pin.sym} 1400 790 2 0 {name=l122 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 790 0 0 {name=M4l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1500 790 1480 790 {lab=db4}
C {lab_pin.sym} 1480 790 0 0 {name=l123 sig_type=std_logic lab=db4}
N 1540 820 1540 850 {lab=vrefl}
C {lab_pin.sym} 1540 850 1 0 {name=l124 sig_type=std_logic lab=vrefl}
N 1540 790 1560 790 {lab=vssa}
C {lab_pin.sym} 1560 790 2 0 {name=l125 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1760 560 0 0 {name=R5a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1760 530 1760 510 {lab=n5}
C {lab_pin.sym} 1760 510 3 0 {name=l126 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 1760 660 0 0 {name=R5b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1760 590 1760 630 {}
N 1760 690 1760 760 {}
N 1700 760 1860 760 {}
C {lab_pin.sym} 1760 630 0 0 {name=l127 sig_type=std_logic lab=mid5}
C {lab_pin.sym} 1760 760 0 0 {name=l128 sig_type=std_logic lab=leg5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 790 0 0 {name=M5h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 790 1640 790 {lab=d5}
C {lab_pin.sym} 1640 790 0 0 {name=l129 sig_type=std_logic lab=d5}
N 1700 820 1700 850 {lab=vrefh}
C {lab_pin.sym} 1700 850 1 0 {name=l130 sig_type=std_logic lab=vrefh}
N 1700 790 1720 790 {lab=vssa}
C {lab_pin.sym} 1720 790 2 0 {name=l131 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 790 0 0 {name=M5l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 790 1800 790 {lab=db5}
C {lab_pin.sym} 1800 790 0 0 {name=l132 sig_type=std_logic lab=db5}
N 1860 820 1860 850 {lab=vrefl}
C {lab_pin.sym} 1860 850 1 0 {name=l133 sig_type=std_logic lab=vrefl}
N 1860 790 1880 790 {lab=vssa}
C {lab_pin.sym} 1880 790 2 0 {name=l134 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 2080 560 0 0 {name=R6a
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2080 530 2080 510 {lab=n6}
C {lab_pin.sym} 2080 510 3 0 {name=l135 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 2080 660 0 0 {name=R6b
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2080 590 2080 630 {}
N 2080 690 2080 760 {}
N 2020 760 2180 760 {}
C {lab_pin.sym} 2080 630 0 0 {name=l136 sig_type=std_logic lab=mid6}
C {lab_pin.sym} 2080 760 0 0 {name=l137 sig_type=std_logic lab=leg6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 790 0 0 {name=M6h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1980 790 1960 790 {lab=d6}
C {lab_pin.sym} 1960 790 0 0 {name=l138 sig_type=std_logic lab=d6}
N 2020 820 2020 850 {lab=vrefh}
C {lab_pin.sym} 2020 850 1 0 {name=l139 sig_type=std_logic lab=vrefh}
N 2020 790 2040 790 {lab=vssa}
C {lab_pin.sym} 2040 790 2 0 {name=l140 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 790 0 0 {name=M6l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2140 790 2120 790 {lab=db6}
C {lab_pin.sym} 2120 790 0 0 {name=l141 sig_type=std_logic lab=db6}
N 2180 820 2180 850 {lab=vrefl}
C {lab_pin.sym} 2180 850 1 0 {name=l142 sig_type=std_logic lab=vrefl}
N 2180 790 2200 790 {lab=vssa}
C {lab_pin.sym} 2200 790 2 0 {name=l143 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} -160 340 0 0 {name=Rdum5
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N -160 310 -160 290 {lab=vssa}
C {lab_pin.sym} -160 290 3 0 {name=l144 sig_type=std_logic lab=vssa}
N -160 370 -160 390 {lab=vssa}
C {lab_pin.sym} -160 390 1 0 {name=l145 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 160 340 0 0 {name=Ra0
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 160 310 160 290 {lab=n1}
C {lab_pin.sym} 160 290 3 0 {name=l146 sig_type=std_logic lab=n1}
N 160 370 160 390 {lab=n0}
C {lab_pin.sym} 160 390 1 0 {name=l147 sig_type=std_logic lab=n0}
C {sg13g2_pr/rppd.sym} 480 340 0 0 {name=Ra1
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 480 310 480 290 {lab=n2}
C {lab_pin.sym} 480 290 3 0 {name=l148 sig_type=std_logic lab=n2}
N 480 370 480 390 {lab=n1}
C {lab_pin.sym} 480 390 1 0 {name=l149 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 800 340 0 0 {name=Ra2
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 800 310 800 290 {lab=n3}
C {lab_pin.sym} 800 290 3 0 {name=l150 sig_type=std_logic lab=n3}
N 800 370 800 390 {lab=n2}
C {lab_pin.sym} 800 390 1 0 {name=l151 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 1120 340 0 0 {name=Ra3
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1120 310 1120 290 {lab=n4}
C {lab_pin.sym} 1120 290 3 0 {name=l152 sig_type=std_logic lab=n4}
N 1120 370 1120 390 {lab=n3}
C {lab_pin.sym} 1120 390 1 0 {name=l153 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 1440 340 0 0 {name=Ra4
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1440 310 1440 290 {lab=n5}
C {lab_pin.sym} 1440 290 3 0 {name=l154 sig_type=std_logic lab=n5}
N 1440 370 1440 390 {lab=n4}
C {lab_pin.sym} 1440 390 1 0 {name=l155 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 1760 340 0 0 {name=Ra5
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1760 310 1760 290 {lab=n6}
C {lab_pin.sym} 1760 290 3 0 {name=l156 sig_type=std_logic lab=n6}
N 1760 370 1760 390 {lab=n5}
C {lab_pin.sym} 1760 390 1 0 {name=l157 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 2080 340 0 0 {name=Ra6
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2080 310 2080 290 {lab=lad}
C {lab_pin.sym} 2080 290 3 0 {name=l158 sig_type=std_logic lab=lad}
N 2080 370 2080 390 {lab=n6}
C {lab_pin.sym} 2080 390 1 0 {name=l159 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 2400 340 0 0 {name=Rdum6
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2400 310 2400 290 {lab=vssa}
C {lab_pin.sym} 2400 290 3 0 {name=l160 sig_type=std_logic lab=vssa}
N 2400 370 2400 390 {lab=vssa}
C {lab_pin.sym} 2400 390 1 0 {name=l161 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} -320 340 0 0 {name=Rdum7
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N -320 310 -320 290 {lab=vssa}
C {lab_pin.sym} -320 290 3 0 {name=l162 sig_type=std_logic lab=vssa}
N -320 370 -320 390 {lab=vssa}
C {lab_pin.sym} -320 390 1 0 {name=l163 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 2560 340 0 0 {name=Rdum8
w=4.24u
l=145.5u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2560 310 2560 290 {lab=vssa}
C {lab_pin.sym} 2560 290 3 0 {name=l164 sig_type=std_logic lab=vssa}
N 2560 370 2560 390 {lab=vssa}
C {lab_pin.sym} 2560 390 1 0 {name=l165 sig_type=std_logic lab=vssa}
T {typed out by wesel_ladder10.py beside this file} -360 -900 0 0 0.25 0.25 {}
T {unit R is 8.9k at typ, within 0.02% of the 3u x 103u unit of wesel_ladder,
and under 10k at wcs and 105 C like it. w 4.24u l 145.5u doubles the area,
which brings a 2R leg to 0.044% and a thermometer step to about 0.06 LSB
one sigma. 2R is two units in series.} -360 -820 0 0 0.3 0.3 {}
T {thermometer legs on lad, turned on in the order t3 t4 t2 t5 t1 t6 t0,
which alternates about t3 at the centre of the row} -360 -560 0 0 0.25 0.25 {}
T {dummies, both ends to vssa} 2300 -250 0 0 0.25 0.25 {}
T {the 7-bit section joins lad through Ra6 and sits centred under t3, so its
2R branch shares the legs' centroid. A linear gradient along the row then
leaves at most the error of t0 or t6 (three pitches) at any code. Joined at
an end of the row, the section would tilt every segment and a carry would
step by up to seven pitches.} -360 40 0 0 0.25 0.25 {}
T {dummies, both ends to vssa} 2620 330 0 0 0.25 0.25 {}
T {terminating leg: vrefl switch held on,
so every 2R leg sees the same switch} -600 600 0 0 0.25 0.25 {}
T {switches as in wesel_ladder. vrefh 400u: under 10 ohm at ss -20 C 3.0 V
(0.75 V overdrive) and at ff 105 C 3.0 V. vrefl 240u: under 10 ohm at ff 105 C.
At a thermometer carry r costs (256/3) r/2R, 0.046 LSB at 10 ohm.
l 0.45u is the hv minimum} -360 900 0 0 0.25 0.25 {}
