* mixer: series diode between LO and antenna, with its chokes, DC blocks and BB filter

.subckt mixer LO ANT BB VCM VSS
* Q3 (A to B) and its replica Q4 (VCM), drawn together for matching
Xdiodes diode_a diode_b VCM VSS mixer_diodes

* Drawn A and B buses from the ports at the row's centre to the Q3 taps. The extraction
* carries their capacitance only, so resistance and inductance are estimates from the
* drawn geometry (design notes, Drawn core).
Rroute_a A route_a 1.64
Lroute_a route_a diode_a 17p
Rroute_b B route_b 1.29
Lroute_b route_b diode_b 17p

* DC blocks, 9 ohm at 61 GHz
XCdc1 LO A cap_cmim w=14e-6 l=14e-6 m=1
XCdc2 B ANT cap_cmim w=14e-6 l=14e-6 m=1

* chokes: La (about 220 pH) tunes node A and feeds BB, Lb returns B to ground
XLa A BB VSS inductor2 w=4e-6 s=2e-6 d=90e-6 nr_r=1 m=1
XLb B VSS VSS inductor2 w=4e-6 s=2e-6 d=90e-6 nr_r=1 m=1

* BB filter, 2 pF: LO short, pole far above 20 MHz
XCbb BB VSS cap_cmim w=36e-6 l=36e-6 m=1

* route from BB to the amplifier
XCwbb BB VSS cparasitic C=10f
.ends mixer
