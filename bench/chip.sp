Whole front end with its sequencer: self-test verdicts for a 20 dB and a 5 dB load
.include ../spice/fumix.spice
.include models/lo.spice
.include models/antenna.spice
.include models/coupler.spice
.include models/board.spice

* Each load runs its own sequence from reset. The LO follows LO_EN, so it runs only
* for the final decision (117 to 132 ns), and the transient steps up to 100 ps while
* the LO is off.
.param gamma=0.1

* tester: supply, reference, BIAS = 3, clock, reset and start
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

Xlo lo lo_en 0 lo_keyed pdbm=3 guard=10n
Xchip lo ant fwd_rf rev_rf fwd_out fwd_ref rev_out rev_ref bb_out bb_ac iref
+ bias0 bias1 bias2 clk rst_n start done pass lo_en vdd 0 fumix
Xcpl ant load fwd_rf rev_rf 0 selftest_coupler
* seven turns (115 ps) keep the line's delay above the 100 ps LO-off steps
Xant load 0 antenna gamma={gamma} echo_dbm=-200 echo_off=0 turns=7
Xcext bb_ac 0 cext
Xload bb_out 0 bbout_load
* a copy of the divider with 10 mV across it, for the ratio that the tap settles to
Vcal cal_ref 0 10m
Xdiv_cal cal_ref cal_tap 0 0 cal_top divider
Rdone done 0 1meg
Rpass pass 0 1meg
Rlo_en lo_en 0 1meg

* Trap on the LO guard's error bound, 100 ps at most. The sequencer's XSPICE devices make
* ngspice lower trtol to 1 unless xtrtol is set; at xtrtol = 2 the detectors read 4.8%
* (forward) and 3.4% (reverse) low against trap at reltol 1e-4 and 0.25 ps (accuracy bench,
* tt, seven-turn line), in 27% fewer points than at 1. Gear at 1 ps read them 17% and 26%
* low. Each sequence stops 1.25 ns after the clock edge that raises DONE (132.05 ns);
* DONE crosses mid-supply 0.37, 0.45 and 0.55 ns after that edge at ff_hot, tt and ss_cold,
* and reaches 90% by 0.92 ns (LO-off runs of the power check).
.options method=trap chgtol=1e-11 klu

.control
set num_threads=1
set xtrtol=2
save v(vdd) v(done) v(pass) v(lo_en) v(fwd_ref) v(fwd_out) v(rev_ref) v(rev_out)
+ v(xchip.tap) v(xchip.top) v(xchip.vth_p) v(xchip.vth_n) v(xchip.xcmp_rl.x) v(xchip.xcmp_rl.y)
+ v(xchip.xcmp_pwr.x) v(xchip.xcmp_pwr.y)
+ v(xchip.trim_rl6) v(xchip.trim_rl5) v(xchip.trim_rl4) v(xchip.trim_rl3) v(xchip.trim_rl2)
+ v(xchip.trim_rl1) v(xchip.trim_rl0) v(xchip.trim_pwr6) v(xchip.trim_pwr5) v(xchip.trim_pwr4)
+ v(xchip.trim_pwr3) v(xchip.trim_pwr2) v(xchip.trim_pwr1) v(xchip.trim_pwr0)
+ v(ant) v(fwd_rf) v(rev_rf) v(cal_ref) v(cal_tap)

* the comparators fire at 127 ns; DONE rises at 132 ns, 13 cycles after START
set fire = 126.9n
set settled = 133.2n

* Margins are means over the last nanosecond before firing, 61 LO periods, because
* the inputs carry a few millivolts of 61 GHz ripple.
set window = 125.9n

* trim search from its first trial (42 ns) to the latch of its last (112 ns), LO off
set search = 42n
set searched = 112n

* residue at the final code, LO still off
set residue = 115.9n
set residue_end = 116.9n

* 20 dB load
tran 100p 133.3n
rusage trantime traniter tranpoints
let half = v(vdd)[0]/2
let fwd = v(fwd_ref) - v(fwd_out)
let thr = v(xchip.vth_p) - v(xchip.vth_n)
let rev = v(rev_ref) - v(rev_out)
let tap = v(xchip.top) - v(xchip.tap)
let pre_rl = v(xchip.xcmp_rl.x) - v(xchip.xcmp_rl.y)
let pre_pwr = v(xchip.xcmp_pwr.x) - v(xchip.xcmp_pwr.y)
let code = 64*v(xchip.trim_rl6) + 32*v(xchip.trim_rl5) + 16*v(xchip.trim_rl4) + 8*v(xchip.trim_rl3)
+ + 4*v(xchip.trim_rl2) + 2*v(xchip.trim_rl1) + v(xchip.trim_rl0)
let code_pwr = 64*v(xchip.trim_pwr6) + 32*v(xchip.trim_pwr5) + 16*v(xchip.trim_pwr4) + 8*v(xchip.trim_pwr3)
+ + 4*v(xchip.trim_pwr2) + 2*v(xchip.trim_pwr1) + v(xchip.trim_pwr0)
meas tran fwd_a find fwd at=$fire
meas tran thr_a find thr at=$fire
meas tran rev_a find rev at=$fire
meas tran tap_a find tap at=$fire
meas tran pre_rl_a find pre_rl at=$fire
meas tran pre_pwr_a find pre_pwr at=$fire
meas tran fwd_mean_a avg fwd from=$window to=$fire
meas tran thr_mean_a avg thr from=$window to=$fire
meas tran rev_mean_a avg rev from=$window to=$fire
meas tran tap_mean_a avg tap from=$window to=$fire
meas tran pre_rl_mean_a avg pre_rl from=$window to=$fire
meas tran pre_pwr_mean_a avg pre_pwr from=$window to=$fire
meas tran residue_a avg pre_rl from=$residue to=$residue_end
meas tran rev_rf_pp_a pp v(rev_rf) from=$search to=$searched
meas tran fwd_rf_pp_a pp v(fwd_rf) from=$search to=$searched
meas tran ant_pp_a pp v(ant) from=$search to=$searched
meas tran code_a find code at=$fire
meas tran code_pwr_a find code_pwr at=$fire
meas tran done_cleared_a find v(done) at=30n
meas tran done_a find v(done) at=$settled
meas tran pass_a find v(pass) at=$settled
let pwr_margin_20db_mv = 1e3*(fwd_mean_a - thr_mean_a)
let rl_margin_20db_mv = 1e3*(tap_mean_a - rev_mean_a)
let preamp_rl_20db_mv = 1e3*pre_rl_mean_a
let preamp_pwr_20db_mv = 1e3*pre_pwr_mean_a
let pwr_margin_20db_at_fire_mv = 1e3*(fwd_a - thr_a)
let rl_margin_20db_at_fire_mv = 1e3*(tap_a - rev_a)
let preamp_rl_20db_at_fire_mv = 1e3*pre_rl_a
let preamp_pwr_20db_at_fire_mv = 1e3*pre_pwr_a
let preamp_rl_lo_off_20db_mv = 1e3*residue_a
let rev_rf_lo_off_pp_mv_20db = 1e3*rev_rf_pp_a
let fwd_rf_lo_off_pp_mv_20db = 1e3*fwd_rf_pp_a
let ant_lo_off_pp_mv_20db = 1e3*ant_pp_a
let trim_code_20db = floor(code_a/v(vdd)[0] + 0.5)
let trim_code_pwr_20db = floor(code_pwr_a/v(vdd)[0] + 0.5)

* B's share of the forward reading at firing, against the divider's settled ratio
let tap_ratio_settled = (v(cal_ref)[0] - v(cal_tap)[0])/v(cal_ref)[0]
let tap_ratio_20db = tap_mean_a/fwd_mean_a
let tap_ratio_error_20db_pct = 100*(tap_ratio_20db/tap_ratio_settled - 1)
let pass_20db = (done_cleared_a lt half) and (done_a gt half) and (pass_a gt half)
print pass_20db rl_margin_20db_mv pwr_margin_20db_mv trim_code_20db trim_code_pwr_20db preamp_rl_20db_mv preamp_pwr_20db_mv
print tap_ratio_settled tap_ratio_20db tap_ratio_error_20db_pct
print rl_margin_20db_at_fire_mv pwr_margin_20db_at_fire_mv preamp_rl_20db_at_fire_mv preamp_pwr_20db_at_fire_mv
print preamp_rl_lo_off_20db_mv rev_rf_lo_off_pp_mv_20db fwd_rf_lo_off_pp_mv_20db ant_lo_off_pp_mv_20db

* 5 dB load
alterparam gamma=0.562
reset
tran 100p 133.3n
rusage trantime traniter tranpoints
let half = v(vdd)[0]/2
let fwd = v(fwd_ref) - v(fwd_out)
let thr = v(xchip.vth_p) - v(xchip.vth_n)
let rev = v(rev_ref) - v(rev_out)
let tap = v(xchip.top) - v(xchip.tap)
let pre_rl = v(xchip.xcmp_rl.x) - v(xchip.xcmp_rl.y)
let pre_pwr = v(xchip.xcmp_pwr.x) - v(xchip.xcmp_pwr.y)
let code = 64*v(xchip.trim_rl6) + 32*v(xchip.trim_rl5) + 16*v(xchip.trim_rl4) + 8*v(xchip.trim_rl3)
+ + 4*v(xchip.trim_rl2) + 2*v(xchip.trim_rl1) + v(xchip.trim_rl0)
let code_pwr = 64*v(xchip.trim_pwr6) + 32*v(xchip.trim_pwr5) + 16*v(xchip.trim_pwr4) + 8*v(xchip.trim_pwr3)
+ + 4*v(xchip.trim_pwr2) + 2*v(xchip.trim_pwr1) + v(xchip.trim_pwr0)
meas tran fwd_b find fwd at=$fire
meas tran thr_b find thr at=$fire
meas tran rev_b find rev at=$fire
meas tran tap_b find tap at=$fire
meas tran pre_rl_b find pre_rl at=$fire
meas tran pre_pwr_b find pre_pwr at=$fire
meas tran fwd_mean_b avg fwd from=$window to=$fire
meas tran thr_mean_b avg thr from=$window to=$fire
meas tran rev_mean_b avg rev from=$window to=$fire
meas tran tap_mean_b avg tap from=$window to=$fire
meas tran pre_rl_mean_b avg pre_rl from=$window to=$fire
meas tran pre_pwr_mean_b avg pre_pwr from=$window to=$fire
meas tran residue_b avg pre_rl from=$residue to=$residue_end
meas tran rev_rf_pp_b pp v(rev_rf) from=$search to=$searched
meas tran fwd_rf_pp_b pp v(fwd_rf) from=$search to=$searched
meas tran ant_pp_b pp v(ant) from=$search to=$searched
meas tran code_b find code at=$fire
meas tran code_pwr_b find code_pwr at=$fire
meas tran done_cleared_b find v(done) at=30n
meas tran done_b find v(done) at=$settled
meas tran pass_b find v(pass) at=$settled
let pwr_margin_5db_mv = 1e3*(fwd_mean_b - thr_mean_b)
let rl_margin_5db_mv = 1e3*(rev_mean_b - tap_mean_b)
let preamp_rl_5db_mv = 1e3*pre_rl_mean_b
let preamp_pwr_5db_mv = 1e3*pre_pwr_mean_b
let pwr_margin_5db_at_fire_mv = 1e3*(fwd_b - thr_b)
let rl_margin_5db_at_fire_mv = 1e3*(rev_b - tap_b)
let preamp_rl_5db_at_fire_mv = 1e3*pre_rl_b
let preamp_pwr_5db_at_fire_mv = 1e3*pre_pwr_b
let preamp_rl_lo_off_5db_mv = 1e3*residue_b
let rev_rf_lo_off_pp_mv_5db = 1e3*rev_rf_pp_b
let fwd_rf_lo_off_pp_mv_5db = 1e3*fwd_rf_pp_b
let ant_lo_off_pp_mv_5db = 1e3*ant_pp_b
let trim_code_5db = floor(code_b/v(vdd)[0] + 0.5)
let trim_code_pwr_5db = floor(code_pwr_b/v(vdd)[0] + 0.5)

* B's share of the forward reading at firing, against the divider's settled ratio
let tap_ratio_settled = (v(cal_ref)[0] - v(cal_tap)[0])/v(cal_ref)[0]
let tap_ratio_5db = tap_mean_b/fwd_mean_b
let tap_ratio_error_5db_pct = 100*(tap_ratio_5db/tap_ratio_settled - 1)
let flag_5db = (done_cleared_b lt half) and (done_b gt half) and (pass_b lt half)
print flag_5db rl_margin_5db_mv pwr_margin_5db_mv trim_code_5db trim_code_pwr_5db preamp_rl_5db_mv preamp_pwr_5db_mv
print tap_ratio_5db tap_ratio_error_5db_pct
print rl_margin_5db_at_fire_mv pwr_margin_5db_at_fire_mv preamp_rl_5db_at_fire_mv preamp_pwr_5db_at_fire_mv
print preamp_rl_lo_off_5db_mv rev_rf_lo_off_pp_mv_5db fwd_rf_lo_off_pp_mv_5db ant_lo_off_pp_mv_5db

* time of the whole run, toward the bench's CPU budget
rusage time
.endc
.end
