v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -370 0 0 {name=p1 lab=DREF}
C {devices/ipin.sym} -400 -340 0 0 {name=p2 lab=DREF_S}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=VRET}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=VRET_S}
C {devices/ipin.sym} -400 -250 0 0 {name=p5 lab=IBIAS}
C {devices/iopin.sym} -400 -220 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -190 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {bias diode, 10 uA in} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=2u w=5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 180 0 0 1 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {NPN pair tail, 15 uA for the loop bandwidth} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 380 0 0 1 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {PMOS bias, 5 uA} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP0 l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 580 0 0 1 {name=l14 lab=PB}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VDD}
T {PMOS bias diode, long for matching, 4 um wide so the replica source keeps 30 mV of headroom at ss_cold} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 780 0 0 1 {name=l18 lab=PB}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDD}
T {replica current, 2.5 uA} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP4 l=2u w=4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=PTAIL}
C {devices/lab_pin.sym} 980 0 0 1 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDD}
T {PMOS pair tail, 20 uA for the loop bandwidth} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l131 lab=ER}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l132 lab=PB}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l134 lab=VDD}
T {return reference current, 1.25 uA} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 300 0 0 {name=RR0 w=1u l=220u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l26 lab=RA1}
T {two feeds in series} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1120 300 0 0 {name=RR1 w=1u l=220u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l27 lab=RA1}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l28 lab=ANODE_REP}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=QR0 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l33 lab=ANODE_REP}
C {devices/lab_pin.sym} 980 600 0 1 {name=l34 lab=ANODE_REP}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l35 lab=EMIT_REP}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l36 lab=VSS}
T {replica diodes, eight units for matching} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 600 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l150 lab=ANODE_REP}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l151 lab=ANODE_REP}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l152 lab=EMIT_REP}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l153 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QR5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l154 lab=ANODE_REP}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l155 lab=ANODE_REP}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l156 lab=EMIT_REP}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l157 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1720 600 0 0 {name=QR6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1740 570 0 0 {name=l158 lab=ANODE_REP}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l159 lab=ANODE_REP}
C {devices/lab_pin.sym} 1740 630 0 0 {name=l160 lab=EMIT_REP}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l161 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1840 600 0 0 {name=QR7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1860 570 0 0 {name=l162 lab=ANODE_REP}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l163 lab=ANODE_REP}
C {devices/lab_pin.sym} 1860 630 0 0 {name=l164 lab=EMIT_REP}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l165 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1120 600 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1140 570 0 0 {name=l37 lab=ANODE_REP}
C {devices/lab_pin.sym} 1100 600 0 1 {name=l38 lab=ANODE_REP}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l39 lab=EMIT_REP}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1240 600 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l41 lab=ANODE_REP}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l42 lab=ANODE_REP}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l43 lab=EMIT_REP}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1360 600 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l45 lab=ANODE_REP}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l46 lab=ANODE_REP}
C {devices/lab_pin.sym} 1380 630 0 0 {name=l47 lab=EMIT_REP}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=RE0 w=4u l=3.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l49 lab=EMIT_REP}
C {devices/lab_pin.sym} 1000 930 0 0 {name=l50 lab=RE1}
T {two terminations in series, returned to VRET, so the DREF loop holds DREF - VRET} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 900 0 0 {name=RE1 w=4u l=3.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l51 lab=RE1}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l52 lab=VRET}
C {sg13g2_pr/rppd.sym} 1600 900 0 0 {name=RER w=0.5u l=224u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l57 lab=ER}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l58 lab=VSS}
T {return level, about 0.17 V. Sized for MP5, which sits at a larger drain voltage than the replica source} 1640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 300 0 0 {name=CRA model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l59 lab=A}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l60 lab=VRET}
T {quiets the replica node against VRET} 1840 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CRE model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l61 lab=ER}
C {devices/lab_pin.sym} 1800 930 0 0 {name=l62 lab=VSS}
T {quiets the return reference} 1840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QP0 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l63 lab=GD}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l64 lab=DREF_S}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l65 lab=TAIL}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l66 lab=VSS}
T {input pair, sense side, four units a side for matching} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=QN0 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l67 lab=G}
C {devices/lab_pin.sym} 280 1200 0 1 {name=l68 lab=A}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l69 lab=TAIL}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l70 lab=VSS}
T {input pair, replica side} 340 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 120 1200 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 140 1170 0 0 {name=l71 lab=GD}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l72 lab=DREF_S}
C {devices/lab_pin.sym} 140 1230 0 0 {name=l73 lab=TAIL}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 420 1200 0 0 {name=QN1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 440 1170 0 0 {name=l75 lab=G}
C {devices/lab_pin.sym} 400 1200 0 1 {name=l76 lab=A}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l77 lab=TAIL}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l79 lab=GD}
C {devices/lab_pin.sym} -20 1500 0 1 {name=l80 lab=GD}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l82 lab=VDD}
T {mirror load, short so its pole sits far above the crossover} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MP3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l83 lab=G}
C {devices/lab_pin.sym} 280 1500 0 1 {name=l84 lab=GD}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPP l=0.3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l87 lab=DREF}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l88 lab=G}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l90 lab=VDD}
T {pass device, about 90 uA. Wide and short, so it stays saturated at ss_cold with 0.16 V across it} 640 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RZ w=1u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l91 lab=DREF}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l92 lab=CZ}
T {zero of the Miller loop, about 5 kohm, a few times 1/gm of the pass device} 840 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1500 0 0 {name=CC model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l93 lab=CZ}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l94 lab=G}
T {Miller capacitor, crossover near 80 MHz} 1040 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RBL w=1u l=32u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l95 lab=DREF}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l96 lab=VRET}
T {bleed, about 70 uA, gives both output devices their gm. A current source here left the operating point without a resistive path, and a mismatch sample failed to converge} 1240 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1500 0 0 {name=CD model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l97 lab=DREF}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l98 lab=VSS}
T {small, so the output pole stays above the crossover} 1440 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MQ1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l99 lab=HD}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l100 lab=VRET_S}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l101 lab=PTAIL}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l102 lab=VDD}
T {input pair, sense side, short for speed} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MQ2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l103 lab=H}
C {devices/lab_pin.sym} 280 1800 0 1 {name=l104 lab=ER}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l105 lab=PTAIL}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l106 lab=VDD}
T {input pair, reference side} 340 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MN3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l107 lab=HD}
C {devices/lab_pin.sym} -20 2100 0 1 {name=l108 lab=HD}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l110 lab=VSS}
T {mirror load, short for speed} 40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MN4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2070 0 0 {name=l111 lab=H}
C {devices/lab_pin.sym} 280 2100 0 1 {name=l112 lab=HD}
C {devices/lab_pin.sym} 320 2130 0 0 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MSH l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l115 lab=VRET}
C {devices/lab_pin.sym} 580 2100 0 1 {name=l116 lab=H}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l118 lab=VSS}
T {shunt device, wide and short, so it stays near saturation at 0.17 V} 640 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=RZ2 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l119 lab=VRET}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l120 lab=CZ2}
T {zero of the Miller loop, about 6 kohm} 840 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2100 0 0 {name=CC2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l121 lab=CZ2}
C {devices/lab_pin.sym} 1000 2130 0 0 {name=l122 lab=H}
T {Miller capacitor, crossover near 50 MHz} 1040 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=CR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l123 lab=VRET}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l124 lab=VSS}
T {1 pF next to each detector's own return capacitor. More would slow the loop} 1240 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l127 lab=DREF}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l129 lab=VRET}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 1200 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l170 lab=GD}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l171 lab=DREF_S}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l172 lab=TAIL}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l173 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 1200 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 380 1170 0 0 {name=l174 lab=GD}
C {devices/lab_pin.sym} 340 1200 0 1 {name=l175 lab=DREF_S}
C {devices/lab_pin.sym} 380 1230 0 0 {name=l176 lab=TAIL}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l177 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 1200 0 0 {name=QN2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 860 1170 0 0 {name=l180 lab=G}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l181 lab=A}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l182 lab=TAIL}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l183 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 1200 0 0 {name=QN3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l184 lab=G}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l185 lab=A}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l186 lab=TAIL}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l187 lab=VSS}
