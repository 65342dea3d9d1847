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
* the same corner and sample. The hold is 1 uohm and lets go at trelease.
.subckt bb_lo_on node vss level=0.6 hold=1 trelease=4n
Vlevel target vss {level}
Vhold gate vss pwl(0 {hold} {trelease} {hold} {trelease + 10p} 0)
Shold node target gate vss hold_closed
.model hold_closed sw(vt=0.5 vh=0.1 ron=1u roff=1e12)
.ends bb_lo_on
