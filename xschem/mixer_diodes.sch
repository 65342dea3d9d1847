v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=B}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=VCM}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QDL model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {dummy, all terminals on VSS} 35 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=Q3a model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=B}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
T {Q3 unit, one of four: the LO-path diode. No thermal node: it heats 0.2 K and stalls the cold corner} 355 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 0 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=VCM}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VCM}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=VSS}
T {Q4 unit, one of four: replica of Q3 that sets VCM} 675 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=VCM}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VCM}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 0 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=A}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 lab=B}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q3c model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=A}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=B}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 300 0 0 {name=Q4c model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 340 270 0 0 {name=l25 lab=VCM}
C {devices/lab_pin.sym} 300 300 0 0 {name=l26 lab=VCM}
C {devices/lab_pin.sym} 340 330 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 340 300 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 300 0 0 {name=Q4d model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 660 270 0 0 {name=l29 lab=VCM}
C {devices/lab_pin.sym} 620 300 0 0 {name=l30 lab=VCM}
C {devices/lab_pin.sym} 660 330 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 660 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 300 0 0 {name=Q3d model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 980 270 0 0 {name=l33 lab=A}
C {devices/lab_pin.sym} 940 300 0 0 {name=l34 lab=A}
C {devices/lab_pin.sym} 980 330 0 0 {name=l35 lab=B}
C {devices/lab_pin.sym} 980 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1280 300 0 0 {name=QDR model=npn13G2 spiceprefix=X Nx=10 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1300 330 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l40 lab=VSS}
T {dummy} 1315 240 0 0 0.2 0.2 {}
