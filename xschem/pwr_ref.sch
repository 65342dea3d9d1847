v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -400 0 0 {name=p1 lab=VTH_P}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=VTH_N}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=REF_EN}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=REF_HIGH}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
T {bias diode, sinks IBIAS (10 uA)} 40 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M2
l=4u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l6 lab=TOP}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l8 lab=VDD}
T {1:1 copy, long for output resistance} 440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -50 0 0 {name=R1
w=2e-6
l=1.25e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l9 lab=TOP}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l10 lab=MID}
T {about 200 ohm, lifts the check level by 2 mV} 20 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -50 0 0 {name=R2
w=2e-6
l=1.85e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l11 lab=MID}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l12 lab=VTH_N}
T {about 275 ohm, the final threshold} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -50 0 0 {name=R3
w=0.5e-6
l=38e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l13 lab=VTH_N}
C {devices/lab_pin.sym} 800 -20 0 0 {name=l14 lab=VSS}
T {20 kohm, common mode near 0.2 V} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l15 lab=VTH_P}
C {devices/lab_pin.sym} 20 230 0 0 {name=l16 lab=VTH_N}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=REF_ENB}
C {devices/lab_pin.sym} 20 200 0 0 {name=l18 lab=VSS}
T {4u, settles the zero level within 5 ns at ss_cold} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 0 {name=l19 lab=VTH_P}
C {devices/lab_pin.sym} 420 230 0 0 {name=l20 lab=TAP}
C {devices/lab_pin.sym} 380 200 0 0 {name=l21 lab=REF_EN}
C {devices/lab_pin.sym} 420 200 0 0 {name=l22 lab=VSS}
T {8u, two in series charge VTH_P to a level} 440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M5
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 0 {name=l23 lab=TAP}
C {devices/lab_pin.sym} 820 230 0 0 {name=l24 lab=TOP}
C {devices/lab_pin.sym} 780 200 0 0 {name=l25 lab=REF_HIGH}
C {devices/lab_pin.sym} 820 200 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M6
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l27 lab=TAP}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l28 lab=MID}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l29 lab=REF_HIGHB}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l30 lab=VSS}
T {VTH_P sees only gates, so no switch carries DC and the zero level is exact} 0 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 420 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 20 480 0 0 {name=l32 lab=REF_ENB}
C {devices/lab_pin.sym} -20 450 0 0 {name=l33 lab=REF_EN}
C {devices/lab_pin.sym} 20 450 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=M8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 420 0 0 {name=l35 lab=REF_ENB}
C {devices/lab_pin.sym} 420 480 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 380 450 0 0 {name=l37 lab=REF_EN}
C {devices/lab_pin.sym} 420 450 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=M9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 420 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 820 480 0 0 {name=l40 lab=REF_HIGHB}
C {devices/lab_pin.sym} 780 450 0 0 {name=l41 lab=REF_HIGH}
C {devices/lab_pin.sym} 820 450 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 450 0 0 {name=M10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l43 lab=REF_HIGHB}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l45 lab=REF_HIGH}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 -50 0 0 {name=C4 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l47 lab=VTH_N}
C {devices/lab_pin.sym} 1200 -20 0 0 {name=l48 lab=VSS}
T {2 pF holds the common mode against switch charge} 1230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 0 {name=l49 lab=VTH_P}
C {devices/lab_pin.sym} 0 730 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 670 0 0 {name=l51 lab=VTH_N}
C {devices/lab_pin.sym} 400 730 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 700 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 670 0 0 {name=l53 lab=TAP}
C {devices/lab_pin.sym} 800 730 0 0 {name=l54 lab=VSS}
