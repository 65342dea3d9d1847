Return-loss reading of a 10 dB load through the self-test coupler
.include models/lo.spice
.include models/antenna.spice
.include models/coupler.spice
.include ../spice/mixer.spice
.include ../spice/det_core.spice

* Load phases, one way at 61 GHz, that turn the reflected wave into line with the
* coupler's directivity leakage and against it (found by an ac sweep of the coupler
* and this load in 7.5 degree steps: 11.72 and 9.87 dB read at these two).
.param phase=67.5
.param gamma=0.31623

Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vhigh high 0 {vdd}
Ren0 0 en_n0 1k
Ren1 0 en_n1 1k
Ren2 high en_n2 1k
Xbias iref en_n0 en_n1 en_n2 bb vcm iamp ipair_f ipair_r idref_f idref_r icmp_rl icmp_pwr ipwr vdd 0 bias

Xlo lo 0 lo_source pdbm=3
Xmix lo ant bb vcm 0 mixer
Xcm bb vcm 0 cm_ref
Xcpl ant load fwd_rf rev_rf 0 selftest_coupler
Xant load 0 antenna gamma={gamma} phase={phase} echo_dbm=-100

* the forward detector's 4 ohm pad, as in the hand-written top (spice/fumix.spice)
XRpad_f fwd_rf fwd_pad 0 rsil w=10u l=4.5u m=1 b=0
Xdet_f fwd_pad rf_f ret_f 0 detector
Xcore_f rf_f dref_f ret_f ipair_f fwd_out fwd_ref vdd 0 det_core
Xref_f dref_f dref_f ret_f ret_f idref_f vdd 0 det_ref
Xdet_r rev_rf rf_r ret_r 0 detector
Xcore_r rf_r dref_r ret_r ipair_r rev_out rev_ref vdd 0 det_core
Xref_r dref_r dref_r ret_r ret_r idref_r vdd 0 det_ref
Xdiv_f fwd_ref tap fwd_out 0 top divider
Xdiv_r rev_ref tap_dummy rev_out 0 top_dummy divider

* comparator inputs and pads on every detector output
Xload_fo fwd_out 0 cparasitic C=130f
Xload_fr fwd_ref 0 cparasitic C=130f
Xload_ro rev_out 0 cparasitic C=130f
Xload_rr rev_ref 0 cparasitic C=130f

* Trap at 1 ps reads the forward output 1.5% and the reverse one 1.2% low against trap at reltol 1e-4
* and 0.25 ps (accuracy bench, tt). Gear at 1 ps read them 9% and 12% low.
.options method=trap reltol=1e-4 chgtol=1e-11 klu

.control
save v(fwd_out) v(fwd_ref) v(rev_out) v(rev_ref) v(tap)

* LO off: each pair's static reading, and the untrimmed offset that the return-loss
* comparator sees from the detectors (its own offset not included)
op
let fwd_off = v(fwd_ref) - v(fwd_out)
let rev_off = v(rev_ref) - v(rev_out)
let fwd_off_mv = 1e3*fwd_off
let rev_off_mv = 1e3*rev_off
let cmp_offset_mv = 1e3*(rev_off - (v(fwd_ref) - v(tap)))
print fwd_off_mv rev_off_mv cmp_offset_mv
set fwd_off = "$&fwd_off"
set rev_off = "$&rev_off"

* The circuit is rebuilt after the op: a second analysis of the same circuit sets up the
* coupler's mutual inductors again and writes into freed memory (valgrind, ngspice 45)
reset

* load phase with the largest reading; 2 ns is 122 LO periods
tran 1p 8n 0 1p
let fwd = v(fwd_ref) - v(fwd_out)
let rev = v(rev_ref) - v(rev_out)
meas tran fwd_a avg fwd from=6n to=8n
meas tran rev_a avg rev from=6n to=8n
let fwd_read_mv = 1e3*fwd_a
let rev_read_mv = 1e3*rev_a
let rl_corrected_high_db = 10*log10((fwd_a - $fwd_off)/(rev_a - $rev_off)) + 20*log10(0.31623)
print fwd_read_mv rev_read_mv rl_corrected_high_db
set corrected_high = "$&rl_corrected_high_db"

* under mismatch an offset can exceed the reverse signal, and the uncorrected reading then has no value
set uncorrected = 0
if rev_a gt 0
  let rl_error_high_db = 10*log10(fwd_a/rev_a) + 20*log10(0.31623)
  print rl_error_high_db
  set high = "$&rl_error_high_db"
  set uncorrected = 1
end

* and with the smallest
alterparam phase=157.5
reset
tran 1p 8n 0 1p
let fwd = v(fwd_ref) - v(fwd_out)
let rev = v(rev_ref) - v(rev_out)
meas tran fwd_b avg fwd from=6n to=8n
meas tran rev_b avg rev from=6n to=8n
let rl_corrected_low_db = 10*log10((fwd_b - $fwd_off)/(rev_b - $rev_off)) + 20*log10(0.31623)
print rl_corrected_low_db

* the row takes the error of larger magnitude
if rev_b le 0
  set uncorrected = 0
end
if $uncorrected eq 1
  let rl_error_low_db = 10*log10(fwd_b/rev_b) + 20*log10(0.31623)
  print rl_error_low_db
  let rl_error_db = rl_error_low_db
  if abs($high) gt abs(rl_error_low_db)
    let rl_error_db = $high
  end
  print rl_error_db
else
  echo "rl_error_db not printed: a reverse reading is not positive"
end

* the tester's reading, each pair's LO-off reading subtracted, same choice of phase
let rl_corrected_error_db = rl_corrected_low_db
if abs($corrected_high) gt abs(rl_corrected_low_db)
  let rl_corrected_error_db = $corrected_high
end
print rl_corrected_error_db

* time of the last analysis, toward the bench's CPU budget
rusage time
.endc
.end
