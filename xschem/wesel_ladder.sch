v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=d7}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=d6}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=d5}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=d4}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=d3}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=d2}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=d1}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=d0}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=db7}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=db6}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=db5}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=db4}
C {ipin.sym} -400 -240 0 0 {name=p13 lab=db3}
C {ipin.sym} -400 -210 0 0 {name=p14 lab=db2}
C {ipin.sym} -400 -180 0 0 {name=p15 lab=db1}
C {ipin.sym} -400 -150 0 0 {name=p16 lab=db0}
C {iopin.sym} -400 -120 0 0 {name=p17 lab=vrefh}
C {iopin.sym} -400 -90 0 0 {name=p18 lab=vrefl}
C {opin.sym} -400 -60 0 0 {name=p19 lab=lad}
C {iopin.sym} -400 -30 0 0 {name=p20 lab=vdda}
C {iopin.sym} -400 0 0 0 {name=p21 lab=vssa}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=Rta
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 0 -270 0 -290 {lab=n0}
C {lab_pin.sym} 0 -290 3 0 {name=l1 sig_type=std_logic lab=n0}
C {sg13g2_pr/rppd.sym} 0 -140 0 0 {name=Rtb
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 0 -210 0 -170 {}
N 0 -110 0 -40 {}
N -60 -40 100 -40 {}
C {lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=midt}
C {lab_pin.sym} 0 -40 0 0 {name=l3 sig_type=std_logic lab=legt}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -10 0 0 {name=Mth
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -100 -10 -120 -10 {lab=vssa}
C {lab_pin.sym} -120 -10 0 0 {name=l4 sig_type=std_logic lab=vssa}
N -60 20 -60 50 {lab=vrefh}
C {lab_pin.sym} -60 50 1 0 {name=l5 sig_type=std_logic lab=vrefh}
N -60 -10 -40 -10 {lab=vssa}
C {lab_pin.sym} -40 -10 2 0 {name=l6 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -10 0 0 {name=Mtl
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 60 -10 40 -10 {lab=vdda}
C {lab_pin.sym} 40 -10 0 0 {name=l7 sig_type=std_logic lab=vdda}
N 100 20 100 50 {lab=vrefl}
C {lab_pin.sym} 100 50 1 0 {name=l8 sig_type=std_logic lab=vrefl}
N 100 -10 120 -10 {lab=vssa}
C {lab_pin.sym} 120 -10 2 0 {name=l9 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 320 -240 0 0 {name=R0a
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 320 -270 320 -290 {lab=n0}
C {lab_pin.sym} 320 -290 3 0 {name=l10 sig_type=std_logic lab=n0}
C {sg13g2_pr/rppd.sym} 320 -140 0 0 {name=R0b
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 320 -210 320 -170 {}
N 320 -110 320 -40 {}
N 260 -40 420 -40 {}
C {lab_pin.sym} 320 -170 0 0 {name=l11 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 320 -40 0 0 {name=l12 sig_type=std_logic lab=leg0}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -10 0 0 {name=M0h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -10 200 -10 {lab=d0}
C {lab_pin.sym} 200 -10 0 0 {name=l13 sig_type=std_logic lab=d0}
N 260 20 260 50 {lab=vrefh}
C {lab_pin.sym} 260 50 1 0 {name=l14 sig_type=std_logic lab=vrefh}
N 260 -10 280 -10 {lab=vssa}
C {lab_pin.sym} 280 -10 2 0 {name=l15 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -10 0 0 {name=M0l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 380 -10 360 -10 {lab=db0}
C {lab_pin.sym} 360 -10 0 0 {name=l16 sig_type=std_logic lab=db0}
N 420 20 420 50 {lab=vrefl}
C {lab_pin.sym} 420 50 1 0 {name=l17 sig_type=std_logic lab=vrefl}
N 420 -10 440 -10 {lab=vssa}
C {lab_pin.sym} 440 -10 2 0 {name=l18 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 640 -240 0 0 {name=R1a
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 640 -270 640 -290 {lab=n1}
C {lab_pin.sym} 640 -290 3 0 {name=l19 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 640 -140 0 0 {name=R1b
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 640 -210 640 -170 {}
N 640 -110 640 -40 {}
N 580 -40 740 -40 {}
C {lab_pin.sym} 640 -170 0 0 {name=l20 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 640 -40 0 0 {name=l21 sig_type=std_logic lab=leg1}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -10 0 0 {name=M1h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 -10 520 -10 {lab=d1}
C {lab_pin.sym} 520 -10 0 0 {name=l22 sig_type=std_logic lab=d1}
N 580 20 580 50 {lab=vrefh}
C {lab_pin.sym} 580 50 1 0 {name=l23 sig_type=std_logic lab=vrefh}
N 580 -10 600 -10 {lab=vssa}
C {lab_pin.sym} 600 -10 2 0 {name=l24 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -10 0 0 {name=M1l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 -10 680 -10 {lab=db1}
C {lab_pin.sym} 680 -10 0 0 {name=l25 sig_type=std_logic lab=db1}
N 740 20 740 50 {lab=vrefl}
C {lab_pin.sym} 740 50 1 0 {name=l26 sig_type=std_logic lab=vrefl}
N 740 -10 760 -10 {lab=vssa}
C {lab_pin.sym} 760 -10 2 0 {name=l27 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 960 -240 0 0 {name=R2a
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 960 -270 960 -290 {lab=n2}
C {lab_pin.sym} 960 -290 3 0 {name=l28 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 960 -140 0 0 {name=R2b
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 960 -210 960 -170 {}
N 960 -110 960 -40 {}
N 900 -40 1060 -40 {}
C {lab_pin.sym} 960 -170 0 0 {name=l29 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 960 -40 0 0 {name=l30 sig_type=std_logic lab=leg2}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -10 0 0 {name=M2h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 -10 840 -10 {lab=d2}
C {lab_pin.sym} 840 -10 0 0 {name=l31 sig_type=std_logic lab=d2}
N 900 20 900 50 {lab=vrefh}
C {lab_pin.sym} 900 50 1 0 {name=l32 sig_type=std_logic lab=vrefh}
N 900 -10 920 -10 {lab=vssa}
C {lab_pin.sym} 920 -10 2 0 {name=l33 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -10 0 0 {name=M2l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -10 1000 -10 {lab=db2}
C {lab_pin.sym} 1000 -10 0 0 {name=l34 sig_type=std_logic lab=db2}
N 1060 20 1060 50 {lab=vrefl}
C {lab_pin.sym} 1060 50 1 0 {name=l35 sig_type=std_logic lab=vrefl}
N 1060 -10 1080 -10 {lab=vssa}
C {lab_pin.sym} 1080 -10 2 0 {name=l36 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1280 -240 0 0 {name=R3a
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1280 -270 1280 -290 {lab=n3}
C {lab_pin.sym} 1280 -290 3 0 {name=l37 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 1280 -140 0 0 {name=R3b
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1280 -210 1280 -170 {}
N 1280 -110 1280 -40 {}
N 1220 -40 1380 -40 {}
C {lab_pin.sym} 1280 -170 0 0 {name=l38 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 1280 -40 0 0 {name=l39 sig_type=std_logic lab=leg3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -10 0 0 {name=M3h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1180 -10 1160 -10 {lab=d3}
C {lab_pin.sym} 1160 -10 0 0 {name=l40 sig_type=std_logic lab=d3}
N 1220 20 1220 50 {lab=vrefh}
C {lab_pin.sym} 1220 50 1 0 {name=l41 sig_type=std_logic lab=vrefh}
N 1220 -10 1240 -10 {lab=vssa}
C {lab_pin.sym} 1240 -10 2 0 {name=l42 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -10 0 0 {name=M3l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1340 -10 1320 -10 {lab=db3}
C {lab_pin.sym} 1320 -10 0 0 {name=l43 sig_type=std_logic lab=db3}
N 1380 20 1380 50 {lab=vrefl}
C {lab_pin.sym} 1380 50 1 0 {name=l44 sig_type=std_logic lab=vrefl}
N 1380 -10 1400 -10 {lab=vssa}
C {lab_pin.sym} 1400 -10 2 0 {name=l45 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1600 -240 0 0 {name=R4a
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1600 -270 1600 -290 {lab=n4}
C {lab_pin.sym} 1600 -290 3 0 {name=l46 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 1600 -140 0 0 {name=R4b
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1600 -210 1600 -170 {}
N 1600 -110 1600 -40 {}
N 1540 -40 1700 -40 {}
C {lab_pin.sym} 1600 -170 0 0 {name=l47 sig_type=std_logic lab=mid4}
C {lab_pin.sym} 1600 -40 0 0 {name=l48 sig_type=std_logic lab=leg4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -10 0 0 {name=M4h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1500 -10 1480 -10 {lab=d4}
C {lab_pin.sym} 1480 -10 0 0 {name=l49 sig_type=std_logic lab=d4}
N 1540 20 1540 50 {lab=vrefh}
C {lab_pin.sym} 1540 50 1 0 {name=l50 sig_type=std_logic lab=vrefh}
N 1540 -10 1560 -10 {lab=vssa}
C {lab_pin.sym} 1560 -10 2 0 {name=l51 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -10 0 0 {name=M4l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 -10 1640 -10 {lab=db4}
C {lab_pin.sym} 1640 -10 0 0 {name=l52 sig_type=std_logic lab=db4}
N 1700 20 1700 50 {lab=vrefl}
C {lab_pin.sym} 1700 50 1 0 {name=l53 sig_type=std_logic lab=vrefl}
N 1700 -10 1720 -10 {lab=vssa}
C {lab_pin.sym} 1720 -10 2 0 {name=l54 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 1920 -240 0 0 {name=R5a
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1920 -270 1920 -290 {lab=n5}
C {lab_pin.sym} 1920 -290 3 0 {name=l55 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 1920 -140 0 0 {name=R5b
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1920 -210 1920 -170 {}
N 1920 -110 1920 -40 {}
N 1860 -40 2020 -40 {}
C {lab_pin.sym} 1920 -170 0 0 {name=l56 sig_type=std_logic lab=mid5}
C {lab_pin.sym} 1920 -40 0 0 {name=l57 sig_type=std_logic lab=leg5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -10 0 0 {name=M5h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 -10 1800 -10 {lab=d5}
C {lab_pin.sym} 1800 -10 0 0 {name=l58 sig_type=std_logic lab=d5}
N 1860 20 1860 50 {lab=vrefh}
C {lab_pin.sym} 1860 50 1 0 {name=l59 sig_type=std_logic lab=vrefh}
N 1860 -10 1880 -10 {lab=vssa}
C {lab_pin.sym} 1880 -10 2 0 {name=l60 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -10 0 0 {name=M5l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1980 -10 1960 -10 {lab=db5}
C {lab_pin.sym} 1960 -10 0 0 {name=l61 sig_type=std_logic lab=db5}
N 2020 20 2020 50 {lab=vrefl}
C {lab_pin.sym} 2020 50 1 0 {name=l62 sig_type=std_logic lab=vrefl}
N 2020 -10 2040 -10 {lab=vssa}
C {lab_pin.sym} 2040 -10 2 0 {name=l63 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 2240 -240 0 0 {name=R6a
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2240 -270 2240 -290 {lab=n6}
C {lab_pin.sym} 2240 -290 3 0 {name=l64 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 2240 -140 0 0 {name=R6b
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2240 -210 2240 -170 {}
N 2240 -110 2240 -40 {}
N 2180 -40 2340 -40 {}
C {lab_pin.sym} 2240 -170 0 0 {name=l65 sig_type=std_logic lab=mid6}
C {lab_pin.sym} 2240 -40 0 0 {name=l66 sig_type=std_logic lab=leg6}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 -10 0 0 {name=M6h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2140 -10 2120 -10 {lab=d6}
C {lab_pin.sym} 2120 -10 0 0 {name=l67 sig_type=std_logic lab=d6}
N 2180 20 2180 50 {lab=vrefh}
C {lab_pin.sym} 2180 50 1 0 {name=l68 sig_type=std_logic lab=vrefh}
N 2180 -10 2200 -10 {lab=vssa}
C {lab_pin.sym} 2200 -10 2 0 {name=l69 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -10 0 0 {name=M6l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2300 -10 2280 -10 {lab=db6}
C {lab_pin.sym} 2280 -10 0 0 {name=l70 sig_type=std_logic lab=db6}
N 2340 20 2340 50 {lab=vrefl}
C {lab_pin.sym} 2340 50 1 0 {name=l71 sig_type=std_logic lab=vrefl}
N 2340 -10 2360 -10 {lab=vssa}
C {lab_pin.sym} 2360 -10 2 0 {name=l72 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 2560 -240 0 0 {name=R7a
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2560 -270 2560 -290 {lab=lad}
C {lab_pin.sym} 2560 -290 3 0 {name=l73 sig_type=std_logic lab=lad}
C {sg13g2_pr/rppd.sym} 2560 -140 0 0 {name=R7b
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2560 -210 2560 -170 {}
N 2560 -110 2560 -40 {}
N 2500 -40 2660 -40 {}
C {lab_pin.sym} 2560 -170 0 0 {name=l74 sig_type=std_logic lab=mid7}
C {lab_pin.sym} 2560 -40 0 0 {name=l75 sig_type=std_logic lab=leg7}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -10 0 0 {name=M7h
l=0.45u
w=400u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2460 -10 2440 -10 {lab=d7}
C {lab_pin.sym} 2440 -10 0 0 {name=l76 sig_type=std_logic lab=d7}
N 2500 20 2500 50 {lab=vrefh}
C {lab_pin.sym} 2500 50 1 0 {name=l77 sig_type=std_logic lab=vrefh}
N 2500 -10 2520 -10 {lab=vssa}
C {lab_pin.sym} 2520 -10 2 0 {name=l78 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -10 0 0 {name=M7l
l=0.45u
w=240u
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2620 -10 2600 -10 {lab=db7}
C {lab_pin.sym} 2600 -10 0 0 {name=l79 sig_type=std_logic lab=db7}
N 2660 20 2660 50 {lab=vrefl}
C {lab_pin.sym} 2660 50 1 0 {name=l80 sig_type=std_logic lab=vrefl}
N 2660 -10 2680 -10 {lab=vssa}
C {lab_pin.sym} 2680 -10 2 0 {name=l81 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 0 -460 0 0 {name=Rdum1
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 0 -490 0 -510 {lab=vssa}
C {lab_pin.sym} 0 -510 3 0 {name=l82 sig_type=std_logic lab=vssa}
N 0 -430 0 -410 {lab=vssa}
C {lab_pin.sym} 0 -410 1 0 {name=l83 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 320 -460 0 0 {name=Ra0
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 320 -490 320 -510 {lab=n1}
C {lab_pin.sym} 320 -510 3 0 {name=l84 sig_type=std_logic lab=n1}
N 320 -430 320 -410 {lab=n0}
C {lab_pin.sym} 320 -410 1 0 {name=l85 sig_type=std_logic lab=n0}
C {sg13g2_pr/rppd.sym} 640 -460 0 0 {name=Ra1
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 640 -490 640 -510 {lab=n2}
C {lab_pin.sym} 640 -510 3 0 {name=l86 sig_type=std_logic lab=n2}
N 640 -430 640 -410 {lab=n1}
C {lab_pin.sym} 640 -410 1 0 {name=l87 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 960 -460 0 0 {name=Ra2
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 960 -490 960 -510 {lab=n3}
C {lab_pin.sym} 960 -510 3 0 {name=l88 sig_type=std_logic lab=n3}
N 960 -430 960 -410 {lab=n2}
C {lab_pin.sym} 960 -410 1 0 {name=l89 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 1280 -460 0 0 {name=Ra3
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1280 -490 1280 -510 {lab=n4}
C {lab_pin.sym} 1280 -510 3 0 {name=l90 sig_type=std_logic lab=n4}
N 1280 -430 1280 -410 {lab=n3}
C {lab_pin.sym} 1280 -410 1 0 {name=l91 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 1600 -460 0 0 {name=Ra4
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1600 -490 1600 -510 {lab=n5}
C {lab_pin.sym} 1600 -510 3 0 {name=l92 sig_type=std_logic lab=n5}
N 1600 -430 1600 -410 {lab=n4}
C {lab_pin.sym} 1600 -410 1 0 {name=l93 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 1920 -460 0 0 {name=Ra5
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 1920 -490 1920 -510 {lab=n6}
C {lab_pin.sym} 1920 -510 3 0 {name=l94 sig_type=std_logic lab=n6}
N 1920 -430 1920 -410 {lab=n5}
C {lab_pin.sym} 1920 -410 1 0 {name=l95 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 2240 -460 0 0 {name=Ra6
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2240 -490 2240 -510 {lab=lad}
C {lab_pin.sym} 2240 -510 3 0 {name=l96 sig_type=std_logic lab=lad}
N 2240 -430 2240 -410 {lab=n6}
C {lab_pin.sym} 2240 -410 1 0 {name=l97 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 2560 -460 0 0 {name=Rdum2
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2560 -490 2560 -510 {lab=vssa}
C {lab_pin.sym} 2560 -510 3 0 {name=l98 sig_type=std_logic lab=vssa}
N 2560 -430 2560 -410 {lab=vssa}
C {lab_pin.sym} 2560 -410 1 0 {name=l99 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} -160 -460 0 0 {name=Rdum3
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N -160 -490 -160 -510 {lab=vssa}
C {lab_pin.sym} -160 -510 3 0 {name=l100 sig_type=std_logic lab=vssa}
N -160 -430 -160 -410 {lab=vssa}
C {lab_pin.sym} -160 -410 1 0 {name=l101 sig_type=std_logic lab=vssa}
C {sg13g2_pr/rppd.sym} 2720 -460 0 0 {name=Rdum4
w=3u
l=103u
model=rppd
body=vssa
spiceprefix=X
b=0
m=1
}
N 2720 -490 2720 -510 {lab=vssa}
C {lab_pin.sym} 2720 -510 3 0 {name=l102 sig_type=std_logic lab=vssa}
N 2720 -430 2720 -410 {lab=vssa}
C {lab_pin.sym} 2720 -410 1 0 {name=l103 sig_type=std_logic lab=vssa}
T {typed out by wesel_ladder.py beside this file} -40 -720 0 0 0.25 0.25 {}
T {unit R is 8.9k at typ. l 103u rather than 104u keeps it
under 10k at wcs and 105 C. 2R is two units in series.} -40 -640 0 0 0.3 0.3 {}
T {dummies, both ends to vssa} 2780 -470 0 0 0.25 0.25 {}
T {terminating leg: vrefl switch held on,
so every 2R leg sees the same switch} -280 -200 0 0 0.25 0.25 {}
T {vrefh switches 400u: under 10 ohm at ss -20 C 3.0 V
(0.75 V overdrive) and at ff 105 C 3.0 V, 0.9 pF gate} -280 100 0 0 0.25 0.25 {}
T {vrefl switches 240u: under 10 ohm at ff 105 C,
within 1.1 ohm of the vrefh switch, 0.6 pF gate} 260 100 0 0 0.25 0.25 {}
T {l 0.45u is the hv minimum} 800 100 0 0 0.25 0.25 {}
