v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 -300 0 0 {name=p1 lab=VTH_P}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=VTH_N}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=IBIAS}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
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
C {devices/lab_pin.sym} 420 -270 0 0 {name=l6 lab=VTH_P}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l8 lab=VDD}
T {1:1 copy, long for output resistance} 440 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -50 0 0 {name=R1
w=2e-6
l=3.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l9 lab=VTH_P}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l10 lab=VTH_N}
T {rppd, about 500 ohm: 5 mV at 10 uA, nearly flat in temperature} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=R2
w=0.5e-6
l=38e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 120 0 0 {name=l11 lab=VTH_N}
C {devices/lab_pin.sym} 400 180 0 0 {name=l12 lab=VSS}
T {20 kohm, common mode near 0.2 V} 420 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 -50 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l13 lab=VTH_P}
C {devices/lab_pin.sym} 800 -20 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -50 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l15 lab=VTH_N}
C {devices/lab_pin.sym} 1000 -20 0 0 {name=l16 lab=VSS}
