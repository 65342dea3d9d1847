v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -370 0 0 {name=p1 lab=RF}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=DREF}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=VRET}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=IBIAS}
C {devices/opin.sym} -400 -250 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -400 -220 0 0 {name=p6 lab=REF}
C {devices/iopin.sym} -400 -130 0 0 {name=p9 lab=ANODE_S}
C {devices/iopin.sym} -400 -100 0 0 {name=p10 lab=ANODE_R}
C {devices/iopin.sym} -400 -190 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QDS0 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=ANODE_S}
C {devices/lab_pin.sym} 180 0 0 1 {name=l2 lab=ANODE_S}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=RF}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {diode unit, 0.3 uA} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QDS1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=ANODE_S}
C {devices/lab_pin.sym} 300 0 0 1 {name=l6 lab=ANODE_S}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=RF}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 0 0 0 {name=QDS2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l9 lab=ANODE_S}
C {devices/lab_pin.sym} 420 0 0 1 {name=l10 lab=ANODE_S}
C {devices/lab_pin.sym} 460 30 0 0 {name=l11 lab=RF}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=QDS3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l13 lab=ANODE_S}
C {devices/lab_pin.sym} 540 0 0 1 {name=l14 lab=ANODE_S}
C {devices/lab_pin.sym} 580 30 0 0 {name=l15 lab=RF}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 680 0 0 0 {name=QDS4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l17 lab=ANODE_S}
C {devices/lab_pin.sym} 660 0 0 1 {name=l18 lab=ANODE_S}
C {devices/lab_pin.sym} 700 30 0 0 {name=l19 lab=RF}
C {devices/lab_pin.sym} 700 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QDS5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l21 lab=ANODE_S}
C {devices/lab_pin.sym} 780 0 0 1 {name=l22 lab=ANODE_S}
C {devices/lab_pin.sym} 820 30 0 0 {name=l23 lab=RF}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 0 0 0 {name=QDS6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l25 lab=ANODE_S}
C {devices/lab_pin.sym} 900 0 0 1 {name=l26 lab=ANODE_S}
C {devices/lab_pin.sym} 940 30 0 0 {name=l27 lab=RF}
C {devices/lab_pin.sym} 940 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=QDS7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l29 lab=ANODE_S}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l30 lab=ANODE_S}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l31 lab=RF}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1160 0 0 0 {name=QDS8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l33 lab=ANODE_S}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l34 lab=ANODE_S}
C {devices/lab_pin.sym} 1180 30 0 0 {name=l35 lab=RF}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=QDS9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l37 lab=ANODE_S}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l38 lab=ANODE_S}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l39 lab=RF}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QDS10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l41 lab=ANODE_S}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l42 lab=ANODE_S}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l43 lab=RF}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1520 0 0 0 {name=QDS11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1540 -30 0 0 {name=l45 lab=ANODE_S}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l46 lab=ANODE_S}
C {devices/lab_pin.sym} 1540 30 0 0 {name=l47 lab=RF}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1640 0 0 0 {name=QDS12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l49 lab=ANODE_S}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l50 lab=ANODE_S}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l51 lab=RF}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 0 0 0 {name=QDS13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1780 -30 0 0 {name=l53 lab=ANODE_S}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l54 lab=ANODE_S}
C {devices/lab_pin.sym} 1780 30 0 0 {name=l55 lab=RF}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1880 0 0 0 {name=QDS14 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l57 lab=ANODE_S}
C {devices/lab_pin.sym} 1860 0 0 1 {name=l58 lab=ANODE_S}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l59 lab=RF}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=QDS15 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l61 lab=ANODE_S}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l62 lab=ANODE_S}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l63 lab=RF}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=RFS w=1u l=220u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l65 lab=DREF}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l66 lab=ANODE_S}
T {feed, set a little under 0.41 nkT/q to offset the follower compression} 40 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QFS0 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 220 570 0 0 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 180 600 0 1 {name=l73 lab=ANODE_S}
C {devices/lab_pin.sym} 220 630 0 0 {name=l74 lab=OUT}
C {devices/lab_pin.sym} 220 600 0 0 {name=l75 lab=VSS}
T {follower unit, 1.3 uA. Nx = 8 lowers its Vbe, so OUT rests high enough to keep the sink saturated at ff_hot} 240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 600 0 0 {name=QFS1 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 340 570 0 0 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 300 600 0 1 {name=l77 lab=ANODE_S}
C {devices/lab_pin.sym} 340 630 0 0 {name=l78 lab=OUT}
C {devices/lab_pin.sym} 340 600 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 600 0 0 {name=QFS2 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 460 570 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 420 600 0 1 {name=l81 lab=ANODE_S}
C {devices/lab_pin.sym} 460 630 0 0 {name=l82 lab=OUT}
C {devices/lab_pin.sym} 460 600 0 0 {name=l83 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 600 0 0 {name=QFS3 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 580 570 0 0 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 540 600 0 1 {name=l85 lab=ANODE_S}
C {devices/lab_pin.sym} 580 630 0 0 {name=l86 lab=OUT}
C {devices/lab_pin.sym} 580 600 0 0 {name=l87 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 680 600 0 0 {name=QFS4 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 700 570 0 0 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 660 600 0 1 {name=l89 lab=ANODE_S}
C {devices/lab_pin.sym} 700 630 0 0 {name=l90 lab=OUT}
C {devices/lab_pin.sym} 700 600 0 0 {name=l91 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QFS5 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 820 570 0 0 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 780 600 0 1 {name=l93 lab=ANODE_S}
C {devices/lab_pin.sym} 820 630 0 0 {name=l94 lab=OUT}
C {devices/lab_pin.sym} 820 600 0 0 {name=l95 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 600 0 0 {name=QFS6 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 940 570 0 0 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 900 600 0 1 {name=l97 lab=ANODE_S}
C {devices/lab_pin.sym} 940 630 0 0 {name=l98 lab=OUT}
C {devices/lab_pin.sym} 940 600 0 0 {name=l99 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 600 0 0 {name=QFS7 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l101 lab=ANODE_S}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l102 lab=OUT}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l103 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1160 600 0 0 {name=QFS8 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1180 570 0 0 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l105 lab=ANODE_S}
C {devices/lab_pin.sym} 1180 630 0 0 {name=l106 lab=OUT}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l107 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 600 0 0 {name=QFS9 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l109 lab=ANODE_S}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l110 lab=OUT}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l111 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QFS10 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 1380 600 0 1 {name=l113 lab=ANODE_S}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l114 lab=OUT}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l115 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1520 600 0 0 {name=QFS11 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1540 570 0 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 1500 600 0 1 {name=l117 lab=ANODE_S}
C {devices/lab_pin.sym} 1540 630 0 0 {name=l118 lab=OUT}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l119 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1640 600 0 0 {name=QFS12 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l121 lab=ANODE_S}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l122 lab=OUT}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l123 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 600 0 0 {name=QFS13 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1780 570 0 0 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l125 lab=ANODE_S}
C {devices/lab_pin.sym} 1780 630 0 0 {name=l126 lab=OUT}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l127 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1880 600 0 0 {name=QFS14 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 1860 600 0 1 {name=l129 lab=ANODE_S}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l130 lab=OUT}
C {devices/lab_pin.sym} 1900 600 0 0 {name=l131 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=QFS15 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l133 lab=ANODE_S}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l134 lab=OUT}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l135 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2120 600 0 0 {name=QFS16 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2140 570 0 0 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 2100 600 0 1 {name=l137 lab=ANODE_S}
C {devices/lab_pin.sym} 2140 630 0 0 {name=l138 lab=OUT}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l139 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 600 0 0 {name=QFS17 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2260 570 0 0 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l141 lab=ANODE_S}
C {devices/lab_pin.sym} 2260 630 0 0 {name=l142 lab=OUT}
C {devices/lab_pin.sym} 2260 600 0 0 {name=l143 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2360 600 0 0 {name=QFS18 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2380 570 0 0 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 2340 600 0 1 {name=l145 lab=ANODE_S}
C {devices/lab_pin.sym} 2380 630 0 0 {name=l146 lab=OUT}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l147 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2480 600 0 0 {name=QFS19 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 2460 600 0 1 {name=l149 lab=ANODE_S}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l150 lab=OUT}
C {devices/lab_pin.sym} 2500 600 0 0 {name=l151 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 600 0 0 {name=QFS20 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2620 570 0 0 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 2580 600 0 1 {name=l153 lab=ANODE_S}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l154 lab=OUT}
C {devices/lab_pin.sym} 2620 600 0 0 {name=l155 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2720 600 0 0 {name=QFS21 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2740 570 0 0 {name=l156 lab=VDD}
C {devices/lab_pin.sym} 2700 600 0 1 {name=l157 lab=ANODE_S}
C {devices/lab_pin.sym} 2740 630 0 0 {name=l158 lab=OUT}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l159 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2840 600 0 0 {name=QFS22 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2860 570 0 0 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l161 lab=ANODE_S}
C {devices/lab_pin.sym} 2860 630 0 0 {name=l162 lab=OUT}
C {devices/lab_pin.sym} 2860 600 0 0 {name=l163 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2960 600 0 0 {name=QFS23 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2980 570 0 0 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 2940 600 0 1 {name=l165 lab=ANODE_S}
C {devices/lab_pin.sym} 2980 630 0 0 {name=l166 lab=OUT}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l167 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MSS0 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l168 lab=OUT}
C {devices/lab_pin.sym} 180 900 0 1 {name=l169 lab=IBIAS}
C {devices/lab_pin.sym} 220 930 0 0 {name=l170 lab=VSS}
C {devices/lab_pin.sym} 220 900 0 0 {name=l171 lab=VSS}
T {sink, 32 uA, in 10 um fingers like the bias diode because a wide single finger does not scale} 240 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 1400 0 0 {name=QDR0 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l176 lab=ANODE_R}
C {devices/lab_pin.sym} 180 1400 0 1 {name=l177 lab=ANODE_R}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l178 lab=EMIT_R}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l179 lab=VSS}
T {diode unit, 0.3 uA} 240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1400 0 0 {name=QDR1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 340 1370 0 0 {name=l180 lab=ANODE_R}
C {devices/lab_pin.sym} 300 1400 0 1 {name=l181 lab=ANODE_R}
C {devices/lab_pin.sym} 340 1430 0 0 {name=l182 lab=EMIT_R}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l183 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 1400 0 0 {name=QDR2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 460 1370 0 0 {name=l184 lab=ANODE_R}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l185 lab=ANODE_R}
C {devices/lab_pin.sym} 460 1430 0 0 {name=l186 lab=EMIT_R}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l187 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 1400 0 0 {name=QDR3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 580 1370 0 0 {name=l188 lab=ANODE_R}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l189 lab=ANODE_R}
C {devices/lab_pin.sym} 580 1430 0 0 {name=l190 lab=EMIT_R}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l191 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 680 1400 0 0 {name=QDR4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 700 1370 0 0 {name=l192 lab=ANODE_R}
C {devices/lab_pin.sym} 660 1400 0 1 {name=l193 lab=ANODE_R}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l194 lab=EMIT_R}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l195 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1400 0 0 {name=QDR5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l196 lab=ANODE_R}
C {devices/lab_pin.sym} 780 1400 0 1 {name=l197 lab=ANODE_R}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l198 lab=EMIT_R}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l199 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 1400 0 0 {name=QDR6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 940 1370 0 0 {name=l200 lab=ANODE_R}
C {devices/lab_pin.sym} 900 1400 0 1 {name=l201 lab=ANODE_R}
C {devices/lab_pin.sym} 940 1430 0 0 {name=l202 lab=EMIT_R}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 1400 0 0 {name=QDR7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1060 1370 0 0 {name=l204 lab=ANODE_R}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l205 lab=ANODE_R}
C {devices/lab_pin.sym} 1060 1430 0 0 {name=l206 lab=EMIT_R}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1160 1400 0 0 {name=QDR8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1180 1370 0 0 {name=l208 lab=ANODE_R}
C {devices/lab_pin.sym} 1140 1400 0 1 {name=l209 lab=ANODE_R}
C {devices/lab_pin.sym} 1180 1430 0 0 {name=l210 lab=EMIT_R}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l211 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 1400 0 0 {name=QDR9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l212 lab=ANODE_R}
C {devices/lab_pin.sym} 1260 1400 0 1 {name=l213 lab=ANODE_R}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l214 lab=EMIT_R}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l215 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 1400 0 0 {name=QDR10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1420 1370 0 0 {name=l216 lab=ANODE_R}
C {devices/lab_pin.sym} 1380 1400 0 1 {name=l217 lab=ANODE_R}
C {devices/lab_pin.sym} 1420 1430 0 0 {name=l218 lab=EMIT_R}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1520 1400 0 0 {name=QDR11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1540 1370 0 0 {name=l220 lab=ANODE_R}
C {devices/lab_pin.sym} 1500 1400 0 1 {name=l221 lab=ANODE_R}
C {devices/lab_pin.sym} 1540 1430 0 0 {name=l222 lab=EMIT_R}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1640 1400 0 0 {name=QDR12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1660 1370 0 0 {name=l224 lab=ANODE_R}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l225 lab=ANODE_R}
C {devices/lab_pin.sym} 1660 1430 0 0 {name=l226 lab=EMIT_R}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l227 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 1400 0 0 {name=QDR13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1780 1370 0 0 {name=l228 lab=ANODE_R}
C {devices/lab_pin.sym} 1740 1400 0 1 {name=l229 lab=ANODE_R}
C {devices/lab_pin.sym} 1780 1430 0 0 {name=l230 lab=EMIT_R}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1880 1400 0 0 {name=QDR14 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1900 1370 0 0 {name=l232 lab=ANODE_R}
C {devices/lab_pin.sym} 1860 1400 0 1 {name=l233 lab=ANODE_R}
C {devices/lab_pin.sym} 1900 1430 0 0 {name=l234 lab=EMIT_R}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l235 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 1400 0 0 {name=QDR15 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l236 lab=ANODE_R}
C {devices/lab_pin.sym} 1980 1400 0 1 {name=l237 lab=ANODE_R}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l238 lab=EMIT_R}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l239 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 1100 0 0 {name=RFR w=1u l=220u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l240 lab=DREF}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l241 lab=ANODE_R}
T {feed, set a little under 0.41 nkT/q to offset the follower compression} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 2000 0 0 {name=QFR0 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 180 2000 0 1 {name=l248 lab=ANODE_R}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l249 lab=REF}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l250 lab=VSS}
T {follower unit, 1.3 uA. Nx = 8 lowers its Vbe, so OUT rests high enough to keep the sink saturated at ff_hot} 240 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 2000 0 0 {name=QFR1 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 340 1970 0 0 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 300 2000 0 1 {name=l252 lab=ANODE_R}
C {devices/lab_pin.sym} 340 2030 0 0 {name=l253 lab=REF}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 440 2000 0 0 {name=QFR2 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 460 1970 0 0 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l256 lab=ANODE_R}
C {devices/lab_pin.sym} 460 2030 0 0 {name=l257 lab=REF}
C {devices/lab_pin.sym} 460 2000 0 0 {name=l258 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 560 2000 0 0 {name=QFR3 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 580 1970 0 0 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 540 2000 0 1 {name=l260 lab=ANODE_R}
C {devices/lab_pin.sym} 580 2030 0 0 {name=l261 lab=REF}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l262 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 680 2000 0 0 {name=QFR4 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 700 1970 0 0 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l264 lab=ANODE_R}
C {devices/lab_pin.sym} 700 2030 0 0 {name=l265 lab=REF}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l266 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 2000 0 0 {name=QFR5 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l267 lab=VDD}
C {devices/lab_pin.sym} 780 2000 0 1 {name=l268 lab=ANODE_R}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l269 lab=REF}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 2000 0 0 {name=QFR6 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 940 1970 0 0 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 900 2000 0 1 {name=l272 lab=ANODE_R}
C {devices/lab_pin.sym} 940 2030 0 0 {name=l273 lab=REF}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l274 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 2000 0 0 {name=QFR7 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1060 1970 0 0 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 1020 2000 0 1 {name=l276 lab=ANODE_R}
C {devices/lab_pin.sym} 1060 2030 0 0 {name=l277 lab=REF}
C {devices/lab_pin.sym} 1060 2000 0 0 {name=l278 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1160 2000 0 0 {name=QFR8 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1180 1970 0 0 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 1140 2000 0 1 {name=l280 lab=ANODE_R}
C {devices/lab_pin.sym} 1180 2030 0 0 {name=l281 lab=REF}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l282 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 2000 0 0 {name=QFR9 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1300 1970 0 0 {name=l283 lab=VDD}
C {devices/lab_pin.sym} 1260 2000 0 1 {name=l284 lab=ANODE_R}
C {devices/lab_pin.sym} 1300 2030 0 0 {name=l285 lab=REF}
C {devices/lab_pin.sym} 1300 2000 0 0 {name=l286 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 2000 0 0 {name=QFR10 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1420 1970 0 0 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 1380 2000 0 1 {name=l288 lab=ANODE_R}
C {devices/lab_pin.sym} 1420 2030 0 0 {name=l289 lab=REF}
C {devices/lab_pin.sym} 1420 2000 0 0 {name=l290 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1520 2000 0 0 {name=QFR11 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1540 1970 0 0 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 1500 2000 0 1 {name=l292 lab=ANODE_R}
C {devices/lab_pin.sym} 1540 2030 0 0 {name=l293 lab=REF}
C {devices/lab_pin.sym} 1540 2000 0 0 {name=l294 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1640 2000 0 0 {name=QFR12 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1660 1970 0 0 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 1620 2000 0 1 {name=l296 lab=ANODE_R}
C {devices/lab_pin.sym} 1660 2030 0 0 {name=l297 lab=REF}
C {devices/lab_pin.sym} 1660 2000 0 0 {name=l298 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1760 2000 0 0 {name=QFR13 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1780 1970 0 0 {name=l299 lab=VDD}
C {devices/lab_pin.sym} 1740 2000 0 1 {name=l300 lab=ANODE_R}
C {devices/lab_pin.sym} 1780 2030 0 0 {name=l301 lab=REF}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1880 2000 0 0 {name=QFR14 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1900 1970 0 0 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 1860 2000 0 1 {name=l304 lab=ANODE_R}
C {devices/lab_pin.sym} 1900 2030 0 0 {name=l305 lab=REF}
C {devices/lab_pin.sym} 1900 2000 0 0 {name=l306 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 2000 0 0 {name=QFR15 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2020 1970 0 0 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 1980 2000 0 1 {name=l308 lab=ANODE_R}
C {devices/lab_pin.sym} 2020 2030 0 0 {name=l309 lab=REF}
C {devices/lab_pin.sym} 2020 2000 0 0 {name=l310 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2120 2000 0 0 {name=QFR16 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2140 1970 0 0 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 2100 2000 0 1 {name=l312 lab=ANODE_R}
C {devices/lab_pin.sym} 2140 2030 0 0 {name=l313 lab=REF}
C {devices/lab_pin.sym} 2140 2000 0 0 {name=l314 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2240 2000 0 0 {name=QFR17 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2260 1970 0 0 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 2220 2000 0 1 {name=l316 lab=ANODE_R}
C {devices/lab_pin.sym} 2260 2030 0 0 {name=l317 lab=REF}
C {devices/lab_pin.sym} 2260 2000 0 0 {name=l318 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2360 2000 0 0 {name=QFR18 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2380 1970 0 0 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 2340 2000 0 1 {name=l320 lab=ANODE_R}
C {devices/lab_pin.sym} 2380 2030 0 0 {name=l321 lab=REF}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l322 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2480 2000 0 0 {name=QFR19 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2500 1970 0 0 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 2460 2000 0 1 {name=l324 lab=ANODE_R}
C {devices/lab_pin.sym} 2500 2030 0 0 {name=l325 lab=REF}
C {devices/lab_pin.sym} 2500 2000 0 0 {name=l326 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2600 2000 0 0 {name=QFR20 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2620 1970 0 0 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 2580 2000 0 1 {name=l328 lab=ANODE_R}
C {devices/lab_pin.sym} 2620 2030 0 0 {name=l329 lab=REF}
C {devices/lab_pin.sym} 2620 2000 0 0 {name=l330 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2720 2000 0 0 {name=QFR21 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2740 1970 0 0 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 2700 2000 0 1 {name=l332 lab=ANODE_R}
C {devices/lab_pin.sym} 2740 2030 0 0 {name=l333 lab=REF}
C {devices/lab_pin.sym} 2740 2000 0 0 {name=l334 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2840 2000 0 0 {name=QFR22 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2860 1970 0 0 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 2820 2000 0 1 {name=l336 lab=ANODE_R}
C {devices/lab_pin.sym} 2860 2030 0 0 {name=l337 lab=REF}
C {devices/lab_pin.sym} 2860 2000 0 0 {name=l338 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2960 2000 0 0 {name=QFR23 model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 2980 1970 0 0 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 2940 2000 0 1 {name=l340 lab=ANODE_R}
C {devices/lab_pin.sym} 2980 2030 0 0 {name=l341 lab=REF}
C {devices/lab_pin.sym} 2980 2000 0 0 {name=l342 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2300 0 0 {name=MSR0 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2270 0 0 {name=l343 lab=REF}
C {devices/lab_pin.sym} 180 2300 0 1 {name=l344 lab=IBIAS}
C {devices/lab_pin.sym} 220 2330 0 0 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 220 2300 0 0 {name=l346 lab=VSS}
T {sink, 32 uA, in 10 um fingers like the bias diode because a wide single finger does not scale} 240 2250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 1100 0 0 {name=RT w=4u l=3.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -200 1070 0 0 {name=l351 lab=EMIT_R}
C {devices/lab_pin.sym} -200 1130 0 0 {name=l352 lab=VRET}
T {replica of the detector termination} -160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3000 0 0 {name=MB l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 2970 0 0 {name=l353 lab=IBIAS}
C {devices/lab_pin.sym} -420 3000 0 1 {name=l354 lab=IBIAS}
C {devices/lab_pin.sym} -380 3030 0 0 {name=l355 lab=VSS}
C {devices/lab_pin.sym} -380 3000 0 0 {name=l356 lab=VSS}
T {bias diode, 8 uA in} -360 2950 0 0 0.2 0.2 {}
