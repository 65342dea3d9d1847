* Parts off the chip: Cext at BB_AC and the load at BB_OUT
.subckt cext pad vss
* 10 uF ceramic with its ESR and ESL
Cext pad n1 10u
Resr n1 n2 0.05
Lesl n2 vss 1n
.ends cext

.subckt bbout_load pad vss
Rload pad vss 10k
Cload pad vss 5p
.ends bbout_load

* BB held at its LO-on level through the operating point and the LO's first
* nanoseconds, so that the operating point charges Cext to where a settled Cext sits
* (the amplifier's inverting input, with no current in Rg). Settling on the board
* takes 10 to 100 ms after the LO starts. The level comes from a short LO-on run of
* the same corner and sample.
*
* The hold is 1 uohm until tsoft and then rsoft until trelease. A hard hold also
* shorts the LO ripple on BB, and when it let go, the ripple's build-up moved BB by
* 3 mV for a nanosecond, which the amplifier carried into the window (ff_hot). Through
* rsoft the ripple builds up while BB is still held near its level.
* A bench closes the hold between runs by altering Vlevel and the two enable resistors.
* The enable elements are resistors, not switches: a switch held open through the first
* run and closed by altering its DC control slowed the next run at tt many times over:
* 20 ns of it had not finished after 16 minutes, where 3.4 minutes did after a reset.
.subckt bb_lo_on node vss level=0.6 hold=1 tsoft=3n trelease=7n rsoft=100
Vlevel target vss {level}
Vhard hard vss pwl(0 1 {tsoft} 1 {tsoft + 10p} 0)
Vsoft soft vss pwl(0 1 {trelease} 1 {trelease + 10p} 0)
Shard node hard_on hard vss hold_closed
Rhard_en hard_on target {hold > 0.5 ? 1m : 1e12}
Ssoft node soft_on soft vss hold_closed
Rsoft_en soft_on through {hold > 0.5 ? 1m : 1e12}
Rsoft through target {rsoft}
.model hold_closed sw(vt=0.5 vh=0.1 ron=1u roff=1e12)
.ends bb_lo_on
