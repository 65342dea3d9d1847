Mixer: LO insertion loss, conversion loss and the LO-on BB level
.include models/lo.spice
.include models/antenna.spice
.include models/board.spice
.include ../spice/mixer.spice

.param code=3 gamma=0 phase=0
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}

* supply and bench reference
Vdd vdd 0 {vdd}
Iref 0 iref 10u

* BIAS code, active-low enables as the pin inverters give them
Ven0 en0 0 {vdd*(1 - bit0)}
Ren0 en0 en_n0 1k
Ven1 en1 0 {vdd*(1 - bit1)}
Ren1 en1 en_n1 1k
Ven2 en2 0 {vdd*(1 - bit2)}
Ren2 en2 en_n2 1k

Xbias iref en_n0 en_n1 en_n2 bb vcm iamp ipair_f ipair_r idref_f idref_r icmp_rl icmp_pwr ipwr vdd 0 bias
Xmix lo ant bb vcm 0 mixer
Xcm bb vcm 0 cm_ref
Xamp bb bb_ac bb_out iamp vdd 0 bb_amp
Xcext bb_ac 0 cext
Xload bb_out 0 bbout_load
Xlo lo 0 lo_source pdbm=3
Xant ant 0 antenna gamma={gamma} phase={phase} echo_dbm=-40

* Against trap at reltol 1e-4 and 0.25 ps (accuracy bench, tt), gear at 1e-4 and 1 ps converts within
* 0.001 dB. It damps the LO at the antenna by about 0.1 dB, so il_db reads that much high.
.options method=gear reltol=1e-4

.control
save v(ant) v(bb)

* Code 3, matched antenna: 50 ns is 3050 LO periods and one 20 MHz period. The window
* opens at 30 ns, since one from 20 ns read cl_db 1.3 dB high while BB still settled after
* the LO's start; windows from 30, 40, 50 and 60 ns agree within 0.1 dB (tt).
tran 1p 80n 0 1p
meas tran bb_dc avg v(bb) from=30n to=80n
linearize v(ant) v(bb)
let wlo = 2*pi*61e9
let wif = 2*pi*20e6
let antc = v(ant)*cos(wlo*time)
let ants = v(ant)*sin(wlo*time)
let bbc = v(bb)*cos(wif*time)
let bbs = v(bb)*sin(wif*time)
meas tran antc_int integ antc from=30n to=80n
meas tran ants_int integ ants from=30n to=80n
meas tran bbc_int integ bbc from=30n to=80n
meas tran bbs_int integ bbs from=30n to=80n
let vant = 2*sqrt(antc_int^2 + ants_int^2)/50n
let vbb = 2*sqrt(bbc_int^2 + bbs_int^2)/50n
let il_db = 10*log10(2e-3/(vant^2/100))
let cl_db = 20*log10(sqrt(2*50*1e-7)/vbb)
print il_db cl_db

* LO-on BB level for every antenna load, code 3; then codes 0 and 7
alterparam gamma=0.1
reset
tran 1p 6n 0 1p
meas tran bb_dc_rl20 avg v(bb) from=5n to=6n
alterparam gamma=0.316
reset
tran 1p 6n 0 1p
meas tran bb_dc_rl10 avg v(bb) from=5n to=6n
alterparam gamma=0.562
reset
tran 1p 6n 0 1p
meas tran bb_dc_rl5 avg v(bb) from=5n to=6n
alterparam phase=45
reset
tran 1p 6n 0 1p
meas tran bb_dc_rl5_turned avg v(bb) from=5n to=6n
alterparam gamma=0
alterparam phase=0
alterparam code=0
reset
tran 1p 6n 0 1p
meas tran bb_dc_code0 avg v(bb) from=5n to=6n
alterparam code=7
reset
tran 1p 6n 0 1p
meas tran bb_dc_code7 avg v(bb) from=5n to=6n

* time of the last analysis, toward the bench's CPU budget
rusage time
.endc
.end
