Power check: the self-test with the LO absent, 10 dB low, 3 dB low, and left on through the trim
.include ../spice/fumix.spice
.include models/lo.spice
.include models/antenna.spice
.include models/coupler.spice
.include models/board.spice

* The LO chain runs while LO_EN or the radar controller asks for it. Each case runs its
* own sequence from reset. Into a matched antenna it must end with PASS low with no LO and
* with one 10 dB low through the final decision at 127 ns, and with the controller's LO
* left on through the power check at 37 ns (33 to 39 ns: a detector reading settles within
* about 1% in 2.5 ns, detector bench), which ends the sequence at 42 ns. An LO 3 dB low
* with the 20 dB load must pass.
.param lo_dbm=-200 ctrl_on=1 ctrl_off=1 gamma=0

Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vhigh high 0 {vdd}
Rbias0 high bias0 1k
Rbias1 high bias1 1k
Rbias2 0 bias2 1k
Vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rrst rst_src rst_n 50
Vstart start_src 0 pwl(0 0 1.5n 0 1.6n {vdd} 21.5n {vdd} 21.6n 0)
Rstart start_src start 50

* LO request: the chip's LO_EN or the controller's
Vctrl ctrl 0 pwl(0 0 {ctrl_on} 0 {ctrl_on + 100p} {vdd} {ctrl_off} {vdd} {ctrl_off + 100p} 0)
Brequest request 0 v = max(v(lo_en), v(ctrl))
Xlo lo request 0 lo_keyed pdbm={lo_dbm} guard=10n

Xchip lo ant fwd_rf rev_rf fwd_out fwd_ref rev_out rev_ref bb_out bb_ac iref
+ bias0 bias1 bias2 clk rst_n start done pass lo_en vdd 0 fumix
Xcpl ant load fwd_rf rev_rf 0 selftest_coupler
* seven turns (115 ps) keep the line's delay above the 100 ps LO-off steps
Xant load 0 antenna gamma={gamma} echo_dbm=-200 echo_off=0 turns=7
Xcext bb_ac 0 cext
Xload bb_out 0 bbout_load
Rdone done 0 1meg
Rpass pass 0 1meg
Rlo_en lo_en 0 1meg

* Trap on the LO guard's error bound, 100 ps at most. The sequencer's XSPICE devices make
* ngspice lower trtol to 1 unless xtrtol is set; at xtrtol = 2 the detectors read 4.8%
* (forward) and 3.4% (reverse) low against trap at reltol 1e-4 and 0.25 ps (accuracy bench,
* tt, seven-turn line), in 27% fewer points than at 1. Gear at 1 ps read them 17% and 26%
* low. Each sequence stops 1.25 ns after the clock edge that raises DONE (132.05 ns, and 42.05 ns
* in the third case); DONE crosses mid-supply 0.37, 0.45 and 0.55 ns after that edge at
* ff_hot, tt and ss_cold, and reaches 90% by 0.92 ns (LO-off runs of this bench).
.options method=trap chgtol=1e-11 klu

.control
set num_threads=1
set xtrtol=2
save v(vdd) v(done) v(pass) v(fwd_ref) v(fwd_out) v(xchip.vth_p) v(xchip.vth_n) v(xchip.pwr_ok)
+ v(xchip.xcmp_pwr.x) v(xchip.xcmp_pwr.y) v(xchip.xcmp_rl.x) v(xchip.xcmp_rl.y) v(ant) v(fwd_rf) v(rev_rf)
+ v(rev_ref) v(rev_out) v(xchip.top) v(xchip.tap)
set fire = 126.9n
set settled = 133.2n

* Margins are means over the last nanosecond before firing, 61 LO periods, because
* the forward reading carries 61 GHz ripple.
set window = 125.9n

* LO-off stretch: the trim search, and in the third case the time before the controller's LO
set search = 42n
set searched = 112n

* no LO
tran 100p 133.3n
rusage trantime traniter tranpoints
let half = v(vdd)[0]/2
let fwd = v(fwd_ref) - v(fwd_out)
let thr = v(xchip.vth_p) - v(xchip.vth_n)
let pre = v(xchip.xcmp_pwr.x) - v(xchip.xcmp_pwr.y)
meas tran fwd_none find fwd at=$fire
meas tran thr_none find thr at=$fire
meas tran pre_none find pre at=$fire
meas tran fwd_mean_none avg fwd from=$window to=$fire
meas tran thr_mean_none avg thr from=$window to=$fire
meas tran pre_mean_none avg pre from=$window to=$fire
meas tran rev_rf_pp_none pp v(rev_rf) from=$search to=$searched
meas tran fwd_rf_pp_none pp v(fwd_rf) from=$search to=$searched
meas tran ant_pp_none pp v(ant) from=$search to=$searched
meas tran done_none find v(done) at=$settled
meas tran pass_none find v(pass) at=$settled
let no_lo_margin_mv = 1e3*(thr_mean_none - fwd_mean_none)
let no_lo_margin_at_fire_mv = 1e3*(thr_none - fwd_none)
let preamp_no_lo_mv = 1e3*pre_mean_none
let preamp_no_lo_at_fire_mv = 1e3*pre_none
let rev_rf_lo_off_pp_mv_no_lo = 1e3*rev_rf_pp_none
let fwd_rf_lo_off_pp_mv_no_lo = 1e3*fwd_rf_pp_none
let ant_lo_off_pp_mv_no_lo = 1e3*ant_pp_none
let rejects_no_lo = (done_none gt half) and (pass_none lt half)
print rejects_no_lo no_lo_margin_mv preamp_no_lo_mv no_lo_margin_at_fire_mv preamp_no_lo_at_fire_mv
print rev_rf_lo_off_pp_mv_no_lo fwd_rf_lo_off_pp_mv_no_lo ant_lo_off_pp_mv_no_lo

* LO 10 dB low
alterparam lo_dbm=-7
reset
tran 100p 133.3n
rusage trantime traniter tranpoints
let half = v(vdd)[0]/2
let fwd = v(fwd_ref) - v(fwd_out)
let thr = v(xchip.vth_p) - v(xchip.vth_n)
let pre = v(xchip.xcmp_pwr.x) - v(xchip.xcmp_pwr.y)
meas tran fwd_low find fwd at=$fire
meas tran thr_low find thr at=$fire
meas tran pre_low find pre at=$fire
meas tran fwd_mean_low avg fwd from=$window to=$fire
meas tran thr_mean_low avg thr from=$window to=$fire
meas tran pre_mean_low avg pre from=$window to=$fire
meas tran rev_rf_pp_low pp v(rev_rf) from=$search to=$searched
meas tran fwd_rf_pp_low pp v(fwd_rf) from=$search to=$searched
meas tran ant_pp_low pp v(ant) from=$search to=$searched
meas tran done_low find v(done) at=$settled
meas tran pass_low find v(pass) at=$settled
let low_lo_read_mv = 1e3*fwd_mean_low
let low_lo_threshold_mv = 1e3*thr_mean_low
let low_lo_margin_mv = 1e3*(thr_mean_low - fwd_mean_low)
let low_lo_margin_at_fire_mv = 1e3*(thr_low - fwd_low)
let preamp_low_lo_mv = 1e3*pre_mean_low
let preamp_low_lo_at_fire_mv = 1e3*pre_low
let rev_rf_lo_off_pp_mv_low_lo = 1e3*rev_rf_pp_low
let fwd_rf_lo_off_pp_mv_low_lo = 1e3*fwd_rf_pp_low
let ant_lo_off_pp_mv_low_lo = 1e3*ant_pp_low
let rejects_low_lo = (done_low gt half) and (pass_low lt half)
print rejects_low_lo low_lo_read_mv low_lo_threshold_mv low_lo_margin_mv preamp_low_lo_mv low_lo_margin_at_fire_mv preamp_low_lo_at_fire_mv
print rev_rf_lo_off_pp_mv_low_lo fwd_rf_lo_off_pp_mv_low_lo ant_lo_off_pp_mv_low_lo

* LO 3 dB low, 20 dB load
alterparam lo_dbm=0
alterparam gamma=0.1
reset
tran 100p 133.3n
rusage trantime traniter tranpoints
let half = v(vdd)[0]/2
let fwd = v(fwd_ref) - v(fwd_out)
let thr = v(xchip.vth_p) - v(xchip.vth_n)
let pre = v(xchip.xcmp_pwr.x) - v(xchip.xcmp_pwr.y)
let pre_rl = v(xchip.xcmp_rl.x) - v(xchip.xcmp_rl.y)
let rl = (v(xchip.top) - v(xchip.tap)) - (v(rev_ref) - v(rev_out))
meas tran fwd_weak find fwd at=$fire
meas tran pre_weak find pre at=$fire
meas tran fwd_mean_weak avg fwd from=$window to=$fire
meas tran thr_mean_weak avg thr from=$window to=$fire
meas tran pre_mean_weak avg pre from=$window to=$fire
meas tran pre_rl_mean_weak avg pre_rl from=$window to=$fire
meas tran rl_mean_weak avg rl from=$window to=$fire
meas tran done_weak find v(done) at=$settled
meas tran pass_weak find v(pass) at=$settled
let weak_lo_read_mv = 1e3*fwd_mean_weak
let weak_lo_margin_mv = 1e3*(fwd_mean_weak - thr_mean_weak)
let preamp_weak_lo_mv = 1e3*pre_mean_weak
let preamp_weak_lo_at_fire_mv = 1e3*pre_weak
let rl_margin_weak_lo_mv = 1e3*rl_mean_weak
let preamp_rl_weak_lo_mv = 1e3*pre_rl_mean_weak
let passes_weak_lo = (done_weak gt half) and (pass_weak gt half)
print passes_weak_lo weak_lo_read_mv weak_lo_margin_mv preamp_weak_lo_mv preamp_weak_lo_at_fire_mv
print rl_margin_weak_lo_mv preamp_rl_weak_lo_mv

* LO left on by the controller through the power check
alterparam lo_dbm=3
alterparam gamma=0
alterparam ctrl_on=33n
alterparam ctrl_off=39n
reset
tran 100p 43.3n
rusage trantime traniter tranpoints
let half = v(vdd)[0]/2
let fwd = v(fwd_ref) - v(fwd_out)
let thr = v(xchip.vth_p) - v(xchip.vth_n)
let pre = v(xchip.xcmp_pwr.x) - v(xchip.xcmp_pwr.y)
meas tran fwd_on find fwd at=36.9n
meas tran thr_on find thr at=36.9n
meas tran pre_on find pre at=36.9n
meas tran fwd_mean_on avg fwd from=35.9n to=36.9n
meas tran thr_mean_on avg thr from=35.9n to=36.9n
meas tran pre_mean_on avg pre from=35.9n to=36.9n
meas tran rev_rf_pp_on pp v(rev_rf) from=12n to=32n
meas tran fwd_rf_pp_on pp v(fwd_rf) from=12n to=32n
meas tran ant_pp_on pp v(ant) from=12n to=32n
meas tran done_on find v(done) at=43.2n
meas tran pass_on find v(pass) at=43.2n
let lo_on_margin_mv = 1e3*(fwd_mean_on - thr_mean_on)
let lo_on_margin_at_fire_mv = 1e3*(fwd_on - thr_on)
let preamp_lo_on_mv = 1e3*pre_mean_on
let preamp_lo_on_at_fire_mv = 1e3*pre_on
let rev_rf_lo_off_pp_mv_lo_in_trim = 1e3*rev_rf_pp_on
let fwd_rf_lo_off_pp_mv_lo_in_trim = 1e3*fwd_rf_pp_on
let ant_lo_off_pp_mv_lo_in_trim = 1e3*ant_pp_on
let rejects_lo_in_trim = (done_on gt half) and (pass_on lt half)
print rejects_lo_in_trim lo_on_margin_mv preamp_lo_on_mv lo_on_margin_at_fire_mv preamp_lo_on_at_fire_mv
print rev_rf_lo_off_pp_mv_lo_in_trim fwd_rf_lo_off_pp_mv_lo_in_trim ant_lo_off_pp_mv_lo_in_trim

* time of the whole run, toward the bench's CPU budget
rusage time
.endc
.end
