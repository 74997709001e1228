v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -260 220 -260 {lab=vdda}
N 220 -260 260 -260 {lab=vdda}
N 220 -260 220 -230 {lab=vdda}
N 220 -200 260 -200 {lab=vdda}
N 260 -200 260 -260 {lab=vdda}
N 180 -200 160 -200 {lab=vb1}
N 160 -200 160 -150 {lab=vb1}
N 160 -150 220 -150 {lab=vb1}
N 220 -170 220 -150 {lab=vb1}
N 220 -150 220 -110 {lab=vb1}
N 220 -110 220 -80 {lab=vb1}
N 220 -50 260 -50 {lab=vb1}
N 260 -50 260 -110 {lab=vb1}
N 260 -110 220 -110 {lab=vb1}
N 220 -150 400 -150 {lab=vb1}
N 180 -50 160 -50 {lab=vb2}
N 160 -50 160 0 {lab=vb2}
N 160 0 220 0 {lab=vb2}
N 220 -20 220 0 {lab=vb2}
N 220 0 220 70 {lab=vb2}
N 220 0 400 0 {lab=vb2}
N 180 100 160 100 {lab=vb2}
N 160 100 160 0 {lab=vb2}
N 220 130 220 160 {lab=vssa}
N 220 100 260 100 {lab=vssa}
N 260 100 260 160 {lab=vssa}
N -100 160 220 160 {lab=vssa}
N 220 160 260 160 {lab=vssa}
C {iopin.sym} 400 -150 0 0 {name=p1 lab=vb1}
C {iopin.sym} 400 0 0 0 {name=p2 lab=vb2}
C {iopin.sym} -100 -260 0 1 {name=p3 lab=vdda}
C {iopin.sym} -100 160 0 1 {name=p4 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=M1
l=2u
w=4.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -50 0 0 {name=M2
l=2u
w=4.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=M3
l=4u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {unit source, about 10 uA at tt, 4 uA at slow_cold and 17 uA at fast_hot} 290 -230 0 0 0.2 0.2 {}
T {same unit in its own n-well, so vb1 is the cascode's source level} 290 -80 0 0 0.2 0.2 {}
T {mirror unit, vb2 near 0.9 V, short enough for a fast mirror} 290 70 0 0 0.2 0.2 {}
