* det_trap: RF trap on a detector anode, outside the drawn pair

.subckt det_trap ANODE VSS
* MIM capacitor and spiral resonate at 61 GHz, so the anode is RF ground with little baseband load.
* The spiral is sized with the 4 pH of det_pair's ANODE_S route (det_core) in series, which
* at d = 28 um had pulled the resonance down to 59.6 GHz.
XCa ANODE TRAP cap_cmim w=8.2u l=8.2u m=1
XLa TRAP VSS VSS inductor2 w=3u s=2u d=26.5u nr_r=1 m=1

* route from the pair's anode to the trap
XCw ANODE VSS cparasitic C=5f
.ends det_trap
