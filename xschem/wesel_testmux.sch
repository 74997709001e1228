v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=lad}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=atest}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=en_pre1}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=en_pre1b}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=en_pre2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=en_pre2b}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=en_buf}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=en_bufb}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=en_lad}
C {ipin.sym} -400 0 0 0 {name=p11 lab=en_ladb}
C {iopin.sym} -400 40 0 0 {name=p12 lab=vdda}
C {iopin.sym} -400 80 0 0 {name=p13 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 0 0 0 {name=Mpre1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 1 {name=Mpre1p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -140 -30 -60 -30 {lab=pre1_mid}
N -60 -30 20 -30 {lab=pre1_mid}
N -60 -30 -60 -80 {lab=pre1_mid}
C {lab_pin.sym} -60 -80 0 1 {name=l_1 lab=pre1_mid}
N -60 -80 -60 -120 {lab=pre1_mid}
C {sg13g2_pr/rppd.sym} -60 -250 0 0 {name=Rpre1a w=0.5e-6 l=80e-6 model=rppd body=vssa spiceprefix=X b=3 m=1}
N -60 -280 -60 -320 {lab=out}
C {lab_pin.sym} -60 -320 0 0 {name=l_2 lab=out}
C {sg13g2_pr/rppd.sym} -60 -150 0 0 {name=Rpre1b w=0.5e-6 l=80e-6 model=rppd body=vssa spiceprefix=X b=3 m=1}
N -60 -180 -60 -220 {lab=pre1_tap}
C {lab_pin.sym} -60 -220 0 1 {name=l_3 lab=pre1_tap}
C {sg13g2_pr/cap_cmim.sym} 40 -220 0 0 {name=Cpre1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 40 -250 0 1 {name=l_4 lab=pre1_tap}
C {lab_pin.sym} 40 -190 0 1 {name=l_5 lab=vssa}
N -180 0 -210 0 {lab=en_pre1}
C {lab_pin.sym} -210 0 0 0 {name=l_6 lab=en_pre1}
N 60 0 90 0 {lab=en_pre1b}
C {lab_pin.sym} 90 0 0 1 {name=l_7 lab=en_pre1b}
N -140 0 -110 0 {lab=vssa}
C {lab_pin.sym} -110 0 0 1 {name=l_8 lab=vssa}
N 20 0 -10 0 {lab=vdda}
C {lab_pin.sym} -10 0 0 0 {name=l_9 lab=vdda}
N -140 30 -60 30 {lab=atest}
N -60 30 20 30 {lab=atest}
N -60 30 -60 80 {lab=atest}
C {lab_pin.sym} -60 80 0 0 {name=l_10 lab=atest}
T {Rpre1a, Rpre1b: 330 k holds the first step to 4 uA at fast_hot} -220 140 0 0 0.25 0.25 {}
T {rppd, not rhigh: 1.25x spread over the corners against} -220 160 0 0 0.25 0.25 {}
T {about 2.2x, so one count serves slow_cold and one step} -220 180 0 0 0.25 0.25 {}
T {size serves fast_hot} -220 200 0 0 0.25 0.25 {}
T {Cpre1: 1 pF at the tap ramps the step current in over} -220 220 0 0 0.25 0.25 {}
T {about 80 ns, slow enough for the buffer to follow} -220 240 0 0 0.25 0.25 {}
T {Mpre1n: minimum switch, its 2.5 k is lost in Rpre1a and Rpre1b} -220 260 0 0 0.25 0.25 {}
T {Mpre1p: same width as Mpre1n} -220 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=Mpre2n l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 1 {name=Mpre2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -30 400 -30 {lab=pre2_mid}
N 400 -30 480 -30 {lab=pre2_mid}
N 400 -30 400 -80 {lab=pre2_mid}
C {lab_pin.sym} 400 -80 0 1 {name=l_11 lab=pre2_mid}
N 400 -80 400 -120 {lab=pre2_mid}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=Rpre2 w=1e-6 l=42e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 400 -180 400 -220 {lab=out}
C {lab_pin.sym} 400 -220 0 0 {name=l_12 lab=out}
N 280 0 250 0 {lab=pre2_gate}
C {lab_pin.sym} 250 0 0 0 {name=l_13 lab=pre2_gate}
N 520 0 550 0 {lab=pre2_gateb}
C {lab_pin.sym} 550 0 0 1 {name=l_14 lab=pre2_gateb}
N 320 0 350 0 {lab=vssa}
C {lab_pin.sym} 350 0 0 1 {name=l_15 lab=vssa}
N 480 0 450 0 {lab=vdda}
C {lab_pin.sym} 450 0 0 0 {name=l_16 lab=vdda}
N 320 30 400 30 {lab=atest}
N 400 30 480 30 {lab=atest}
N 400 30 400 80 {lab=atest}
C {lab_pin.sym} 400 80 0 0 {name=l_17 lab=atest}
T {Rpre2: 11 k, with the switch 13 k at slow_cold, so} 240 140 0 0 0.25 0.25 {}
T {the 10 Mohm tester leaves ATEST only 1.6 mV low} 240 160 0 0 0.25 0.25 {}
T {Mpre2n: 1.2 k at slow_cold, a tenth of the step} 240 180 0 0 0.25 0.25 {}
T {Mpre2p: same width as Mpre2n} 240 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 0 0 0 {name=Mbufn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 1 {name=Mbufp l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 780 -30 860 -30 {lab=buf_mid}
N 860 -30 940 -30 {lab=buf_mid}
N 860 -30 860 -80 {lab=buf_mid}
C {lab_pin.sym} 860 -80 0 1 {name=l_18 lab=buf_mid}
N 860 -80 860 -120 {lab=buf_mid}
C {sg13g2_pr/rppd.sym} 860 -150 0 0 {name=Riso w=2e-6 l=15e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
N 860 -180 860 -220 {lab=out}
C {lab_pin.sym} 860 -220 0 0 {name=l_19 lab=out}
N 740 0 710 0 {lab=buf_gate}
C {lab_pin.sym} 710 0 0 0 {name=l_20 lab=buf_gate}
N 980 0 1010 0 {lab=buf_gateb}
C {lab_pin.sym} 1010 0 0 1 {name=l_21 lab=buf_gateb}
N 780 0 810 0 {lab=vssa}
C {lab_pin.sym} 810 0 0 1 {name=l_22 lab=vssa}
N 940 0 910 0 {lab=vdda}
C {lab_pin.sym} 910 0 0 0 {name=l_23 lab=vdda}
N 780 30 860 30 {lab=atest}
N 860 30 940 30 {lab=atest}
N 860 30 860 80 {lab=atest}
C {lab_pin.sym} 860 80 0 0 {name=l_24 lab=atest}
T {Riso: 2 k keeps the tester's 50 pF off the loop} 700 140 0 0 0.25 0.25 {}
T {Mbufn: 0.64 k at slow_cold, 1 k allowed} 700 160 0 0 0.25 0.25 {}
T {Mbufp: three times Mbufn so that its overlap} 700 180 0 0 0.25 0.25 {}
T {charge cancels the nmos edge} 700 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 0 0 0 {name=Mladn l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 0 0 1 {name=Mladp l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1240 -30 1320 -30 {lab=lad}
N 1320 -30 1400 -30 {lab=lad}
N 1320 -30 1320 -80 {lab=lad}
C {lab_pin.sym} 1320 -80 0 0 {name=l_25 lab=lad}
N 1200 0 1170 0 {lab=lad_gate}
C {lab_pin.sym} 1170 0 0 0 {name=l_26 lab=lad_gate}
N 1440 0 1470 0 {lab=lad_gateb}
C {lab_pin.sym} 1470 0 0 1 {name=l_27 lab=lad_gateb}
N 1240 0 1270 0 {lab=vssa}
C {lab_pin.sym} 1270 0 0 1 {name=l_28 lab=vssa}
N 1400 0 1370 0 {lab=vdda}
C {lab_pin.sym} 1370 0 0 0 {name=l_29 lab=vdda}
N 1240 30 1320 30 {lab=atest}
N 1320 30 1400 30 {lab=atest}
N 1320 30 1320 80 {lab=atest}
C {lab_pin.sym} 1320 80 0 0 {name=l_30 lab=atest}
T {Mladn: 0.64 k at slow_cold, 0.79 k at ff, 105 C,} 1160 140 0 0 0.25 0.25 {}
T {3.0 V, 0.3 nA off leakage at fast_hot} 1160 160 0 0 0.25 0.25 {}
T {Mladp: three times Mladn, lad is a 9 k node} 1160 180 0 0 0.25 0.25 {}
T {and takes the whole edge charge} 1160 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=Rpre2g1 w=0.5e-6 l=112e-6 model=rhigh body=vssa spiceprefix=X b=2 m=1}
C {lab_pin.sym} 300 370 0 0 {name=l_31 lab=en_pre2}
C {lab_pin.sym} 300 430 0 0 {name=l_32 lab=pre2_gate}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=Cpre2g1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l_33 lab=pre2_gate}
C {lab_pin.sym} 400 430 0 0 {name=l_34 lab=vssa}
C {sg13g2_pr/rhigh.sym} 620 400 0 0 {name=Rpre2g2 w=0.5e-6 l=112e-6 model=rhigh body=vssa spiceprefix=X b=2 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l_35 lab=en_pre2b}
C {lab_pin.sym} 620 430 0 0 {name=l_36 lab=pre2_gateb}
C {sg13g2_pr/cap_cmim.sym} 720 400 0 0 {name=Cpre2g2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l_37 lab=pre2_gateb}
C {lab_pin.sym} 720 430 0 0 {name=l_38 lab=vdda}
T {1 M and 0.3 pF slow both gate edges to about 300 ns, so the 3 uA that the second step
draws from out ramps in instead of stepping (a 0.4 LSB dip at slow_cold when unfiltered)
rhigh: 1 M in a fifth of the rppd area, and its wider spread only moves the edge} 240 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 760 400 0 0 {name=Rbufg1 w=0.5e-6 l=190e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 370 0 0 {name=l_39 lab=en_buf}
C {lab_pin.sym} 760 430 0 0 {name=l_40 lab=buf_gate}
C {sg13g2_pr/cap_cmim.sym} 860 400 0 0 {name=Cbufg1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l_41 lab=buf_gate}
C {lab_pin.sym} 860 430 0 0 {name=l_42 lab=vssa}
C {sg13g2_pr/rppd.sym} 1080 400 0 0 {name=Rbufg2 w=0.5e-6 l=190e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 370 0 0 {name=l_43 lab=en_bufb}
C {lab_pin.sym} 1080 430 0 0 {name=l_44 lab=buf_gateb}
C {sg13g2_pr/cap_cmim.sym} 1180 400 0 0 {name=Cbufg2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l_45 lab=buf_gateb}
C {lab_pin.sym} 1180 430 0 0 {name=l_46 lab=vdda}
T {100 k and 0.3 pF slow both gate edges to about 30 ns, so the nmos and pmos charge
cancels instead of kicking out by millivolts when the gate turns} 700 480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1220 400 0 0 {name=Rladg1 w=0.5e-6 l=190e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 370 0 0 {name=l_47 lab=en_lad}
C {lab_pin.sym} 1220 430 0 0 {name=l_48 lab=lad_gate}
C {sg13g2_pr/cap_cmim.sym} 1320 400 0 0 {name=Cladg1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l_49 lab=lad_gate}
C {lab_pin.sym} 1320 430 0 0 {name=l_50 lab=vssa}
C {sg13g2_pr/rppd.sym} 1540 400 0 0 {name=Rladg2 w=0.5e-6 l=190e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 370 0 0 {name=l_51 lab=en_ladb}
C {lab_pin.sym} 1540 430 0 0 {name=l_52 lab=lad_gateb}
C {sg13g2_pr/cap_cmim.sym} 1640 400 0 0 {name=Cladg2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 370 0 0 {name=l_53 lab=lad_gateb}
C {lab_pin.sym} 1640 430 0 0 {name=l_54 lab=vdda}
T {100 k and 0.3 pF slow both gate edges to about 30 ns, so the nmos and pmos charge
cancels instead of kicking lad by millivolts when the gate turns} 1160 480 0 0 0.25 0.25 {}
T {typed out by wesel_testmux.py beside this file} -160 -520 0 0 0.3 0.3 {}
T {resistors sit on the out side, so switch charge and the
discharged pad side land on atest rather than on out} -160 -480 0 0 0.25 0.25 {}
