v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -400 520 -400 {lab=vdda}
N 520 -400 550 -400 {lab=vdda}
N 550 -400 700 -400 {lab=vdda}
N 700 -400 1010 -400 {lab=vdda}
N 1010 -400 1040 -400 {lab=vdda}
N 1040 -400 1480 -400 {lab=vdda}
N 1480 -400 1510 -400 {lab=vdda}
N 1510 -400 1720 -400 {lab=vdda}
N 1720 -400 1750 -400 {lab=vdda}
N 1750 -400 2080 -400 {lab=vdda}
N 2080 -400 2110 -400 {lab=vdda}
N 2110 -400 2320 -400 {lab=vdda}
N 2320 -400 2350 -400 {lab=vdda}
N -200 -330 120 -330 {lab=vddd}
N 120 -330 150 -330 {lab=vddd}
N -200 250 120 250 {lab=vssd}
N 120 250 150 250 {lab=vssd}
N -200 300 520 300 {lab=vssa}
N 520 300 550 300 {lab=vssa}
N 550 300 860 300 {lab=vssa}
N 860 300 1040 300 {lab=vssa}
N 1040 300 1070 300 {lab=vssa}
N 1070 300 1480 300 {lab=vssa}
N 1480 300 1510 300 {lab=vssa}
N 1510 300 1720 300 {lab=vssa}
N 1720 300 1750 300 {lab=vssa}
N 1750 300 2080 300 {lab=vssa}
N 2080 300 2110 300 {lab=vssa}
N 2110 300 2320 300 {lab=vssa}
N 2320 300 2350 300 {lab=vssa}
N 120 -280 120 -330 {lab=vddd}
N 120 -250 150 -250 {lab=vddd}
N 150 -250 150 -330 {lab=vddd}
N 120 80 120 250 {lab=vssd}
N 120 50 150 50 {lab=vssd}
N 150 50 150 250 {lab=vssd}
N -200 -100 60 -100 {lab=in}
N 80 -250 60 -250 {lab=in}
N 60 -250 60 -100 {lab=in}
N 60 -100 60 50 {lab=in}
N 60 50 80 50 {lab=in}
N 60 50 60 190 {lab=in}
N 60 190 980 190 {lab=in}
N 980 190 980 50 {lab=in}
N 980 50 1000 50 {lab=in}
N 120 -220 120 -60 {lab=inb}
N 120 -60 120 20 {lab=inb}
N 120 -60 420 -60 {lab=inb}
N 420 -60 420 50 {lab=inb}
N 420 50 480 50 {lab=inb}
N 520 -280 520 -400 {lab=vdda}
N 520 -250 550 -250 {lab=vdda}
N 550 -250 550 -400 {lab=vdda}
N 1040 -280 1040 -400 {lab=vdda}
N 1040 -250 1010 -250 {lab=vdda}
N 1010 -250 1010 -400 {lab=vdda}
N 700 -330 700 -400 {lab=vdda}
N 520 80 520 300 {lab=vssa}
N 520 50 550 50 {lab=vssa}
N 550 50 550 300 {lab=vssa}
N 1040 80 1040 300 {lab=vssa}
N 1040 50 1070 50 {lab=vssa}
N 1070 50 1070 300 {lab=vssa}
N 860 140 860 300 {lab=vssa}
N 520 -220 520 -120 {lab=x}
N 520 -120 520 -20 {lab=x}
N 520 -20 520 20 {lab=x}
N 520 -20 860 -20 {lab=x}
N 860 -20 860 80 {lab=x}
N 1080 -250 1100 -250 {lab=x}
N 1100 -250 1100 -120 {lab=x}
N 1100 -120 520 -120 {lab=x}
N 1100 -250 1100 -340 {lab=x}
N 1100 -340 2020 -340 {lab=x}
N 1040 -220 1040 -190 {lab=xb}
N 1040 -190 1040 -150 {lab=xb}
N 1040 -150 1040 -60 {lab=xb}
N 1040 -60 1040 20 {lab=xb}
N 700 -270 700 -190 {lab=xb}
N 700 -190 1040 -190 {lab=xb}
N 480 -250 460 -250 {lab=xb}
N 460 -250 460 -150 {lab=xb}
N 460 -150 1040 -150 {lab=xb}
N 1040 -60 1420 -60 {lab=xb}
N 1480 -280 1480 -400 {lab=vdda}
N 1480 -250 1510 -250 {lab=vdda}
N 1510 -250 1510 -400 {lab=vdda}
N 1480 80 1480 300 {lab=vssa}
N 1480 50 1510 50 {lab=vssa}
N 1510 50 1510 300 {lab=vssa}
N 1440 -250 1420 -250 {lab=xb}
N 1420 -250 1420 -60 {lab=xb}
N 1420 -60 1420 50 {lab=xb}
N 1420 50 1440 50 {lab=xb}
N 1480 -220 1480 -100 {lab=midb}
N 1480 -100 1480 20 {lab=midb}
N 1480 -100 1660 -100 {lab=midb}
N 1720 -280 1720 -400 {lab=vdda}
N 1720 -250 1750 -250 {lab=vdda}
N 1750 -250 1750 -400 {lab=vdda}
N 1720 80 1720 300 {lab=vssa}
N 1720 50 1750 50 {lab=vssa}
N 1750 50 1750 300 {lab=vssa}
N 1680 -250 1660 -250 {lab=midb}
N 1660 -250 1660 -100 {lab=midb}
N 1660 -100 1660 50 {lab=midb}
N 1660 50 1680 50 {lab=midb}
N 1720 -220 1720 -100 {lab=outb}
N 1720 -100 1720 20 {lab=outb}
N 1720 -100 1840 -100 {lab=outb}
N 2080 -280 2080 -400 {lab=vdda}
N 2080 -250 2110 -250 {lab=vdda}
N 2110 -250 2110 -400 {lab=vdda}
N 2080 80 2080 300 {lab=vssa}
N 2080 50 2110 50 {lab=vssa}
N 2110 50 2110 300 {lab=vssa}
N 2020 -340 2020 -250 {lab=x}
N 2040 -250 2020 -250 {lab=x}
N 2020 -250 2020 50 {lab=x}
N 2020 50 2040 50 {lab=x}
N 2080 -220 2080 -100 {lab=mid}
N 2080 -100 2080 20 {lab=mid}
N 2080 -100 2260 -100 {lab=mid}
N 2320 -280 2320 -400 {lab=vdda}
N 2320 -250 2350 -250 {lab=vdda}
N 2350 -250 2350 -400 {lab=vdda}
N 2320 80 2320 300 {lab=vssa}
N 2320 50 2350 50 {lab=vssa}
N 2350 50 2350 300 {lab=vssa}
N 2280 -250 2260 -250 {lab=mid}
N 2260 -250 2260 -100 {lab=mid}
N 2260 -100 2260 50 {lab=mid}
N 2260 50 2280 50 {lab=mid}
N 2320 -220 2320 -100 {lab=out}
N 2320 -100 2320 20 {lab=out}
N 2320 -100 2440 -100 {lab=out}
C {ipin.sym} -200 -100 0 0 {name=p0 lab=in}
C {opin.sym} 2440 -100 0 0 {name=p1 lab=out}
C {opin.sym} 1840 -100 0 0 {name=p2 lab=outb}
C {iopin.sym} -200 -400 0 1 {name=p3 lab=vdda}
C {iopin.sym} -200 -330 0 1 {name=p4 lab=vddd}
C {iopin.sym} -200 300 0 1 {name=p5 lab=vssa}
C {iopin.sym} -200 250 0 1 {name=p6 lab=vssd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -250 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=M3
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -250 0 1 {name=M4
l=2u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 50 0 0 {name=M5
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 50 0 0 {name=M6
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -250 0 0 {name=M7
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2060 50 0 0 {name=M8
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -250 0 0 {name=M9
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 50 0 0 {name=M10
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -250 0 0 {name=M11
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 50 0 0 {name=M12
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -250 0 0 {name=M13
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 50 0 0 {name=M14
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 860 110 0 0 {name=C1
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 700 -300 2 0 {name=C2
model=cap_cmim
w=4.5u
l=4.5u
m=1
spiceprefix=X
}
C {lab_wire.sym} 280 -60 0 0 {name=l1 lab=inb}
C {lab_wire.sym} 620 -20 0 0 {name=l2 lab=x}
C {lab_wire.sym} 1240 -60 0 0 {name=l3 lab=xb}
C {lab_wire.sym} 1580 -100 0 0 {name=l4 lab=midb}
C {lab_wire.sym} 2180 -100 0 0 {name=l5 lab=mid}
T {twice M2 for a
mid-rail trip point} 130 -205 0 0 0.2 0.2 {}
T {drives one pull-down
gate only} 160 90 0 0 0.2 0.2 {}
T {long, so M5 wins
by more than 5x} 440 -290 0 1 0.2 0.2 {}
T {wider than M3, and M6 still wins by 3.8x. C1 and C2
set the power-up state, not this width} 1120 -290 0 0 0.2 0.2 {}
T {wide, with only 1.08 V of
gate drive at ss and -20 C} 460 90 0 1 0.2 0.2 {}
T {wide, with only 1.08 V of
gate drive at ss and -20 C} 1080 90 0 0 0.2 0.2 {}
T {holds x low
while vdda ramps} 870 210 0 0 0.2 0.2 {}
T {lifts xb with vdda,
so out starts low} 710 -390 0 0 0.2 0.2 {}
T {strong, so outb
falls first} 1490 -205 0 0 0.2 0.2 {}
T {weak, delays outb rising
for break-before-make} 1520 90 0 0 0.2 0.2 {}
T {half the nmos width, rises
into 1 pF well inside 20 ns} 1730 -205 0 0 0.2 0.2 {}
T {pulls 1 pF below 0.5 V
ahead of the other rail} 1760 90 0 0 0.2 0.2 {}
T {strong, so out
falls first} 2090 -205 0 0 0.2 0.2 {}
T {weak, delays out rising
for break-before-make} 2120 90 0 0 0.2 0.2 {}
T {half the nmos width, rises
into 1 pF well inside 20 ns} 2330 -205 0 0 0.2 0.2 {}
T {pulls 1 pF below 0.5 V
ahead of the other rail} 2360 90 0 0 0.2 0.2 {}
T {input inverter} 20 330 0 0 0.3 0.3 {}
T {latch} 480 330 0 0 0.3 0.3 {}
T {outb buffer} 1420 330 0 0 0.3 0.3 {}
T {out buffer} 2020 330 0 0 0.3 0.3 {}
