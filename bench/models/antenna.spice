* Antenna load with its echo
* The reflection is a resistor, so its Q is 0. An ideal 50 ohm line turns the
* reflection seen at the port by twice its length. It is turns wavelengths longer than
* phase (degrees at f0, one way). With rel and abs set as below, ngspice no longer keeps
* the step under the line's delay, and a longer step extrapolates the delayed wave from
* the last three points, so the line rings point to point. A bench whose steps grow past
* one period of f0 sets turns so that the delay is longer than its largest step.
* The echo EMF is scaled so that the wave incident on the port is echo_dbm from 50 ohm.
* Like the LO, the echo runs from echo_on to echo_off, stopped on a whole period.
* echo_phase is the phase of its wave at echo_on, taken as a delay of under one period,
* because SIN's own phase sets a level before its delay that the operating point misses.
.subckt antenna port vss gamma=0 phase=0 f0=61e9 echo_dbm=-40 echo_freq=61.02e9 echo_on=0 echo_off=1
+ echo_phase=0 turns=1
.param rload = {50*(1 + gamma)/(1 - gamma)}
.param vecho = {sqrt(2*50*1e-3*pow(10, echo_dbm/10))}
.param emf = {vecho*(rload + 50)/50}
.param tline = {(phase + 360*turns)/(360*f0)}
.param echo_lag = {(-echo_phase/360 - floor(-echo_phase/360))/echo_freq}
.param echo_start = {echo_on + echo_lag}
.param echo_stop = {echo_start + max(ceil((echo_off - echo_start)*echo_freq), 0)/echo_freq}

* rel and abs keep the line from setting a breakpoint at every turn of its wave,
* which restarted the integrator and made 39% of the chip's LO-on points
Tline port vss far vss z0=50 td={tline} rel=1 abs=1e30
Rload far inner {rload}
Vecho inner mid dc 0 sin(0 {emf} {echo_freq} {echo_start})
Vstop mid vss dc 0 sin(0 {-emf} {echo_freq} {echo_stop})
.ends antenna
