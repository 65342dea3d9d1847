Fumix detector bench: reverse detector path, offset, square law and port match
.include ../spice/det_core.spice

* Against trap at reltol 1e-4 with a 0.25 ps maximum step (tt, on 3 ns transients), these settings
* read the -26 dBm output 1.2% high, so offset_pct reads 1.2% low, the -16 dBm output 0.6% low and the
* law 0.15 dB low. The follower gain agrees within 0.0001. With chgtol at its default of 1e-14 the
* run took 60% longer and read the -26 dBm output 2.3% high.
.options method=trap reltol=1e-4 chgtol=1e-11
* source EMF amplitudes for -26 and -16 dBm available from 50 ohm
.param vrev={sqrt(8*50*1e-3*pwr(10, -2.6))}

* supply and bias stand-ins: each current is sourced into the cell's NMOS diode
vdd vdd 0 {vdd}
ipair vdd ibias_pair 16u
iref vdd ibias_ref 10u

* 50 ohm source into the reverse detector
vrf src 0 dc 0 ac 0 sin(0 {vrev} 61g 0 0 0)
rsrc src rfin 50

xdet rfin rf vret 0 detector
xcore rf dref vret ibias_pair rev_out rev_ref vdd 0 det_core
xref dref dref_s vret vret_s ibias_ref vdd 0 det_ref

* loop probes of det_ref, zero outside the ac runs
vloopd dref_s dref dc 0 ac 0
vloopr vret_s vret dc 0 ac 0
iout 0 dref dc 0 ac 0

* dummy divider, comparator inputs and pads
xdiv rev_ref tap_dummy rev_out 0 top_dummy divider
xcmp1 rev_out 0 cparasitic c=50f
xcmp2 rev_ref 0 cparasitic c=50f
xpad1 rev_out 0 cparasitic c=100f
xpad2 rev_ref 0 cparasitic c=100f

.control
save v(rev_out) v(rev_ref) v(xcore.anode_s) v(xcore.anode_r) v(dref) v(vret) v(rfin) v(dref_s) v(vret_s)

* zero input
op
let offset = v(rev_out) - v(rev_ref)
let swing = v(xcore.anode_r) - v(xcore.anode_s)
set offset = "$&offset"
set swing0 = "$&swing"
let offset_mv = 1000*offset
let vout_rest = v(rev_out)
print vout_rest offset_mv

* port match at 61 GHz
alter @vrf[acmag] = 1
ac lin 1 61g 61g
let rl_port_db = -db(2*v(rfin) - 1)
print rl_port_db

* det_ref loops, each broken at its sense input
alter @vrf[acmag] = 0
alter @vloopd[acmag] = 1
ac dec 20 1k 10g
let gain = db(-v(dref)/v(dref_s))
let phase = 180*cph(-v(dref)/v(dref_s))/pi
meas ac dref_loop_db find gain at=1k
meas ac dref_phase find phase when gain=0
let det_ref_pm_deg = 180 + dref_phase
print det_ref_pm_deg

alter @vloopd[acmag] = 0
alter @vloopr[acmag] = 1
ac dec 20 1k 10g
let gain = db(-v(vret)/v(vret_s))
let phase = 180*cph(-v(vret)/v(vret_s))/pi
meas ac vret_loop_db find gain at=1k
meas ac vret_phase find phase when gain=0
let vret_pm_deg = 180 + vret_phase
print vret_pm_deg

* det_ref source resistance at 1 kHz
alter @vloopr[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 1k 1k
let dref_rout_ohm = mag(v(dref))
print dref_rout_ohm

* -26 dBm, averaged over 30 whole periods from 4 ns. The output settles with a time constant of
* about 0.5 ns at the locked corners but about 1.3 ns at ss, 125 C and 1.08 V, where a window
* from 2.5 ns read the follower gain 0.835 against 0.897 from 5.5 ns (make crossings and hand runs)
tran 1p 4.5n
let reading = v(rev_ref) - v(rev_out)
meas tran r26 avg reading from=4n to=4.49180n
set r26 = "$&r26"

* -16 dBm
let vfwd = sqrt(8*50*1e-3*10^(-1.6))
alter @vrf[sin] = [ 0 $&vfwd 61e9 0 0 0 ]
tran 1p 4.5n
let reading = v(rev_ref) - v(rev_out)
let swing = v(xcore.anode_r) - v(xcore.anode_s)
meas tran r16 avg reading from=4n to=4.49180n
meas tran a16 avg swing from=4n to=4.49180n

* the square law and the follower gain are taken net of the zero-input offset, so a mismatch sample cannot flip their sign
let read_26dbm_mv = 1000*$r26
let read_16dbm_mv = 1000*r16
let law_error_db = db((r16 + $offset)/($r26 + $offset)) - 20
let follower_gain = (r16 + $offset)/(a16 - $swing0)
let offset_pct = 100*$offset/(-$r26)

* the same offset against the sample's own -26 dBm signal net of the offset, same sign as offset_pct
let offset_nominal_pct = 100*$offset/(-$r26 - $offset)
print read_26dbm_mv read_16dbm_mv law_error_db follower_gain offset_pct offset_nominal_pct
rusage

* time of the last analysis, toward the bench's CPU budget
rusage time
.endc
.end
