Integration error at 61 GHz: each bench's settings against a fine reference
.include ../spice/mixer.spice
.include ../spice/det_core.spice
.include models/lo.spice
.include models/antenna.spice
.include models/coupler.spice

* The reading bench's circuit with a 10 dB load and an echo 200 MHz off the LO, so
* that one short run carries the detectors' rectification, the mixer's conversion
* and the LO at the antenna. Each settings group below is run again over 4 ns, and
* its figures are printed against the fine reference (trap, reltol 1e-4, 0.25 ps).
* The whole-chip benches carry XSPICE devices, which lower trtol to 1 unless xtrtol
* is set, so their groups set trtol as those decks run it.

.param lo_guard=10n

Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vhigh high 0 {vdd}
Ren0 0 en_n0 1k
Ren1 0 en_n1 1k
Ren2 high en_n2 1k
Xbias iref en_n0 en_n1 en_n2 bb vcm iamp ipair_f ipair_r idref_f idref_r icmp_rl icmp_pwr ipwr vdd 0 bias

Xlo lo 0 lo_source pdbm=3 guard={lo_guard}
Xmix lo ant bb vcm 0 mixer
Xcm bb vcm 0 cm_ref
Xcpl ant load fwd_rf rev_rf 0 selftest_coupler
* the chip benches' line, seven turns long
Xant load 0 antenna gamma=0.31623 phase=67.5 echo_dbm=-40 echo_freq=61.2e9 turns=7
Rbb_load bb 0 1meg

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
Xload_fo fwd_out 0 cparasitic C=130f
Xload_fr fwd_ref 0 cparasitic C=130f
Xload_ro rev_out 0 cparasitic C=130f
Xload_rr rev_ref 0 cparasitic C=130f

.options method=trap reltol=1e-4 klu

.control
set num_threads=1
save v(fwd_out) v(fwd_ref) v(rev_out) v(rev_ref) v(bb) v(ant)

* fine reference
tran 0.1p 4n 0 0.25p
let fwd = v(fwd_ref) - v(fwd_out)
let rev = v(rev_ref) - v(rev_out)
let wif = 2*pi*200e6
let bbc = v(bb)*cos(wif*time)
let bbs = v(bb)*sin(wif*time)
meas tran fwd_fine avg fwd from=3n to=4n
meas tran rev_fine avg rev from=3n to=4n
meas tran bbc_fine integ bbc from=3n to=4n
meas tran bbs_fine integ bbs from=3n to=4n
let if_fine = sqrt(bbc_fine^2 + bbs_fine^2)
set fwd_fine = "$&fwd_fine"
set rev_fine = "$&rev_fine"
set if_fine = "$&if_fine"
rusage trantime tranpoints

* chip and power check: trap, chgtol 1e-11, xtrtol 2, steps by the LO guard's error bound,
* 100 ps at most
reset
option method=trap reltol=1e-3 chgtol=1e-11 trtol=2
tran 100p 4n
let wif = 2*pi*200e6
let fwd = v(fwd_ref) - v(fwd_out)
let rev = v(rev_ref) - v(rev_out)
let bbc = v(bb)*cos(wif*time)
let bbs = v(bb)*sin(wif*time)
meas tran fwd_chip avg fwd from=3n to=4n
meas tran rev_chip avg rev from=3n to=4n
meas tran bbc_chip integ bbc from=3n to=4n
meas tran bbs_chip integ bbs from=3n to=4n
let chip_fwd_error_pct = 100*(fwd_chip/$fwd_fine - 1)
let chip_rev_error_pct = 100*(rev_chip/$rev_fine - 1)
let chip_if_error_db = 20*log10(sqrt(bbc_chip^2 + bbs_chip^2)/$if_fine)
print chip_fwd_error_pct chip_rev_error_pct chip_if_error_db
rusage trantime tranpoints

* the remaining groups run without the LO guard
* receive: trap, chgtol 1e-11, 2 ps
alterparam lo_guard=1f
reset
option method=trap reltol=1e-3 chgtol=1e-11 trtol=1
tran 2p 4n 0 2p
let wif = 2*pi*200e6
let fwd = v(fwd_ref) - v(fwd_out)
let rev = v(rev_ref) - v(rev_out)
let bbc = v(bb)*cos(wif*time)
let bbs = v(bb)*sin(wif*time)
meas tran fwd_receive avg fwd from=3n to=4n
meas tran rev_receive avg rev from=3n to=4n
meas tran bbc_receive integ bbc from=3n to=4n
meas tran bbs_receive integ bbs from=3n to=4n
let receive_fwd_error_pct = 100*(fwd_receive/$fwd_fine - 1)
let receive_rev_error_pct = 100*(rev_receive/$rev_fine - 1)
let receive_if_error_db = 20*log10(sqrt(bbc_receive^2 + bbs_receive^2)/$if_fine)
print receive_fwd_error_pct receive_rev_error_pct receive_if_error_db
rusage trantime tranpoints

* mixer and noise: gear, reltol 1e-4, 1 ps
reset
option method=gear reltol=1e-4 chgtol=1e-14 trtol=7
tran 1p 4n 0 1p
let wif = 2*pi*200e6
let fwd = v(fwd_ref) - v(fwd_out)
let rev = v(rev_ref) - v(rev_out)
let bbc = v(bb)*cos(wif*time)
let bbs = v(bb)*sin(wif*time)
meas tran fwd_mixer avg fwd from=3n to=4n
meas tran rev_mixer avg rev from=3n to=4n
meas tran bbc_mixer integ bbc from=3n to=4n
meas tran bbs_mixer integ bbs from=3n to=4n
let mixer_fwd_error_pct = 100*(fwd_mixer/$fwd_fine - 1)
let mixer_rev_error_pct = 100*(rev_mixer/$rev_fine - 1)
let mixer_if_error_db = 20*log10(sqrt(bbc_mixer^2 + bbs_mixer^2)/$if_fine)
print mixer_fwd_error_pct mixer_rev_error_pct mixer_if_error_db
rusage trantime tranpoints

* reading and detector: trap, reltol 1e-4, chgtol 1e-11, 1 ps
reset
option method=trap reltol=1e-4 chgtol=1e-11 trtol=7
tran 1p 4n 0 1p
let wif = 2*pi*200e6
let fwd = v(fwd_ref) - v(fwd_out)
let rev = v(rev_ref) - v(rev_out)
let bbc = v(bb)*cos(wif*time)
let bbs = v(bb)*sin(wif*time)
meas tran fwd_reading avg fwd from=3n to=4n
meas tran rev_reading avg rev from=3n to=4n
meas tran bbc_reading integ bbc from=3n to=4n
meas tran bbs_reading integ bbs from=3n to=4n
let reading_fwd_error_pct = 100*(fwd_reading/$fwd_fine - 1)
let reading_rev_error_pct = 100*(rev_reading/$rev_fine - 1)
let reading_if_error_db = 20*log10(sqrt(bbc_reading^2 + bbs_reading^2)/$if_fine)
print reading_fwd_error_pct reading_rev_error_pct reading_if_error_db
rusage trantime tranpoints

.endc
.end
