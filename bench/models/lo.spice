* LO source: 61 GHz, available power pdbm from 50 ohm, no reactance (Q = 0)
* Cguard sits across the ideal EMF and so changes nothing in the circuit. At 10 nF its
* charge gives the integrator's error bound a 61 GHz waveform to follow, so that benches
* with a loose charge tolerance still resolve the LO while it runs and take long steps
* while it is off. The default of 1 fF leaves the step to the bench.
* The LO runs from ton to toff, and again from ton2 to toff2. Each stop is a source
* in antiphase that starts on a whole period after the start, so the two cancel.
.subckt lo_source out vss pdbm=3 freq=61e9 ton=0 toff=1 ton2=1 toff2=1 guard=1f
.param vpeak = {sqrt(8*50*1e-3*pow(10, pdbm/10))}
.param tstop = {ton + max(ceil((toff - ton)*freq), 0)/freq}
.param tstop2 = {ton2 + max(ceil((toff2 - ton2)*freq), 0)/freq}
Von emf n1 dc 0 sin(0 {vpeak} {freq} {ton})
Voff n1 n2 dc 0 sin(0 {-vpeak} {freq} {tstop})
Von2 n2 n3 dc 0 sin(0 {vpeak} {freq} {ton2})
Voff2 n3 vss dc 0 sin(0 {-vpeak} {freq} {tstop2})
Rsrc emf out 50
Cguard emf vss {guard}
.ends lo_source

* LO chain keyed by the chip's LO_EN: the available power follows the request, with
* the edges of the pin's own buffer
.subckt lo_keyed out en vss pdbm=3 freq=61e9 guard=1f
.param vpeak = {sqrt(8*50*1e-3*pow(10, pdbm/10))}
Bemf emf vss v = {vpeak}*sin(6.283185307*{freq}*time)*min(max((v(en, vss) - {0.25*vdd})/{0.5*vdd}, 0), 1)
Rsrc emf out 50
Cguard emf vss {guard}
.ends lo_keyed
