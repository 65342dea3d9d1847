* comparator bench: preamplifier settling, decisions, clear, trim steps and the power thresholds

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

* trim code, mid-scale (64) unless a sweep sets it
vt6 trim6 0 {vdd}
vt5 trim5 0 0
vt4 trim4 0 0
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
xrl rev_ref rev_out fwd_ref tap clk_rl clr trim6 trim5 trim4 trim3 trim2 trim1 trim0 rl_ok ibias_rl vdd_rl 0
+ comparator
xload_rl rl_ok_buf rl_ok vdd_logic 0 sg13g2_buf_1

* threshold select through kit buffers. In the first transient the check level holds until REF_EN
* falls at 25 ns, REF_HIGH falls at 32 ns and REF_EN rises to the final level at 35 ns, clear of
* the firings. The later runs hold one level each
ven ref_en_src 0 pwl(0 {vdd} 24.95n {vdd} 25.05n 0 34.95n 0 35.05n {vdd})
vhigh ref_high_src 0 pwl(0 {vdd} 31.95n {vdd} 32.05n 0)
xbuf_en ref_en ref_en_src vdd_logic 0 sg13g2_buf_1
xbuf_high ref_high ref_high_src vdd_logic 0 sg13g2_buf_1
xref vth_p vth_n ref_en ref_high ibias_ref vdd_pw 0 pwr_ref

* power comparator, trim strapped to mid-scale, forward reading v(vpfwd)
vpfwd_ref pfwd_ref_s 0 {cm}
vpfwd pfwd_ref_s pfwd_out_s 3m
rpfwd_ref pfwd_ref_s pfwd_ref 20k
rpfwd_out pfwd_out_s pfwd_out 20k
cpfwd_ref pfwd_ref 0 130f
cpfwd_out pfwd_out 0 130f
xpw vth_p vth_n pfwd_ref pfwd_out clk_pw clr vdd_pw 0 0 0 0 0 0 pwr_ok ibias_pw vdd_pw 0 comparator
xload_pw pwr_ok_buf pwr_ok vdd_logic 0 sg13g2_buf_1

* steps of at most 0.5 ns, 0.17 ns in the short runs. Against a run at tt with steps of at most
* 10 ps, every trip point took the same bisection steps, tau_ns moved by 0.009 ns and the
* threshold's settling errors by 0.0003 mV
.options method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(rl_ok) v(pwr_ok) v(xrl.x) v(xrl.y) v(xpw.x) v(xpw.y) v(rev_out) v(rev_out_s) v(vdd_rl) v(vth_p) v(vth_n)
+ v(ref_en) i(vrl)

* first transient: one decision, the settling step, alternating inputs, the clear and the
* threshold's level changes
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

* threshold levels at the power comparator's pins: the check level before REF_EN falls, the final
* level at rest after the last firing
let threshold = (v(vth_p) - v(vth_n)) * 1000
meas tran vth_high_mv find threshold at=24.5n
meas tran vth_mv find threshold at=134n

* settling 5 ns after each REF_EN edge. The zero level is exact, so the error at the fall is the
* threshold itself; the rise is judged against the final level at rest
let t_en_fall = 0
let t_en_rise = 0
meas tran t_en_fall when v(ref_en)=$half fall=1
meas tran t_en_rise when v(ref_en)=$half rise=1
let t_fall_read = t_en_fall + 5n
let t_rise_read = t_en_rise + 5n
let vth_fall_read = 99
let vth_rise_read = 99
meas tran vth_fall_read find threshold at=$&t_fall_read
meas tran vth_rise_read find threshold at=$&t_rise_read
let pwr_ref_settle_mv = abs(vth_fall_read)
let pwr_ref_rise_mv = abs(vth_rise_read - vth_mv)

* supply current over eight whole cycles of firing, the 10 uA bias included
meas tran idd_avg avg i(vrl) from=45n to=125n
let idd_ua = -idd_avg * 1e6
print tau_ns pre_gain alternating_errors kick_mv cleared_fails idd_ua
print vth_mv vth_high_mv pwr_ref_settle_mv pwr_ref_rise_mv
destroy all

* trim steps: where X - Y crosses zero with CLK low, at five codes. The latch's own offset is
* common to every code, so it drops out of the steps.
set codes = ( 0 32 64 96 127 )
foreach code $codes
  let c = $code
  alter vt6 dc = (floor(c / 64) % 2) * $half * 2
  alter vt5 dc = (floor(c / 32) % 2) * $half * 2
  alter vt4 dc = (floor(c / 16) % 2) * $half * 2
  alter vt3 dc = (floor(c / 8) % 2) * $half * 2
  alter vt2 dc = (floor(c / 4) % 2) * $half * 2
  alter vt1 dc = (floor(c / 2) % 2) * $half * 2
  alter vt0 dc = (c % 2) * $half * 2
  dc vab -22m 22m 1m
  let xy = v(xrl.x) - v(xrl.y)
  let trip_dc = 99
  meas dc trip_dc when xy=0
  let trip_dc = trip_dc * 1000
  set trip_code_$code = "$&trip_dc"
  destroy all
end
alter vt6 dc = $half * 2
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0

* the power instance at its three levels likewise, as a start for each search: 1 is the final
* level, 2 the check level and 3 the zero level
let vdd_v = $half * 2
set vdd_v = "$&vdd_v"
set en_level = ( $vdd_v $vdd_v 0 )
set high_level = ( 0 $vdd_v 0 )
set pwr_dc = ( )
foreach n 1 2 3
  alter @ven[pwl] = [ 0 $en_level[$n] ]
  alter @vhigh[pwl] = [ 0 $high_level[$n] ]
  dc vpfwd -5m 10m 1m
  let xy = v(xpw.x) - v(xpw.y)
  let pwr_dc_v = 99
  meas dc pwr_dc_v when xy=0
  set pwr_dc = ( $pwr_dc $&pwr_dc_v )
  destroy all
end

* decision trip points by bisection, each run clearing, firing once at 4 ns and read at 8 ns.
* The return-loss comparator and the power instance's final level are searched within 1.5 mV of
* their zero crossings in the same runs
set failed = 0
alter @ven[pwl] = [ 0 $en_level[1] ]
alter @vhigh[pwl] = [ 0 $high_level[1] ]
let lo = $trip_code_64 / 1000 - 1.5m
let hi = $trip_code_64 / 1000 + 1.5m
let plo = $pwr_dc[1] - 1.5m
let phi = $pwr_dc[1] + 1.5m
set lo = "$&lo"
set hi = "$&hi"
set plo = "$&plo"
set phi = "$&phi"
repeat 7
  let mid = ($lo + $hi) / 2
  let pmid = ($plo + $phi) / 2
  alter vab dc = mid
  alter vpfwd dc = pmid
  tran 0.5n 8.5n
  let rl_v = -1
  let pw_v = -1
  meas tran rl_v find v(rl_ok) at=8n
  meas tran pw_v find v(pwr_ok) at=8n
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
let ptrip = ($plo + $phi) / 2 * 1000
set trip_mv = "$&trip_mv"
set pwr_trip = ( $&ptrip )
* a trip point pinned to the window's edge was not found
let edge = abs(trip_mv - $trip_code_64) gt 1.49
let pedge = abs(ptrip - $pwr_dc[1] * 1000) gt 1.49
let failed = $failed + edge + pedge
set failed = "$&failed"

* the latch's offset is common to the three levels, so the check and zero levels are searched
* within 0.1 mV of their zero crossings moved by that offset
let latch_mv = ptrip - $pwr_dc[1] * 1000
set latch_mv = "$&latch_mv"
foreach n 2 3
  alter @ven[pwl] = [ 0 $en_level[$n] ]
  alter @vhigh[pwl] = [ 0 $high_level[$n] ]
  let centre = $pwr_dc[$n] + $latch_mv / 1000
  let plo = centre - 0.1m
  let phi = centre + 0.1m
  set centre = "$&centre"
  set plo = "$&plo"
  set phi = "$&phi"
  repeat 3
    let pmid = ($plo + $phi) / 2
    alter vpfwd dc = pmid
    tran 0.5n 8.5n
    let pw_v = -1
    meas tran pw_v find v(pwr_ok) at=8n
    if pw_v lt -0.5
      let failed = $failed + 1
      set failed = "$&failed"
    end
    if pw_v gt $half
      set phi = "$&pmid"
    else
      set plo = "$&pmid"
    end
    destroy all
  end
  let ptrip = ($plo + $phi) / 2 * 1000
  set pwr_trip = ( $pwr_trip $&ptrip )
  let pedge = abs(ptrip - $centre * 1000) gt 0.09
  let failed = $failed + pedge
  set failed = "$&failed"
end

* decisions half a millivolt either side of the trip point
alter @ven[pwl] = [ 0 $en_level[1] ]
alter @vhigh[pwl] = [ 0 $high_level[1] ]
let dab = ($trip_mv - 0.5) / 1000
alter vab dc = dab
tran 0.5n 8.5n
let below_out_v = -1
meas tran below_out_v find v(rl_ok) at=8n
let dec_below = below_out_v gt $half
set dec_below = "$&dec_below"
destroy all
let dab = ($trip_mv + 0.5) / 1000
alter vab dc = dab
tran 0.5n 8.5n
let above_out_v = -1
meas tran above_out_v find v(rl_ok) at=8n
let dec_above = (above_out_v lt $half) and (above_out_v gt -0.5)
set dec_above = "$&dec_above"
destroy all

* figures
let trip_mv = $trip_mv
let pwr_trip_mv = $pwr_trip[1]
let pwr_trip_high_mv = $pwr_trip[2]
let pwr_zero_mv = $pwr_trip[3]
let dec_below = $dec_below
let dec_above = $dec_above
let searches_failed = $failed
let trip_dc0_mv = $trip_code_0
let trip_dc64_mv = $trip_code_64
let trip_dc127_mv = $trip_code_127
let trim_lsb_mv = (trip_dc0_mv - trip_dc127_mv) / 127
* the search reaches every offset within half an LSB of a code's trip point, so 128 LSB
let trim_range_mv = 128 * trim_lsb_mv
let step_0_32 = ($trip_code_0 - $trip_code_32) / 32
let step_32_64 = ($trip_code_32 - $trip_code_64) / 32
let step_64_96 = ($trip_code_64 - $trip_code_96) / 32
let step_96_127 = ($trip_code_96 - $trip_code_127) / 31
print trip_mv dec_below dec_above pwr_trip_mv pwr_trip_high_mv pwr_zero_mv searches_failed
print trim_lsb_mv trim_range_mv trip_dc0_mv trip_dc64_mv trip_dc127_mv
print step_0_32 step_32_64 step_64_96 step_96_127

* CPU time of every analysis so far, toward the bench's budget
rusage time
.endc

.end
