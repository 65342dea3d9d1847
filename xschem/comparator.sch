v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1280 0 0 {name=p1 lab=INA_P}
C {devices/ipin.sym} -400 -1240 0 0 {name=p2 lab=INA_N}
C {devices/ipin.sym} -400 -1200 0 0 {name=p3 lab=INB_P}
C {devices/ipin.sym} -400 -1160 0 0 {name=p4 lab=INB_N}
C {devices/ipin.sym} -400 -1120 0 0 {name=p5 lab=CLK}
C {devices/ipin.sym} -400 -1080 0 0 {name=p6 lab=CLR}
C {devices/ipin.sym} -400 -1040 0 0 {name=p7 lab=TRIM6}
C {devices/ipin.sym} -400 -1000 0 0 {name=p8 lab=TRIM5}
C {devices/ipin.sym} -400 -960 0 0 {name=p9 lab=TRIM4}
C {devices/ipin.sym} -400 -920 0 0 {name=p10 lab=TRIM3}
C {devices/ipin.sym} -400 -880 0 0 {name=p11 lab=TRIM2}
C {devices/ipin.sym} -400 -840 0 0 {name=p12 lab=TRIM1}
C {devices/ipin.sym} -400 -800 0 0 {name=p13 lab=TRIM0}
C {devices/opin.sym} -400 -760 0 0 {name=p14 lab=OUT}
C {devices/iopin.sym} -400 -720 0 0 {name=p15 lab=IBIAS}
C {devices/iopin.sym} -400 -680 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -400 -640 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
T {bias diode, sinks IBIAS (10 uA)} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M2
l=1u
w=96u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l6 lab=TAILA}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l8 lab=VDD}
T {tail of pair A, 240 uA} 440 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M3
l=1u
w=96u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l10 lab=TAILB}
C {devices/lab_pin.sym} 780 -600 0 0 {name=l11 lab=IBIAS}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M4
l=0.5u
w=384u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l13 lab=TAILA}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l14 lab=FX}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l15 lab=INA_P}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l16 lab=VDD}
T {near weak inversion, gm follows kT/q} 1240 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M5
l=0.5u
w=384u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -630 0 0 {name=l17 lab=TAILA}
C {devices/lab_pin.sym} 1620 -570 0 0 {name=l18 lab=FY}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l19 lab=INA_N}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=M6
l=0.5u
w=384u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -630 0 0 {name=l21 lab=TAILB}
C {devices/lab_pin.sym} 2020 -570 0 0 {name=l22 lab=FY}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l23 lab=INB_P}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=M7
l=0.5u
w=384u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l25 lab=TAILB}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l26 lab=FX}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l27 lab=INB_N}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=M8
l=4u
w=68u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l29 lab=FX}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l31 lab=NB}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l32 lab=VSS}
T {fold sink, 340 uA} 440 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -350 0 0 {name=M9
l=4u
w=68u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l33 lab=FY}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l35 lab=NB}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=M10
l=0.6u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l37 lab=X}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l38 lab=FX}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l39 lab=NC}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l40 lab=VSS}
T {cascode keeps the pair drains off X} 1240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -350 0 0 {name=M11
l=0.6u
w=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l41 lab=Y}
C {devices/lab_pin.sym} 1620 -320 0 0 {name=l42 lab=FY}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l43 lab=NC}
C {devices/lab_pin.sym} 1620 -350 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -350 0 0 {name=M12
l=0.6u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -380 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l46 lab=X}
C {devices/lab_pin.sym} 1980 -350 0 0 {name=l47 lab=CM}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l48 lab=VDD}
T {load, gate on the common mode} 2040 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M13
l=0.6u
w=24u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l50 lab=Y}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l51 lab=CM}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M14
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l55 lab=IBIAS}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M15
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l57 lab=NB}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l59 lab=NB}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M16
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l62 lab=NC}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l63 lab=IBIAS}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M17
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l65 lab=NC}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l67 lab=NC}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l68 lab=VSS}
T {long, sets the fold nodes near 0.2 V} 1640 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M18
l=10.4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 20 180 0 0 {name=l70 lab=D0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l71 lab=IBIAS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l72 lab=VDD}
T {one finger is half a step} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=M19
l=10.4u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 120 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 420 180 0 0 {name=l74 lab=D1}
C {devices/lab_pin.sym} 380 150 0 0 {name=l75 lab=IBIAS}
C {devices/lab_pin.sym} 420 150 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=M20
l=10.4u
w=2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 120 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 820 180 0 0 {name=l78 lab=D2}
C {devices/lab_pin.sym} 780 150 0 0 {name=l79 lab=IBIAS}
C {devices/lab_pin.sym} 820 150 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=M21
l=10.4u
w=4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l82 lab=D3}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l83 lab=IBIAS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=M22
l=10.4u
w=8u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l86 lab=D4}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l87 lab=IBIAS}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 150 0 0 {name=M23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l89 lab=FY}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l90 lab=D0}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l91 lab=TRIM0}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 0 {name=l93 lab=FY}
C {devices/lab_pin.sym} 20 430 0 0 {name=l94 lab=D1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l95 lab=TRIM1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M25
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 0 {name=l97 lab=FY}
C {devices/lab_pin.sym} 420 430 0 0 {name=l98 lab=D2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l99 lab=TRIM2}
C {devices/lab_pin.sym} 420 400 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M26
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 0 {name=l101 lab=FY}
C {devices/lab_pin.sym} 820 430 0 0 {name=l102 lab=D3}
C {devices/lab_pin.sym} 780 400 0 0 {name=l103 lab=TRIM3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M27
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l105 lab=FY}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l106 lab=D4}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l107 lab=TRIM4}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l108 lab=VSS}
T {a set bit adds to FY, toward fail} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M59
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l109 lab=FX}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l110 lab=D0}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l111 lab=TRIMB0}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l112 lab=VSS}
T {both paths sit at a fold node, so a code step barely moves D} 1640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M60
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l113 lab=FX}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l114 lab=D1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l115 lab=TRIMB1}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=M61
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 620 0 0 {name=l117 lab=FX}
C {devices/lab_pin.sym} 20 680 0 0 {name=l118 lab=D2}
C {devices/lab_pin.sym} -20 650 0 0 {name=l119 lab=TRIMB2}
C {devices/lab_pin.sym} 20 650 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=M62
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 620 0 0 {name=l121 lab=FX}
C {devices/lab_pin.sym} 420 680 0 0 {name=l122 lab=D3}
C {devices/lab_pin.sym} 380 650 0 0 {name=l123 lab=TRIMB3}
C {devices/lab_pin.sym} 420 650 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=M63
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 620 0 0 {name=l125 lab=FX}
C {devices/lab_pin.sym} 820 680 0 0 {name=l126 lab=D4}
C {devices/lab_pin.sym} 780 650 0 0 {name=l127 lab=TRIMB4}
C {devices/lab_pin.sym} 820 650 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 650 0 0 {name=M64
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l130 lab=TRIMB0}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l131 lab=TRIM0}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 650 0 0 {name=M65
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 620 0 0 {name=l133 lab=TRIMB0}
C {devices/lab_pin.sym} 1620 680 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1580 650 0 0 {name=l135 lab=TRIM0}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 650 0 0 {name=M66
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 2020 680 0 0 {name=l138 lab=TRIMB1}
C {devices/lab_pin.sym} 1980 650 0 0 {name=l139 lab=TRIM1}
C {devices/lab_pin.sym} 2020 650 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M67
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 0 {name=l141 lab=TRIMB1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} -20 900 0 0 {name=l143 lab=TRIM1}
C {devices/lab_pin.sym} 20 900 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M68
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 870 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 420 930 0 0 {name=l146 lab=TRIMB2}
C {devices/lab_pin.sym} 380 900 0 0 {name=l147 lab=TRIM2}
C {devices/lab_pin.sym} 420 900 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M69
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 870 0 0 {name=l149 lab=TRIMB2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 780 900 0 0 {name=l151 lab=TRIM2}
C {devices/lab_pin.sym} 820 900 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M70
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l154 lab=TRIMB3}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l155 lab=TRIM3}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M71
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l157 lab=TRIMB3}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l159 lab=TRIM3}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M72
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l162 lab=TRIMB4}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l163 lab=TRIM4}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=M73
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l165 lab=TRIMB4}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l167 lab=TRIM4}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M30
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l170 lab=CLKB}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l171 lab=CLK}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l173 lab=CLKB}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l175 lab=CLK}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=M32
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l177 lab=VDD}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l178 lab=LTAIL}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l179 lab=CLKB}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=M33
l=0.4u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l181 lab=LTAIL}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l182 lab=P1}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l183 lab=X}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l184 lab=VDD}
T {small, its offset is divided by the preamp gain} 1240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=M34
l=0.4u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l185 lab=LTAIL}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l186 lab=P2}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l187 lab=Y}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=M35
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l189 lab=P1}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l190 lab=OP}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l191 lab=ON}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1650 0 0 {name=M36
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l193 lab=P2}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l194 lab=ON}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l195 lab=OP}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1650 0 0 {name=M37
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l197 lab=OP}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l199 lab=ON}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1650 0 0 {name=M38
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l201 lab=ON}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l203 lab=OP}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1650 0 0 {name=M39
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1620 0 0 {name=l205 lab=P1}
C {devices/lab_pin.sym} 1220 1680 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1180 1650 0 0 {name=l207 lab=CLKB}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1650 0 0 {name=M40
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1620 0 0 {name=l209 lab=P2}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 1580 1650 0 0 {name=l211 lab=CLKB}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1650 0 0 {name=M41
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1620 0 0 {name=l213 lab=OP}
C {devices/lab_pin.sym} 2020 1680 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1980 1650 0 0 {name=l215 lab=CLKB}
C {devices/lab_pin.sym} 2020 1650 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=M42
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l217 lab=ON}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l218 lab=VSS}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l219 lab=CLKB}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2150 0 0 {name=M43
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l221 lab=VDD}
C {devices/lab_pin.sym} 20 2180 0 0 {name=l222 lab=OPB}
C {devices/lab_pin.sym} -20 2150 0 0 {name=l223 lab=OP}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2150 0 0 {name=M44
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2120 0 0 {name=l225 lab=OPB}
C {devices/lab_pin.sym} 420 2180 0 0 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 380 2150 0 0 {name=l227 lab=OP}
C {devices/lab_pin.sym} 420 2150 0 0 {name=l228 lab=VSS}
T {weak nmos lifts the threshold} 440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2150 0 0 {name=M45
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2120 0 0 {name=l229 lab=VDD}
C {devices/lab_pin.sym} 820 2180 0 0 {name=l230 lab=ONB}
C {devices/lab_pin.sym} 780 2150 0 0 {name=l231 lab=ON}
C {devices/lab_pin.sym} 820 2150 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2150 0 0 {name=M46
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2120 0 0 {name=l233 lab=ONB}
C {devices/lab_pin.sym} 1220 2180 0 0 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1180 2150 0 0 {name=l235 lab=ON}
C {devices/lab_pin.sym} 1220 2150 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2150 0 0 {name=M47
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2120 0 0 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 1620 2180 0 0 {name=l238 lab=QP}
C {devices/lab_pin.sym} 1580 2150 0 0 {name=l239 lab=CLR}
C {devices/lab_pin.sym} 1620 2150 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2150 0 0 {name=M48
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 2120 0 0 {name=l241 lab=QP}
C {devices/lab_pin.sym} 2020 2180 0 0 {name=l242 lab=Q}
C {devices/lab_pin.sym} 1980 2150 0 0 {name=l243 lab=ONB}
C {devices/lab_pin.sym} 2020 2150 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M49
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l245 lab=QP}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l246 lab=Q}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l247 lab=QB}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M50
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l249 lab=Q}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l250 lab=N1}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l251 lab=ONB}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M51
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l253 lab=N1}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l255 lab=QB}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M52
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l257 lab=Q}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l259 lab=CLR}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l260 lab=VSS}
T {clear pulls Q low, so OUT reads fail} 1240 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=M53
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l262 lab=QB}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l263 lab=OPB}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l264 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=M54
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l265 lab=VDD}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l266 lab=QB}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l267 lab=Q}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2650 0 0 {name=M55
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 2620 0 0 {name=l269 lab=QB}
C {devices/lab_pin.sym} 20 2680 0 0 {name=l270 lab=N2}
C {devices/lab_pin.sym} -20 2650 0 0 {name=l271 lab=OPB}
C {devices/lab_pin.sym} 20 2650 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2650 0 0 {name=M56
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 2620 0 0 {name=l273 lab=N2}
C {devices/lab_pin.sym} 420 2680 0 0 {name=l274 lab=VSS}
C {devices/lab_pin.sym} 380 2650 0 0 {name=l275 lab=Q}
C {devices/lab_pin.sym} 420 2650 0 0 {name=l276 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2650 0 0 {name=M57
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2620 0 0 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 820 2680 0 0 {name=l278 lab=OUT}
C {devices/lab_pin.sym} 780 2650 0 0 {name=l279 lab=QB}
C {devices/lab_pin.sym} 820 2650 0 0 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2650 0 0 {name=M58
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 2620 0 0 {name=l281 lab=OUT}
C {devices/lab_pin.sym} 1220 2680 0 0 {name=l282 lab=VSS}
C {devices/lab_pin.sym} 1180 2650 0 0 {name=l283 lab=QB}
C {devices/lab_pin.sym} 1220 2650 0 0 {name=l284 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 2900 0 0 {name=R1
w=0.5e-6
l=18e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 2870 0 0 {name=l285 lab=X}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l286 lab=CM}
T {sets the gain with the load} 20 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2900 0 0 {name=R2
w=0.5e-6
l=18e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 2870 0 0 {name=l287 lab=Y}
C {devices/lab_pin.sym} 400 2930 0 0 {name=l288 lab=CM}
C {sg13g2_pr/cap_cpara.sym} 0 3150 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 3120 0 0 {name=l289 lab=X}
C {devices/lab_pin.sym} 0 3180 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 400 3120 0 0 {name=l291 lab=Y}
C {devices/lab_pin.sym} 400 3180 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3150 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 3120 0 0 {name=l293 lab=CM}
C {devices/lab_pin.sym} 800 3180 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3150 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1200 3120 0 0 {name=l295 lab=FX}
C {devices/lab_pin.sym} 1200 3180 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 3150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1600 3120 0 0 {name=l297 lab=FY}
C {devices/lab_pin.sym} 1600 3180 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 3150 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2000 3120 0 0 {name=l299 lab=CLKB}
C {devices/lab_pin.sym} 2000 3180 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 3400 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 3370 0 0 {name=l301 lab=OP}
C {devices/lab_pin.sym} 0 3430 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 3400 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 400 3370 0 0 {name=l303 lab=ON}
C {devices/lab_pin.sym} 400 3430 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 3400 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 3370 0 0 {name=l305 lab=OUT}
C {devices/lab_pin.sym} 800 3430 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3650 0 0 {name=M74
l=10.4u
w=16u
ng=32
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3620 0 0 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 20 3680 0 0 {name=l308 lab=D5}
C {devices/lab_pin.sym} -20 3650 0 0 {name=l309 lab=IBIAS}
C {devices/lab_pin.sym} 20 3650 0 0 {name=l310 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3650 0 0 {name=M75
l=10.4u
w=32u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 3620 0 0 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 420 3680 0 0 {name=l312 lab=D6}
C {devices/lab_pin.sym} 380 3650 0 0 {name=l313 lab=IBIAS}
C {devices/lab_pin.sym} 420 3650 0 0 {name=l314 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3650 0 0 {name=M76
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 3620 0 0 {name=l315 lab=FY}
C {devices/lab_pin.sym} 820 3680 0 0 {name=l316 lab=D5}
C {devices/lab_pin.sym} 780 3650 0 0 {name=l317 lab=TRIM5}
C {devices/lab_pin.sym} 820 3650 0 0 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3650 0 0 {name=M77
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3620 0 0 {name=l319 lab=FY}
C {devices/lab_pin.sym} 1220 3680 0 0 {name=l320 lab=D6}
C {devices/lab_pin.sym} 1180 3650 0 0 {name=l321 lab=TRIM6}
C {devices/lab_pin.sym} 1220 3650 0 0 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3650 0 0 {name=M78
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 3620 0 0 {name=l323 lab=FX}
C {devices/lab_pin.sym} 1620 3680 0 0 {name=l324 lab=D5}
C {devices/lab_pin.sym} 1580 3650 0 0 {name=l325 lab=TRIMB5}
C {devices/lab_pin.sym} 1620 3650 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3650 0 0 {name=M79
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 3620 0 0 {name=l327 lab=FX}
C {devices/lab_pin.sym} 2020 3680 0 0 {name=l328 lab=D6}
C {devices/lab_pin.sym} 1980 3650 0 0 {name=l329 lab=TRIMB6}
C {devices/lab_pin.sym} 2020 3650 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=M80
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l332 lab=TRIMB5}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l333 lab=TRIM5}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l334 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3900 0 0 {name=M81
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 3870 0 0 {name=l335 lab=TRIMB5}
C {devices/lab_pin.sym} 420 3930 0 0 {name=l336 lab=VSS}
C {devices/lab_pin.sym} 380 3900 0 0 {name=l337 lab=TRIM5}
C {devices/lab_pin.sym} 420 3900 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3900 0 0 {name=M82
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 3870 0 0 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 820 3930 0 0 {name=l340 lab=TRIMB6}
C {devices/lab_pin.sym} 780 3900 0 0 {name=l341 lab=TRIM6}
C {devices/lab_pin.sym} 820 3900 0 0 {name=l342 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3900 0 0 {name=M83
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 3870 0 0 {name=l343 lab=TRIMB6}
C {devices/lab_pin.sym} 1220 3930 0 0 {name=l344 lab=VSS}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=l345 lab=TRIM6}
C {devices/lab_pin.sym} 1220 3900 0 0 {name=l346 lab=VSS}
