v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -370 0 0 {name=p1 lab=RFIN}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=RF}
C {devices/iopin.sym} -400 -310 0 0 {name=p3 lab=VRET}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=7.2u l=7.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=RFIN}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=RF}
T {series arm of the L-match, also the DC block} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/inductor.sym} 200 0 0 0 {name=L1 w=3u s=2u d=32u nr_r=1 m=1 device=inductor2 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=RF}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=LB}
C {devices/lab_pin.sym} 230 30 0 0 {name=l5 lab=VSS}
T {shunt arm, also tunes out the diode junction} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l6 lab=LB}
C {devices/lab_pin.sym} 400 30 0 0 {name=l7 lab=VSS}
T {keeps the inductor out of the diode DC return} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=4u l=3.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l8 lab=RF}
C {devices/lab_pin.sym} 600 30 0 0 {name=l9 lab=VRET}
T {termination, 150 ohm together with the inductor loss} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l10 lab=VRET}
C {devices/lab_pin.sym} 800 30 0 0 {name=l11 lab=VSS}
T {local RF ground of the return} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l12 lab=RFIN}
C {devices/lab_pin.sym} 0 230 0 0 {name=l13 lab=VSS}
T {feed line} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 0 {name=l14 lab=RF}
C {devices/lab_pin.sym} 200 230 0 0 {name=l15 lab=VSS}
T {tap to the diode array} 240 150 0 0 0.2 0.2 {}
