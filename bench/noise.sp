Mixer and amplifier noise at 1 MHz, double sideband, an estimate from .noise
.include models/lo.spice
.include models/antenna.spice
.include models/board.spice
.include ../spice/mixer.spice

* ngspice has no periodic noise analysis. The LO run gives the conversion to the BB
* node and Q3's LO-averaged current; the LO is then switched off, a bench source
* restores that current, and .noise gives the output noise at that bias. The diode's
* noise is then shot noise of its average current, not the pumped noise.
.param lopdbm=3 iextra=0

Vdd vdd 0 {vdd}
Iref 0 iref 10u
Vhigh high 0 {vdd}
Ren0 0 en_n0 1k
Ren1 0 en_n1 1k
Ren2 high en_n2 1k
Xbias iref en_n0 en_n1 en_n2 bb vcm iamp ipair_f ipair_r idref_f idref_r icmp_rl icmp_pwr ipwr vdd 0 bias
Xlo lo 0 lo_source pdbm={lopdbm}
Xmix lo ant bb vcm 0 mixer
Xcm bb vcm 0 cm_ref
Xamp bb bb_ac bb_out iamp vdd 0 bb_amp
Xant ant 0 antenna gamma=0 echo_dbm=-40
Xcext bb_ac 0 cext
Xload bb_out 0 bbout_load
Iextra vdd bb dc {iextra} ac 0
Iprobe 0 bb dc 0 ac 0

* Gear at 1e-4 and 1 ps converts within 0.001 dB of trap at 1e-4 and 0.25 ps (accuracy bench, tt).
.options method=gear reltol=1e-4

.control
save v(ant) v(bb) i(l.xmix.xla.l1)

* Conversion to the BB node at 20 MHz and the average diode current, LO on. The window
* opens at 30 ns because BB still settles after the LO's start until then: over the same
* circuit at tt a window from 10 ns read the conversion 0.267 against 0.332 from 30 ns.
tran 1p 80n 0 1p
meas tran idiode_on avg i(l.xmix.xla.l1) from=30n to=80n
set idiode_on = "$&idiode_on"
linearize v(bb)
let wif = 2*pi*20e6
let bbc = v(bb)*cos(wif*time)
let bbs = v(bb)*sin(wif*time)
meas tran bbc_int integ bbc from=30n to=80n
meas tran bbs_int integ bbs from=30n to=80n
let conversion = 2*sqrt(bbc_int^2 + bbs_int^2)/50n/sqrt(2*50*1e-7)
set conversion = "$&conversion"

* the diode's LO-off current, then the same bias as with the LO
alterparam lopdbm=-200
reset
op
let idiode_off = i(l.xmix.xla.l1)
let extra = abs($idiode_on) - abs(idiode_off)
alterparam iextra = $&extra
reset

* gain from the BB node to BB_OUT at 1 MHz, then the output noise there
alter @Iprobe[acmag] = 1
ac lin 1 1meg 1meg
let amp_gain = mag(v(bb_out)/v(bb))
set amp_gain = "$&amp_gain"
alter @Iprobe[acmag] = 0
* output noise integrated over 10 kHz around 1 MHz, as a density
noise v(bb_out) Iprobe lin 11 0.995meg 1.005meg
let out_density = onoise_total/sqrt(10e3)
let kt0 = 1.380649e-23*290
let source_density = 2*$conversion^2*50*kt0*$amp_gain^2
let nf_dsb_db = 10*log10(1 + out_density^2/source_density)
let idiode_on_ua = 1e6*abs($idiode_on)
print idiode_on_ua nf_dsb_db

* time of the last analysis, toward the bench's CPU budget
rusage time
.endc
.end
