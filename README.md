# Fumix

Fumix is a 61 GHz receive front end for a monostatic radar chip in IHP SG13G2, with a return-loss
self-test that a production tester reads without mm-wave probes. One npn13G2 base-emitter diode sits in
series between the LO and the antenna. It passes the LO out as the transmit signal and mixes the echo down
to baseband, so the receive path needs no coupler or circulator. A diode replica sets the baseband common
mode, and a two-stage Miller amplifier gives 30 dB at the BB_OUT pad. At the antenna port a 15 dB
dual-directional coupler (a bench model) feeds a forward and a reverse square-law detector, and a
preamplified StrongARM comparator, run by a small sequencer, decides whether the antenna's return loss is
better than 10 dB.

This is the fourth landing. Every block is a schematic at transistor level, the mixer diodes (Q3 and Q4)
and the detector pair are drawn and simulated extracted, and the front end has been run at the three
corners and in the mismatch runs. The extraction carries wiring capacitance only, so the series resistance
and inductance of each drawn RF route are estimates from the drawn geometry, placed as lumped elements in
the hand-written wrappers (`mixer`, `det_core`) where every bench sees them. The design notes give the
basis of each. Both comparators are trimmed with the LO off at every self-test, and the final decision is
taken one clock period after the sequencer raises LO_EN, when the comparator's B input is within 0.5 to 2.8%
of a settled tenth of the forward reading over the corners and loads (2% is the aim, missed with the 20 dB
load at ff_hot). The real-number model, the logic's own bench and flow, and the datasheet are still to come
(see `signoff/pending`).

## Block diagram

```
 LO --[Cdc]--+--|>|--+--[Cdc]-- ANT ==[forward 15 dB]==[reverse 15 dB]== antenna
             |   Q3  |                  |                  |
            La      Lb                FWD_RF             REV_RF
             |       |                  |                  |
 VCM-[Rbias]-BB     VSS        pad, detector, det_core  detector, det_core
  |          |                   (det_ref, divider)    (det_ref, dummy divider)
 Q4       bb_amp --> BB_OUT       FWD_OUT, FWD_REF      REV_OUT, REV_REF
             |                          |                  |
           BB_AC (Cext)           pwr_ref + comparator   comparator <-- trim codes
                                         \                /               |
               CLK, RST_N, START ---> sequencer (d_cosim) ---> DONE, PASS, LO_EN
 IREF, BIAS[2:0] ---> bias ---> every branch current
```

Q3 and Q4 are one drawn cell, `mixer_diodes`, under the hand-written `mixer`. Each detector's sense and
reference paths are the drawn cell `det_pair`, held with its two RF traps (`det_trap`) and output routes in
the hand-written `det_core`. The forward detector sits behind a 4 ohm pad that takes the coupler's through
loss off its reading, so the return-loss reading is centred. Both comparators are fired
through kit clock gates in the low half of the clock, each takes its own seven-bit trim code from the
sequencer, and the sequencer clears both latches to a fail before each decision.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| LO | in | 61 GHz LO, +3 dBm available from 50 ohm (on-chip RF port) |
| ANT | inout | antenna port: LO out, echo in (on-chip RF port) |
| FWD_RF, REV_RF | in | coupled ports of the self-test coupler, 50 ohm |
| FWD_OUT, FWD_REF, REV_OUT, REV_REF | out | detector outputs; a reading is REF - OUT. While the self-test runs they carry only their pads, as in the chip bench. A tester's channel on them slows the readings, and the power check then fails a good part, so it is connected only for the tester's own reading, with the LO on long enough to settle. |
| BB_OUT | out | baseband output, for 10 kohm in parallel with 5 pF |
| BB_AC | pad | feedback leg of the amplifier, external 10 uF to ground |
| IREF | in | 10 uA reference current |
| BIAS[2:0] | in | mixer bias, (code + 1) units of 25 uA; 3 is the default |
| CLK, RST_N, START | in | 100 MHz clock, reset, self-test start (rising edge) |
| DONE, PASS | out | self-test result, cleared within three cycles of START and held until the next START or reset |
| LO_EN | out | the self-test's request for the LO, high for the final decision only. Drives only a high-impedance input next to the pin, as in the chip bench (1 Mohm). A capacitive load delays its edge past the decision, and the self-test then fails a good part. |

## Self-test

A rising START is sampled by CLK through two flops, so cycle 0 begins two to three cycles after the pin.
The LO must be off when the self-test starts.

| Cycle | Action |
|---|---|
| 0 | DONE and PASS cleared, both comparator latches cleared to a fail, both trim codes at mid-scale (64), power threshold at its check level |
| 1 | power comparator fired with the LO off; a high PWR_OK ends the sequence with PASS = 0 |
| 2 to 8 | trim search of both comparators with the power threshold switched out, one bit a cycle from the MSB, LO off |
| 9 | both latches cleared again, power threshold at its final level; LO_EN rises on the falling edge |
| 10 | both comparators fired, one clock period after the sequencer raises LO_EN, which reaches the pin through its buffer |
| 11 | DONE rises with PASS = PWR_OK and RL_OK; LO_EN falls |

DONE rises 13 cycles after the START pin, and both trim codes hold until the next START. The power
comparator's search nulls its own offset and the forward pair's, so the final power check compares the
forward reading's rise with the LO against a threshold of about 2.8 mV. The check in cycle 1 is untrimmed
and uses a higher threshold (about 4.8 mV) so that a part with the LO off does not abort. A tester that
reads the return loss itself takes each pair's difference with the LO on less its difference with the LO
off, which removes the detectors' static offset.

| Threshold (comparator bench, schematic, CI run of 83ec0bc) | tt | ss_cold | ff_hot |
|---|---|---|---|
| final power threshold, trip point | 2.81 mV | 3.03 mV | 2.60 mV |
| check before the trim, trip point | 4.80 mV | 5.15 mV | 4.43 mV |
| trim step | 0.128 mV | 0.105 mV | 0.160 mV |
| trim span, 128 steps | 16.4 mV | 13.5 mV | 20.5 mV |

## Results

Every figure below is from one `.ci/run` on a clean clone of commit 7be3535 (the CI run), on the netlists
that `make netlist` writes, with the mixer diodes and both detector pairs extracted from their layouts
(`make extracted`), the drawn routes' estimated resistance and inductance in the wrappers, every other block
as a schematic, and the bench models of `bench/models`. None is from a model yet. det_pair and mixer_diodes
ended SIGNOFF PASS; fumix ended SIGNOFF OPEN, with every item that is not met listed in `signoff/pending`.
Against the CI run of 83ec0bc, the figures that moved are those of the benches that run the mixer diodes,
whose unit straps were narrowed by 0.025 um for M1.e (design notes, Drawn core): the insertion loss by 0.01
dB at tt and ff_hot, the conversion loss at ff_hot from 8.6 to 8.5 dB, B's share of the forward reading at
firing (20 dB load at ff_hot from -2.67 to -2.77%, 5 dB load at tt and ss_cold from -0.79 and -0.25% to
-0.50 and -0.49%), BB_OUT's residue at ff_hot from 1.99 to 1.88 mV, and other figures of the receive,
noise, power-check and reading benches in their last digit. A `.ci/run` on a clean clone of 46a255c failed
when ngspice crashed (exit code -11) after the receive bench's window run at tt. Valgrind traced it to the
second analysis of one circuit, whose set-up of the coupler model's mutual inductors wrote into freed
memory, so the receive and reading benches now reset the circuit between analyses, and the sequencer's
d_cosim library is built from our own interface (design notes, Sequencer).
The reading error is the larger of the two load phases that put the coupler's directivity at its extremes,
at -40, 27 and 125 C at each corner, averaged 6 to 8 ns after the LO starts. At slow, hot corners the
reverse reading still falls after that window, so a settled reading, as a tester takes it, errs further
than these figures.

| Row (the specification's or the project's) | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| LO-to-antenna insertion loss (diodes extracted) | at most 4 dB | 1.85 dB | 1.78 dB | 1.99 dB | mixer |
| Conversion loss, echo to BB node (diodes extracted) | at most 15 dB | 9.5 dB | 10.5 dB | 8.5 dB | mixer |
| Amplifier gain | 28.5 to 31.5 dB | 29.99 dB | 30.03 dB | 29.76 dB | amp |
| Amplifier -3 dB bandwidth | at least 5 MHz | 23.5 MHz | 24.8 MHz | 20.2 MHz | amp |
| Amplifier phase margin | at least 55 deg | 70.8 deg | 73.3 deg | 71.0 deg | amp |
| det_ref loop phase margins | at least 55 deg | 71.4, 70.8 deg | 77.1, 76.8 deg | 63.4, 63.8 deg | detector |
| Follower gain (pair extracted) | at least 0.85 | 0.898 | 0.904 | 0.873 | detector |
| Reverse-detector offset, mean and 3 sigma (30 samples a corner) | within 10% | -2330 to 2632% | -720 to 819% | -10216 to 11566% | detector (out of reach) |
| Return-loss reading error, 10 dB load (pairs extracted) | within 2 dB | 1.12 to 1.23 dB | 1.13 to 1.20 dB | 1.11 to 1.27 dB | reading |
| Reading with the LO-off readings subtracted, 10 samples | within 2 dB | 0.98 to 1.56 dB, every sample | | | reading |
| Reading error, stretch goal (pairs extracted) | within 1 dB | 1.12 to 1.23 dB | 1.13 to 1.20 dB | 1.11 to 1.27 dB | reading (missed, stretch) |
| Reading, det_pair's own configuration (pairs extracted) | within 2 dB | met | met | met | reading |
| Self-test passes a 20 dB load | 1 | 1 | 1 | 1 | chip |
| Self-test flags a 5 dB load | 1 | 1 | 1 | 1 | chip |
| Self-test, 10 mismatch samples at tt | every sample | 20 dB: 10 of 10; 5 dB: 10 of 10 | | | chip |
| B's share of the forward reading at firing, 20 dB load | within 2% | -1.80% | -1.68% | -2.77% | chip (missed at ff_hot, pending) |
| B's share of the forward reading at firing, 5 dB load | within 2% | -0.50% | -0.49% | -1.21% | chip |
| Power check: no LO, 10 dB low, LO on through the trim (rejected); 3 dB low with the 20 dB load (passed) | 1 each | 1, 1, 1; 1 | 1, 1, 1; 1 | 1, 1, 1; 1 | powercheck |
| Echo to BB_OUT (function) | at least 0 dB | +17.7 dB | +16.8 dB | +17.1 dB | receive |
| BB_OUT mean in the gain window | 0.25 to 1.0 V | 0.602 V | 0.703 V | 0.449 V | receive |
| BB_OUT residue in the gain window | at most 3 mV | 1.66 mV | 0.75 mV | 1.88 mV | receive |
| Power at 1.2 V, 27 C, LO excluded | at most 8 mW | 3.47 mW | | | receive |
| LO-on BB level, every load and code | 0.40 to 0.90 V | 0.57 to 0.66 V | 0.67 to 0.75 V | 0.413 to 0.513 V | mixer |
| Comparator time constant | at most 1.5 ns | 1.29 ns | 1.34 ns | 1.40 ns | comparator |
| Comparator preamplifier gain | at least 10 | 13.3 | 13.0 | 10.4 | comparator |
| Trim step | at most 0.3 mV | 0.128 mV | 0.105 mV | 0.160 mV | comparator |
| Trim span, 128 steps | at least 12.8 mV | 16.4 mV | 13.5 mV | 20.5 mV | comparator |
| Power threshold, final | 2.5 to 6.0 mV | 2.81 mV | 3.03 mV | 2.60 mV | comparator |
| Power threshold, check before the trim | 3.9 to 6.0 mV | 4.80 mV | 5.15 mV | 4.43 mV | comparator |
| Threshold settling, 5 ns after a change | at most 0.05 mV | 0.002 mV | 0.003 mV | 0.004 mV | comparator |
| DSB noise figure at 1 MHz (stretch, estimate) | at most 18 dB | 36.3 dB | 35.6 dB | 37.7 dB | noise |

The comparator's alternating, clear and search rows, the decisions 0.5 mV either side of the trip point
(trip point -0.04 to -0.09 mV) and the coupler's rows are met as well. The reverse detector's port return
loss is 23.9, 16.2 and 18.7 dB at the three corners, and its -16 dBm reading 8.52, 8.65 and 6.48 mV. In
the chip bench each margin is the mean of the comparator's inputs over the nanosecond before firing. The 20
dB load is decided with 0.87 to 1.07 mV of margin over the three corners and the 5 dB load with 2.34 to 2.83
mV. Without mismatch both searches end at code 63 at every corner (the DAC's half step sits at 64), the
return-loss preamplifier's LO-off residue at the final code is 0.83 to 1.05 mV at its output (0.06 to 0.10
mV at its inputs), and REV_RF moves about 1 uV peak to peak through the search. In the power check the
final threshold sits 1.57 to 1.73 mV above an LO 10 dB low (reading 1.06 to 1.31 mV) and 2.58 to 3.70 mV
below an LO 3 dB low (reading 5.36 to 6.59 mV), and with the LO 3 dB low the 20 dB load still has 0.44 to
0.55 mV of return-loss margin at the comparator's pins. An LO left on through the check before the trim
reads 4.7 to 6.8 mV above the check's threshold.

Longer runs, outside CI:

| Run | Result |
|---|---|
| `make crossings` (the tree of b59591e; mixer diodes and det_pair extracted with their route elements, the rest as schematics; ss at -40 C and 1.32 V, ff at 125 C and 1.08 V, ss at 125 C and 1.08 V, ff MOS with wcs passives and HBTs, ss MOS with bcs, all at the rows' limits) | 14 of 15 rows are met at every crossing: il_db 1.78 to 1.98 dB, the LO-on BB level 0.412 to 0.749 V, follower gain 0.878 to 0.907, det_ref margins 70.9 deg and more. The comparator's time constant is 1.67 ns at ff, 125 C, 1.08 V and 2.05 ns at ss, 125 C, 1.08 V, over 1.5 ns, with every alternating decision still right; listed in `signoff/pending`. A run of the same target on 8b35465, before the trap was retuned, gave the same 14 of 15 (follower gain 0.874 to 0.902). |
| `make selftest-ff-hot` (commit bbbca78; mixer diodes and det_pair extracted, the rest as schematics) | Every one of the 10 samples passes the 20 dB load and flags the 5 dB load at ff_hot; the make target ends in error only because the tap ratio row misses at ff_hot (-2.67% without mismatch, -3.20 to -1.89% over the samples; pending). The margin at the comparator inputs ran from 0.99 to 3.30 mV for the 20 dB load (0.87 mV without mismatch) and from -0.09 to 2.27 mV for the 5 dB load, which the trim absorbs; at the return-loss preamplifier's output the 20 dB load read 10.0 mV mean and 5.5 mV sigma (1.8 sigma from zero, the lowest sample 1.3 mV) and the 5 dB load -28.8 and 6.4 mV (4.5 sigma). Trim codes ran from 54 to 83 and from 56 to 85 (power). A run took 4.7 to 5.6 minutes of ngspice time, five at a time, with `.ci/run` starting beside the last one. |
| `make trip-point` (commit b852abd; mixer diodes and det_pair extracted, the rest as schematics; tt, the chip bench's settings, loads of 9 and 11 dB at the reading bench's two phases) | The self-test trips at 8.86 dB with the directivity in line with the reflected wave and at 10.82 dB with it against, from the return-loss preamplifier's output at firing (9.00 and 10.92 dB from the comparator's input pins). The reading bench's error at those phases is +1.23 and -0.67 dB for a 10 dB load at tt (CI run), and the chip's own readings of the 9 and 11 dB loads were 1.06 and 1.28 dB high in line and 0.64 and 0.86 dB low against, so the trip point sits where the reading says 10 dB, within about 0.1 dB, and its distance from 10 dB is the reading's own error. The 9 dB load failed and the 11 dB load passed against the wave; in line both passed. One run of four sequences, 28 minutes of wall time beside the CI run. |
| `make selftest-ss-cold` (commit bbbca78; mixer diodes and det_pair extracted, the rest as schematics) | Every one of the 10 samples passes the 20 dB load and flags the 5 dB load at ss_cold, both rows met. The margin at the comparator inputs (mean over the nanosecond before firing) ran from 1.03 to 2.38 mV for the 20 dB load (1.05 mV without mismatch) and from 1.58 to 2.80 mV for the 5 dB load; at the return-loss preamplifier's output the 20 dB load read 13.3 mV mean and 4.3 mV sigma (3.1 sigma from zero). Trim codes ran from 53 to 89 of 0 to 127 for the return-loss comparator and from 55 to 87 for the power comparator. B's share error was -2.04 to -1.29% (20 dB) and -0.89 to +0.20% (5 dB). A run took 5.9 to 7.2 minutes of ngspice time, three runs at a time. |
| `make powercheck-mismatch` (commit bbbca78, as above; 10 samples at tt) | All four power-check rows met in every sample: no LO rejected, LO 10 dB low rejected, LO 3 dB low with the 20 dB load passed, LO on through the check before the trim rejected. At the power preamplifier's output the decisions sat at -23.8 mV mean, 3.9 mV sigma for the LO 10 dB low (6.1 sigma from zero), 53.9 and 3.9 mV for the LO 3 dB low (13.9 sigma) and -43.3 and 4.3 mV with no LO (10 sigma). The forward reading with the LO 10 dB low was 0.33 to 3.27 mV against a threshold of 2.78 to 3.02 mV before the trim's correction; with the LO 3 dB low 5.98 to 8.50 mV. In the 3 dB low sequence the 20 dB load's return-loss decision read 7.1 mV mean and 4.8 mV sigma at its preamplifier's output (1.5 sigma), one sample at -0.02 mV with PASS still 1: a production risk at a weak LO (design notes, Sequencer). A run took 2.0 to 3.0 minutes of ngspice time, three at a time. |
| `make reading-mismatch` (commit bbbca78, as above; 30 samples at ff, 1.32 V, -40 C) | Missed, as the plan expected; listed in `signoff/pending`. The row's figure, the signed error of the worse load phase, reads mean plus or minus 3 sigma from -2.23 to 3.52 dB against 2 dB (mean 0.64 dB, sigma 0.96 dB), because it is two-humped: 23 samples fall on the phase that reads high (0.97 to 1.47 dB) and 7 on the one that reads low (-1.12 to -0.98 dB). Each phase alone holds 2 dB at 3 sigma: 1.09 dB mean and 0.18 dB sigma for the high phase, -0.85 dB and 0.17 dB for the low one. 1.0 to 1.3 minutes of ngspice time a run, four at a time. |
| `make accuracy` (the tree of b59591e; mixer diodes and det_pair extracted with their route elements, the rest as schematics) | Each 61 GHz bench's settings against trap at reltol 1e-4 and 0.25 ps: the conversion within 0.013 dB for every bench; the detectors 4.8% (forward) and 3.4% (reverse) low at the chip and power-check settings (xtrtol 2), 1.6% and 2.1% at the mixer's, 1.5% and 1.2% at the reading's and the detector's. The receive bench's 2 ps steps read the detectors 12.4 and 12.8% low, which it does not use. Both of the case's rows are met. Before det_trap was retuned for the ANODE_S route, the chip settings read the detectors 8.6% and 6.9% low and the case's reverse row failed (design notes, det_pair). |

CPU time of the CI run of 49bcd33 on this session's machine (8 cores of an AMD EPYC), one ngspice thread a
run, with nothing else running. Each figure is a run's wall time from its files (the run deck's creation to
its log's last write). `time .ci/run` gave 192 user minutes over 31 minutes of wall time. The previous
column is the CI run of 368bb47 on an earlier machine, which took 388 user minutes over 62 minutes. The
decks are the same but for the resets in the receive and reading benches and the narrower straps of the
drawn cells, and a chip run at tt took 15841 and 15727 time points against 15793 and 15768 there, so the
difference is the machine: this one ran every deck about 1.9 times as fast.

| Bench | Runs | A run | All runs | CI run of 368bb47 |
|---|---|---|---|---|
| chip | 13 (3 corners, 10 samples) | 4.8 to 5.8 min | 67 min | 137 min |
| receive | 3 | 7.5 to 9.3 min | 25 min | 48 min |
| powercheck | 3 (four cases each) | 6.2 to 7.4 min | 20 min | 42 min |
| reading | 19 (9 corner points, 10 samples) | 0.9 to 1.3 min | 19 min | 41 min |
| detector | 93 | 0.21 to 0.33 min | 23 min | 51 min |
| mixer | 3 | 4.1 to 4.2 min | 12 min | 25 min |
| noise | 3 | 3.1 min | 9 min | 16 min |
| comparator | 3 | 0.4 to 0.5 min | 1 min | 3 min |
| amp, coupler | 4 | under 1 s | | |
| det_pair configuration, reading | 3 | 1.0 to 1.3 min | 3 min | 6 min |
| mixer_diodes configuration, mixer | 3 | 4.0 to 4.2 min | 12 min | 23 min |

fumix's runs summed 177 minutes against the plan's 350 (363 in the CI run of 368bb47). On this machine a
chip run fits its 10 minutes and the whole run its 350, while a power-check run still takes longer than
its 5 minutes. On the earlier machine neither the chip run nor the whole run fitted, and the designs cost
the same, so all three budgets stay in `signoff/pending`. On a 2-core machine like the earlier one the
whole `.ci/run` would take about three and a quarter hours, past CI's two.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with XSPICE, xschem, Verilator, g++ and GNU
make, `signoff`, the project's sign-off command (which runs KLayout, Magic and netgen), and a Python with
the klayout module named by `PYTHON_EXE` for `make layout`. `signoff run` judges every row of
`signoff/fumix.toml`, `signoff/mixer_diodes.toml` and `signoff/det_pair.toml`; its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends in SIGNOFF
OPEN.

```
make demo     # the whole front end at tt: self-test verdicts, then the receive gain and power
make check    # netlists, sequencer, layout and extraction from source, signoff run on each configuration, the open items
```

signoff's drc runs the kit's KLayout deck, which checks the wide-line spacing rules (M1.e, M1.f, Mn.e and
Mn.f) as a separation between a metal and its own wide part, and so reports no space between two lines
that are both wide. `make wide-space`, part of `make check`, stands in for those rules: `layout/wide_space.py`
checks them with the kit's values on both drawn cells and fails on any space under the rule beside a wide
line, then must catch the planted fault `tests/faults/strap_on_emitter_pad.patch` in a patched copy of
`draw.py`. It does not cover TopMetal2's TM2.bR, the one other metal rule of that form, since neither cell draws
TopMetal2.

`make check` is what `.ci/run` calls. `make BENCH` (mixer, amp, detector, reading, comparator, coupler,
chip, receive, noise, powercheck) runs one bench at tt while designing. `make netlist` writes each
cell's xschem netlist into build/xschem and, for the analog configurations, the same netlist as a plain
subcircuit into build/subckt. `make layout` draws the mixer diodes and det_pair into build/layout, and
`make extracted` writes their extracted netlists with `selft=0` put back on every HBT and the dummies left
out. The longer runs are make targets outside CI, each into its own folder and each taking JOBS cores
(default 2): `make crossings` (each block's shortest bench at the crossed corners), `make selftest-ff-hot`
and `make selftest-ss-cold` (the chip bench's 10 mismatch samples at ff_hot and at ss_cold), `make
powercheck-mismatch` (the power check's 10 mismatch samples at tt), `make reading-mismatch` (30 samples of
the corrected reading at ff and -40 C), `make trip-point` (the whole self-test's trip point as a return
loss at tt) and `make accuracy` (each 61 GHz bench's integration settings against a fine reference).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, and the xschemrc |
| spice/ | the hand-written top `fumix`, `mixer`, `cm_ref`, `det_core` and `det_trap`, the sequencer's d_cosim wrapper, the project's inductor model |
| layout/ | draw.py, which draws the mixer diodes and det_pair from the kit's PCells, and wide_space.py, the check of the wide-line spacing rules |
| bench/ | one ngspice deck for each bench; bench/models/ holds the LO, antenna, coupler and board models |
| rtl/ | the sequencer, its d_cosim wrapper and the wrapper's C++ interface to d_cosim |
| signoff/ | fumix.toml, mixer_diodes.toml, det_pair.toml, the locked limits, and the list of open items |
| tests/cases/ | the configurations of the crossed-corner, accuracy, trip-point and production-reading runs |
| tests/faults/ | planted faults that signoff must catch, and the one that `make wide-space` must catch |
| doc/ | design_review.rst, design_notes.md and the layout plots mixer_diodes.png and det_pair.png |
