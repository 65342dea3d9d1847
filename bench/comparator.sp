* comparator bench: preamplifier settling, decisions, clear, trim steps and the power threshold

* detector common mode and the forward tenth
.param cm=0.2 fwd=1.9m

* supplies
vrl vdd_rl 0 {vdd}
vpw vdd_pw 0 {vdd}
vlogic vdd_logic 0 {vdd}

* bias currents, sunk from each cell as the bias mirror will
ibrl ibias_rl 0 10u
ibref ibias_ref 0 10u
ibpw ibias_pw 0 10u

* clock through kit buffers: one firing at 4 ns, then eight from 45 ns, none in the clear cycle
vclk1 clk_a 0 pulse(0 {vdd} 3.95n 100p 100p 4.9n 10n 1)
vclk2 clk_src clk_a pulse(0 {vdd} 44.95n 100p 100p 4.9n 10n 8)
xbuf_rl clk_rl clk_src vdd_logic 0 sg13g2_buf_1
xbuf_pw clk_pw clk_src vdd_logic 0 sg13g2_buf_1

* clear for the first 3 ns and for the whole cycle from 120 ns
vclr clr_src 0 pwl(0 {vdd} 2.95n {vdd} 3.05n 0 119.95n 0 120.05n {vdd} 129.95n {vdd} 130.05n 0)
xbuf_clr clr clr_src vdd_logic 0 sg13g2_buf_1

* trim code, mid-scale unless a sweep sets it
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* return-loss comparator. A sits at the forward tenth behind the detector's 20 kohm and 130 fF;
* B is driven stiff, so that A - B = v(vab) + v(vstep) exactly
vrev_ref rev_ref_s 0 {cm}
vrev_out rev_out_s 0 {cm-fwd}
rrev_ref rev_ref_s rev_ref 20k
rrev_out rev_out_s rev_out 20k
crev_ref rev_ref 0 130f
crev_out rev_out 0 130f
vfwd_ref fwd_ref 0 {cm}
vtap tap_b 0 {cm-fwd}
vab tap_a tap_b 0
* steps of A - B: -1 to +1 mV at 20 ns, then +-1 mV on each system clock edge from 50 ns
vstep tap tap_a pwl(0 0 19.95n 0 20.05n 2m 49.95n 2m 50.05n 0 59.95n 0 60.05n 2m 69.95n 2m 70.05n 0
+ 79.95n 0 80.05n 2m 89.95n 2m 90.05n 0 99.95n 0 100.05n 2m 109.95n 2m 110.05n 0)
xrl rev_ref rev_out fwd_ref tap clk_rl clr trim4 trim3 trim2 trim1 trim0 rl_ok ibias_rl vdd_rl 0 comparator
xload_rl rl_ok_buf rl_ok vdd_logic 0 sg13g2_buf_1

* power comparator, trim strapped to mid-scale, forward reading v(vpfwd)
xref vth_p vth_n ibias_ref vdd_pw 0 pwr_ref
vpfwd_ref pfwd_ref_s 0 {cm}
vpfwd pfwd_ref_s pfwd_out_s 3m
rpfwd_ref pfwd_ref_s pfwd_ref 20k
rpfwd_out pfwd_out_s pfwd_out 20k
cpfwd_ref pfwd_ref 0 130f
cpfwd_out pfwd_out 0 130f
xpw vth_p vth_n pfwd_ref pfwd_out clk_pw clr vdd_pw 0 0 0 0 pwr_ok ibias_pw vdd_pw 0 comparator
xload_pw pwr_ok_buf pwr_ok vdd_logic 0 sg13g2_buf_1

* steps of at most 0.5 ns, 0.2 ns in the short runs. Against a run at tt with steps of at most 10 ps,
* trip_mv and pwr_trip_mv took the same bisection steps (so moved by less than their 0.023 mV
* resolution) and tau_ns moved by 0.007 ns
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(rl_ok) v(pwr_ok) v(xrl.x) v(xrl.y) v(xpw.x) v(xpw.y) v(rev_out) v(rev_out_s) v(vdd_rl) v(vth_p) v(vth_n)
+ i(vrl)

* first transient: one decision, the settling step, alternating inputs and the clear
alter vab dc = -1m
tran 0.5n 135n
let half = v(vdd_rl)[0] / 2
set half = "$&half"
let xy = (v(xrl.x) - v(xrl.y)) * 1000

* time constant: 63% of the way from the value before the step to the settled value
meas tran xy_before find xy at=19.9n
meas tran xy_after find xy at=39.9n
let xy_63 = xy_before + 0.632 * (xy_after - xy_before)
meas tran t_63 when xy=xy_63 cross=1 td=20n
let tau_ns = (t_63 - 20n) * 1e9
let pre_gain = (xy_before - xy_after) / 2

* eight alternating decisions, each read 4.5 ns after its firing
let alternating_errors = 0
let k = 0
repeat 8
  let t_read = 49.5n + k * 10n
  let out_v = -1
  meas tran out_v find v(rl_ok) at=$&t_read
  let want_pass = (k % 2) eq 1
  let got_pass = out_v gt half
  if (want_pass ne got_pass) or (out_v lt -0.5)
    let alternating_errors = alternating_errors + 1
  end
  let k = k + 1
end

* kickback onto the A input behind the detector's impedance
let kick = abs(v(rev_out) - v(rev_out_s)) * 1000
meas tran kick_mv max kick from=44n to=120n

* the clear: OUT was a pass before it, with no firing since
let out_pre_clear = -1
let out_cleared = -1
meas tran out_pre_clear find v(rl_ok) at=119.5n
meas tran out_cleared find v(rl_ok) at=134n
let cleared_fails = (out_cleared lt half) and (out_cleared gt -0.5) and (out_pre_clear gt half)

* the power threshold at rest
let threshold = (v(vth_p) - v(vth_n)) * 1000
meas tran vth_mv find threshold at=30n

* supply current over eight whole cycles of firing, the 10 uA bias included
meas tran idd_avg avg i(vrl) from=45n to=125n
let idd_ua = -idd_avg * 1e6
print tau_ns pre_gain alternating_errors kick_mv cleared_fails vth_mv idd_ua
destroy all

* trim steps: where X - Y crosses zero with CLK low, at five codes. The latch's own offset is
* common to every code, so it drops out of the steps.
set codes = ( 0 8 16 24 31 )
foreach code $codes
  let c = $code
  alter vt4 dc = (floor(c / 16) % 2) * $half * 2
  alter vt3 dc = (floor(c / 8) % 2) * $half * 2
  alter vt2 dc = (floor(c / 4) % 2) * $half * 2
  alter vt1 dc = (floor(c / 2) % 2) * $half * 2
  alter vt0 dc = (c % 2) * $half * 2
  dc vab -7m 7m 0.5m
  let xy = v(xrl.x) - v(xrl.y)
  let trip_dc = 99
  meas dc trip_dc when xy=0
  let trip_dc = trip_dc * 1000
  set trip_code_$code = "$&trip_dc"
  destroy all
end
alter vt4 dc = $half * 2
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0

* the power instance likewise, as a start for its search
dc vpfwd 0 10m 0.5m
let xy = v(xpw.x) - v(xpw.y)
let pwr_dc = 99
meas dc pwr_dc when xy=0
set pwr_dc = "$&pwr_dc"
destroy all

* decision trip points by bisection within 1.5 mV of the zero crossings: each run clears,
* fires once at 4 ns and is read at 10 ns
let lo = $trip_code_16 / 1000 - 1.5m
let hi = $trip_code_16 / 1000 + 1.5m
let plo = $pwr_dc - 1.5m
let phi = $pwr_dc + 1.5m
set lo = "$&lo"
set hi = "$&hi"
set plo = "$&plo"
set phi = "$&phi"
set failed = 0
repeat 7
  let mid = ($lo + $hi) / 2
  let pmid = ($plo + $phi) / 2
  alter vab dc = mid
  alter vpfwd dc = pmid
  tran 0.5n 10.5n
  let rl_v = -1
  let pw_v = -1
  meas tran rl_v find v(rl_ok) at=10n
  meas tran pw_v find v(pwr_ok) at=10n
  if (rl_v lt -0.5) or (pw_v lt -0.5)
    let failed = $failed + 1
    set failed = "$&failed"
  end
  if rl_v gt $half
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  if pw_v gt $half
    set phi = "$&pmid"
  else
    set plo = "$&pmid"
  end
  destroy all
end
let trip_mv = ($lo + $hi) / 2 * 1000
let pwr_trip_mv = ($plo + $phi) / 2 * 1000
* a trip point pinned to the window's edge was not found
let edge = abs(trip_mv - $trip_code_16) gt 1.49
let pedge = abs(pwr_trip_mv - $pwr_dc * 1000) gt 1.49
let failed = $failed + edge + pedge
set failed = "$&failed"
set trip_mv = "$&trip_mv"
set pwr_trip_mv = "$&pwr_trip_mv"

* decisions half a millivolt either side of the trip point
let dab = ($trip_mv - 0.5) / 1000
alter vab dc = dab
tran 0.5n 10.5n
let below_out_v = -1
meas tran below_out_v find v(rl_ok) at=10n
let dec_below = below_out_v gt $half
set dec_below = "$&dec_below"
destroy all
let dab = ($trip_mv + 0.5) / 1000
alter vab dc = dab
tran 0.5n 10.5n
let above_out_v = -1
meas tran above_out_v find v(rl_ok) at=10n
let dec_above = (above_out_v lt $half) and (above_out_v gt -0.5)
set dec_above = "$&dec_above"
destroy all

* figures
let trip_mv = $trip_mv
let pwr_trip_mv = $pwr_trip_mv
let dec_below = $dec_below
let dec_above = $dec_above
let searches_failed = $failed
let trip_dc0_mv = $trip_code_0
let trip_dc16_mv = $trip_code_16
let trip_dc31_mv = $trip_code_31
let trim_lsb_mv = (trip_dc0_mv - trip_dc31_mv) / 31
* the search reaches every offset within half an LSB of a code's trip point, so 32 LSB
let trim_range_mv = 32 * trim_lsb_mv
let step_0_8 = ($trip_code_0 - $trip_code_8) / 8
let step_8_16 = ($trip_code_8 - $trip_code_16) / 8
let step_16_24 = ($trip_code_16 - $trip_code_24) / 8
let step_24_31 = ($trip_code_24 - $trip_code_31) / 7
print trip_mv dec_below dec_above pwr_trip_mv searches_failed
print trim_lsb_mv trim_range_mv trip_dc0_mv trip_dc16_mv trip_dc31_mv step_0_8 step_8_16 step_16_24 step_24_31

* CPU time of every analysis so far, toward the bench's budget
rusage time
.endc

.end
