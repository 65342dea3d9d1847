Whole front end in receive operation: echo to BB_OUT, supply power
.include ../spice/fumix.spice
.include models/lo.spice
.include models/antenna.spice
.include models/coupler.spice
.include models/board.spice

* A short LO-on run gives BB's LO-on level. BB is then held there through the operating
* point, which leaves Cext at its settled charge, and through the LO's first 7 ns. The
* echo starts when BB is let go, and the window is one IF period, opened 25 ns later.
*
* The echo starts 55 degrees back in its wave, so that the 20 MHz tone at BB starts
* about 130 degrees into its cycle. A tone started near its peak set off a transient in
* bb_amp that was still 2.6 mV in the window at ff_hot, and at this phase a probe of
* bb_amp alone left under 1.3 mV at the three corners 25 ns after the start.
.param trelease=7n bb_level=0.6 bb_hold=0

* tester: supply, reference, BIAS = 3, the self-test held in reset
Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vhigh high 0 {vdd}
Rbias0 high bias0 1k
Rbias1 high bias1 1k
Rbias2 0 bias2 1k
Rclk 0 clk 50
Rrst 0 rst_n 50
Rstart 0 start 50

Xlo lo 0 lo_source pdbm=3
Xchip lo ant fwd_rf rev_rf fwd_out fwd_ref rev_out rev_ref bb_out bb_ac iref
+ bias0 bias1 bias2 clk rst_n start done pass lo_en vdd 0 fumix
Xcpl ant load fwd_rf rev_rf 0 selftest_coupler
Xant load 0 antenna gamma=0 echo_dbm=-40 echo_on={trelease} echo_phase=-55
Xhold xchip.bb 0 bb_lo_on level={bb_level} hold={bb_hold} trelease={trelease}
Xcext bb_ac 0 cext
Xload bb_out 0 bbout_load
Rdone done 0 1meg
Rpass pass 0 1meg
Rlo_en lo_en 0 1meg

* Trap at 2 ps reads cg_db 0.29 dB lower than at 1.5 ps, which is within 0.01 dB of trap at
* reltol 1e-4 and 0.25 ps (receive and accuracy benches, tt); 1.5 ps ran 26.5 minutes at ss_cold
.options method=trap chgtol=1e-11 klu

.control
set num_threads=1
set window_start = 32n
set window_stop = 82n
save v(vdd) i(Vdd) v(bb_out) v(xchip.bb)

* BB's LO-on level
tran 2p 8n 0 2p
meas tran bb_lo_on avg v(xchip.bb) from=6n to=8n
rusage trantime traniter tranpoints

* The circuit is rebuilt before the receive run. A second analysis of the same circuit set up the
* coupler's mutual inductors again and wrote into freed memory (valgrind, ngspice 45); ngspice crashed
* after the window run in 2 of 27 runs of this deck at tt. The hold is then closed by altering its
* level and its enable resistors in the rebuilt circuit.
reset
alter @v.xhold.vlevel[dc] = bb_lo_on
alter @r.xhold.rhard_en[resistance] = 1m
alter @r.xhold.rsoft_en[resistance] = 1m

* receive operation
tran 2p $window_stop 0 2p
rusage trantime traniter tranpoints

* supply power, the LO's own power excluded
let pdd = -v(vdd)*i(Vdd)
meas tran pdd_avg avg pdd from=2n to=$window_stop
let power_mw = 1e3*pdd_avg

* 20 MHz at BB_OUT over one IF period
let wif = 2*pi*20e6
let outc = v(bb_out)*cos(wif*time)
let outs = v(bb_out)*sin(wif*time)
meas tran outc_int integ outc from=$window_start to=$window_stop
meas tran outs_int integ outs from=$window_start to=$window_stop
meas tran bb_out_mean avg v(bb_out) from=$window_start to=$window_stop
meas tran bb_mean avg v(xchip.bb) from=$window_start to=$window_stop
let period = $window_stop - $window_start
let cosine = 2*outc_int/period
let sine = 2*outs_int/period
let vout = sqrt(cosine^2 + sine^2)
let cg_db = 20*log10(vout/sqrt(2*50*1e-7))

* what is left once the mean and the tone are taken out
let residue = v(bb_out) - bb_out_mean - cosine*cos(wif*time) - sine*sin(wif*time)
meas tran residue_max max residue from=$window_start to=$window_stop
meas tran residue_min min residue from=$window_start to=$window_stop
let bb_out_dc = bb_out_mean
let bb_dc = bb_mean
let bb_out_residue_mv = 1e3*abs(residue_max)
if abs(residue_min) gt abs(residue_max)
  let bb_out_residue_mv = 1e3*abs(residue_min)
end
let bb_out_tone_mv = 1e3*vout
print cg_db bb_out_tone_mv bb_out_dc bb_dc bb_out_residue_mv power_mw

* time of the last analysis, toward the bench's CPU budget
rusage time
.endc
.end
