v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=EN_N0}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=EN_N1}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=EN_N2}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=IMIX}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=ICM}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=IAMP}
C {devices/opin.sym} -300 -190 0 0 {name=p8 lab=IPAIR_F}
C {devices/opin.sym} -300 -160 0 0 {name=p9 lab=IPAIR_R}
C {devices/opin.sym} -300 -130 0 0 {name=p10 lab=IDREF_F}
C {devices/opin.sym} -300 -100 0 0 {name=p11 lab=IDREF_R}
C {devices/opin.sym} -300 -70 0 0 {name=p12 lab=ICMP_RL}
C {devices/opin.sym} -300 -40 0 0 {name=p13 lab=ICMP_PWR}
C {devices/opin.sym} -300 -10 0 0 {name=p14 lab=IPWR}
C {devices/iopin.sym} -300 20 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -300 50 0 0 {name=p16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {takes IREF, 10 uA} 35 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=PG}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
T {10 uA into the PMOS reference} 295 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MP0 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 lab=PG}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=PG}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
T {PMOS reference, 10 uA} 555 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPMIX1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=SMIX1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=PG}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
T {1 x 25 uA, 0.2 V headroom at ss_cold} 815 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MSMIX1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 lab=IMIX}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l19 lab=SMIX1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
T {code switch, a few mV of drop} 1075 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPMIXb0 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 lab=SMIXb0}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=PG}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
T {1 x 25 uA, 0.2 V headroom at ss_cold} 1335 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MSMIXb0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l25 lab=IMIX}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=EN_N0}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l27 lab=SMIXb0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MPMIXb1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l29 lab=SMIXb1}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=PG}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
T {2 x 25 uA, 0.2 V headroom at ss_cold} 1855 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MSMIXb1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=IMIX}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=EN_N1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l35 lab=SMIXb1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MPMIXb2 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l37 lab=SMIXb2}
C {devices/lab_pin.sym} 240 200 0 0 {name=l38 lab=PG}
C {devices/lab_pin.sym} 280 170 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 280 200 0 0 {name=l40 lab=VDD}
T {4 x 25 uA, 0.2 V headroom at ss_cold} 295 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=MSMIXb2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l41 lab=IMIX}
C {devices/lab_pin.sym} 500 200 0 0 {name=l42 lab=EN_N2}
C {devices/lab_pin.sym} 540 170 0 0 {name=l43 lab=SMIXb2}
C {devices/lab_pin.sym} 540 200 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MPCM1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l45 lab=SCM1}
C {devices/lab_pin.sym} 760 200 0 0 {name=l46 lab=PG}
C {devices/lab_pin.sym} 800 170 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 800 200 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MSCM1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l49 lab=ICM}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l51 lab=SCM1}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MPCMb0 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l53 lab=SCMb0}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l54 lab=PG}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 200 0 0 {name=MSCMb0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l57 lab=ICM}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l58 lab=EN_N0}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l59 lab=SCMb0}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 200 0 0 {name=MPCMb1 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l61 lab=SCMb1}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l62 lab=PG}
C {devices/lab_pin.sym} 1840 170 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MSCMb1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l65 lab=ICM}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=EN_N1}
C {devices/lab_pin.sym} 20 370 0 0 {name=l67 lab=SCMb1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MPCMb2 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 430 0 0 {name=l69 lab=SCMb2}
C {devices/lab_pin.sym} 240 400 0 0 {name=l70 lab=PG}
C {devices/lab_pin.sym} 280 370 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 280 400 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MSCMb2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 430 0 0 {name=l73 lab=ICM}
C {devices/lab_pin.sym} 500 400 0 0 {name=l74 lab=EN_N2}
C {devices/lab_pin.sym} 540 370 0 0 {name=l75 lab=SCMb2}
C {devices/lab_pin.sym} 540 400 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=MPAMP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 430 0 0 {name=l77 lab=IAMP}
C {devices/lab_pin.sym} 760 400 0 0 {name=l78 lab=PG}
C {devices/lab_pin.sym} 800 370 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 800 400 0 0 {name=l80 lab=VDD}
T {bb_amp, 10 uA} 815 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MPPAIRF l=1u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l81 lab=IPAIR_F}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l82 lab=PG}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l84 lab=VDD}
T {det_pair followers, 16 uA, so they drive the divider tap and the comparator pins in time} 1075 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=MPPAIRR l=1u w=12.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l85 lab=IPAIR_R}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l86 lab=PG}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l88 lab=VDD}
T {det_pair followers, 16 uA, so they drive the divider tap and the comparator pins in time} 1335 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MPDREFF l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l89 lab=IDREF_F}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l90 lab=PG}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l92 lab=VDD}
T {det_ref, 10 uA} 1595 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=MPDREFR l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 430 0 0 {name=l93 lab=IDREF_R}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l94 lab=PG}
C {devices/lab_pin.sym} 1840 370 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l96 lab=VDD}
T {det_ref, 10 uA} 1855 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNCMPRL l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l97 lab=ICMP_RL}
C {devices/lab_pin.sym} -20 600 0 0 {name=l98 lab=IREF}
C {devices/lab_pin.sym} 20 630 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 0 {name=l100 lab=VSS}
T {comparator, 10 uA} 35 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MNCMPPWR l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 570 0 0 {name=l101 lab=ICMP_PWR}
C {devices/lab_pin.sym} 240 600 0 0 {name=l102 lab=IREF}
C {devices/lab_pin.sym} 280 630 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 280 600 0 0 {name=l104 lab=VSS}
T {comparator, 10 uA} 295 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MNPWR l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 570 0 0 {name=l105 lab=IPWR}
C {devices/lab_pin.sym} 500 600 0 0 {name=l106 lab=IREF}
C {devices/lab_pin.sym} 540 630 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 540 600 0 0 {name=l108 lab=VSS}
T {pwr_ref, 10 uA} 555 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 600 0 0 {name=Cwpg model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 780 570 0 0 {name=l109 lab=PG}
C {devices/lab_pin.sym} 780 630 0 0 {name=l110 lab=VSS}
T {wire load} 815 540 0 0 0.2 0.2 {}
