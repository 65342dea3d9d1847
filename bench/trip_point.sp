Whole self-test at the return loss where it trips: loads either side of 10 dB at two phases
.include ../spice/fumix.spice
.include models/lo.spice
.include models/antenna.spice
.include models/coupler.spice
.include models/board.spice

* The phases are the reading bench's, which put the coupler's directivity in line with
* the reflected wave and against it. Each load runs its own sequence from reset, as in the
* chip bench, and the trip point is found where the return-loss preamplifier's output at
* firing crosses zero, linear in |gamma|^2 between the two loads.
.param gamma=0.35481 phase=67.5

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
Xant load 0 antenna gamma={gamma} phase={phase} echo_dbm=-200 echo_off=0 turns=7
Xcext bb_ac 0 cext
Xload bb_out 0 bbout_load
Rdone done 0 1meg
Rpass pass 0 1meg
Rlo_en lo_en 0 1meg

* the chip bench's settings and their stated error
.options method=trap chgtol=1e-11 klu

.control
set num_threads=1
set xtrtol=2
save v(vdd) v(done) v(pass) v(xchip.xcmp_rl.x) v(xchip.xcmp_rl.y) v(fwd_ref) v(fwd_out)
+ v(rev_ref) v(rev_out) v(xchip.top) v(xchip.tap)
set fire = 126.9n
set window = 125.9n
set settled = 133.2n

* 9 and 11 dB at each phase
set phases = ( 67.5 157.5 )
set gammas = ( 0.35481 0.28184 )
set tags = ( 9db 11db )
foreach phase $phases
  set k = 1
  foreach gamma $gammas
    alterparam gamma=$gamma
    alterparam phase=$phase
    reset
    tran 100p 133.3n
    let pre_rl = v(xchip.xcmp_rl.x) - v(xchip.xcmp_rl.y)
    let pins = (v(xchip.top) - v(xchip.tap)) - (v(rev_ref) - v(rev_out))
    let fwd = v(fwd_ref) - v(fwd_out)
    let rev = v(rev_ref) - v(rev_out)
    meas tran pre_mean avg pre_rl from=$window to=$fire
    meas tran pins_mean avg pins from=$window to=$fire
    meas tran fwd_mean avg fwd from=$window to=$fire
    meas tran rev_mean avg rev from=$window to=$fire
    meas tran done_v find v(done) at=$settled
    meas tran pass_v find v(pass) at=$settled
    let verdict = (done_v gt v(vdd)[0]/2) and (pass_v gt v(vdd)[0]/2)
    set pre_$k = "$&pre_mean"
    set pins_$k = "$&pins_mean"
    set verdict_$k = "$&verdict"
    set read_$k = "$&fwd_mean"
    set rev_$k = "$&rev_mean"
    let next = $k + 1
    set k = "$&next"
    destroy all
  end

  * zero crossing of the preamplifier's output, linear in |gamma|^2
  set side = against
  if $phase eq 67.5
    set side = in_line
  end
  let g1 = 0.35481^2
  let g2 = 0.28184^2
  let m1 = $pre_1
  let m2 = $pre_2
  let p1 = $pins_1
  let p2 = $pins_2
  let trip_db_$side = -10*log10(g1 + (g2 - g1)*m1/(m1 - m2))
  let pins_trip_db_$side = -10*log10(g1 + (g2 - g1)*p1/(p1 - p2))
  let preamp_9db_mv_$side = 1e3*m1
  let preamp_11db_mv_$side = 1e3*m2
  let passes_9db_$side = $verdict_1
  let passes_11db_$side = $verdict_2
  let read_9db_db_$side = 10*log10($read_1/$rev_1)
  let read_11db_db_$side = 10*log10($read_2/$rev_2)
  print trip_db_$side pins_trip_db_$side preamp_9db_mv_$side preamp_11db_mv_$side
  print passes_9db_$side passes_11db_$side read_9db_db_$side read_11db_db_$side
  destroy all
end

rusage time
.endc
.end
