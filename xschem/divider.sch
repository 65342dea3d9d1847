v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=REF}
C {devices/opin.sym} -300 -370 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=VSS}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=TOP}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=71.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=REF}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=TAP}
T {one unit, 1 kohm, so the tap settles inside the 10 ns before firing} 35 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 320 0 0 0 {name=R9 w=0.5e-6 l=654.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=TAP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l4 lab=OUT}
T {nine units in one track, lengthened for the eight contacts it lacks: ratio 0.1000} 355 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=TAP}
C {devices/lab_pin.sym} 640 30 0 0 {name=l6 lab=VSS}
T {route to the comparator} 675 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=R2 w=0.5e-6 l=71.5e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l7 lab=REF}
C {devices/lab_pin.sym} 0 230 0 0 {name=l8 lab=TOP}
C {sg13g2_pr/rsil.sym} 320 200 0 0 {name=R10 w=0.5e-6 l=654.2e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l9 lab=REF}
C {devices/lab_pin.sym} 320 230 0 0 {name=l10 lab=TOP}
T {copies of R1 and R9 in parallel: TOP sees REF through the tap's own source resistance} 355 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 640 170 0 0 {name=l11 lab=TOP}
C {devices/lab_pin.sym} 640 230 0 0 {name=l12 lab=VSS}
T {route to the comparator, as C1} 675 140 0 0 0.2 0.2 {}
