# Fumix

Fumix is a 61 GHz receive front end for a monostatic radar chip in IHP SG13G2, with a return-loss
self-test that a production tester reads without mm-wave probes. One npn13G2 base-emitter diode sits in
series between the LO and the antenna. It passes the LO out as the transmit signal and mixes the echo down
to baseband, so the receive path needs no coupler or circulator. A diode replica sets the baseband common
mode, and a two-stage Miller amplifier gives 30 dB at the BB_OUT pad. At the antenna port a 15 dB
dual-directional coupler (a bench model) feeds a forward and a reverse square-law detector, and a
preamplified StrongARM comparator, run by a small sequencer, decides whether the antenna's return loss is
better than 10 dB.

This is the second landing. Every block is a schematic at transistor level, the mixer diodes (Q3 and Q4)
are drawn and simulated extracted, and the front end has been run at the three corners and in the mismatch
runs. The return-loss comparator is trimmed with the LO off at every self-test. The detector pair's layout,
the real-number model, the logic's own bench and flow, and the datasheet are still to come (see
`signoff/pending`).

## Block diagram

```
 LO --[Cdc]--+--|>|--+--[Cdc]-- ANT ==[forward 15 dB]==[reverse 15 dB]== antenna
             |   Q3  |                  |                  |
            La      Lb                FWD_RF             REV_RF
             |       |                  |                  |
 VCM-[Rbias]-BB     VSS          detector + det_pair   detector + det_pair
  |          |                   (det_ref, divider)    (det_ref, dummy divider)
 Q4       bb_amp --> BB_OUT       FWD_OUT, FWD_REF      REV_OUT, REV_REF
             |                          |                  |
           BB_AC (Cext)           pwr_ref + comparator   comparator <-- TRIM[4:0]
                                         \                /               |
               CLK, RST_N, START ---> sequencer (d_cosim) ---> DONE, PASS, LO_EN
 IREF, BIAS[2:0] ---> bias ---> every branch current
```

Q3 and Q4 are one drawn cell, `mixer_diodes`, under the hand-written `mixer`. Both comparators are fired
through kit clock gates in the low half of the clock, and the sequencer clears both latches to a fail before
each decision.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| LO | in | 61 GHz LO, +3 dBm available from 50 ohm (on-chip RF port) |
| ANT | inout | antenna port: LO out, echo in (on-chip RF port) |
| FWD_RF, REV_RF | in | coupled ports of the self-test coupler, 50 ohm |
| FWD_OUT, FWD_REF, REV_OUT, REV_REF | out | detector outputs; a reading is REF - OUT |
| BB_OUT | out | baseband output, for 10 kohm in parallel with 5 pF |
| BB_AC | pad | feedback leg of the amplifier, external 10 uF to ground |
| IREF | in | 10 uA reference current |
| BIAS[2:0] | in | mixer bias, (code + 1) units of 25 uA; 3 is the default |
| CLK, RST_N, START | in | 100 MHz clock, reset, self-test start (rising edge) |
| DONE, PASS | out | self-test result, cleared within three cycles of START and held until the next START or reset |
| LO_EN | out | the self-test's request for the LO, high for the final decision only |

## Self-test

A rising START is sampled by CLK through two flops, so cycle 0 begins two to three cycles after the pin.
The LO must be off when the self-test starts.

| Cycle | Action |
|---|---|
| 0 | DONE and PASS cleared, both comparator latches cleared to a fail, trim at mid-scale (16) |
| 1 | power comparator fired with the LO off; a high PWR_OK ends the sequence with PASS = 0 |
| 2 to 6 | trim search of the return-loss comparator, one bit a cycle from the MSB, LO off |
| 7 | both latches cleared again; LO_EN rises on the falling edge |
| 8 | both comparators fired, 10 ns after LO_EN rose |
| 9 | DONE rises with PASS = PWR_OK and RL_OK; LO_EN falls |

DONE rises 11 cycles after the START pin, and the trim code holds until the next START. A tester that
reads the return loss itself takes each pair's difference with the LO on less its difference with the LO
off, which removes the detectors' static offset.

## Results

Every figure below is schematic-level, from one `signoff run signoff/fumix.toml` on a clean clone of
commit 1ed56ed (the CI run), on the netlists that `make netlist` writes and with the bench models of
`bench/models`. None is extracted or from a model yet. The reading error is the worst of the two load
phases that put the coupler's directivity at its extremes, over -40, 27 and 125 C at each corner.

| Row (the specification's) | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| LO-to-antenna insertion loss | at most 4 dB | 1.26 dB | 1.22 dB | 1.37 dB | mixer |
| Conversion loss, echo to BB node, 20 MHz | at most 15 dB | 8.4 dB | 9.4 dB | 7.0 dB | mixer |
| Amplifier gain | 28.5 to 31.5 dB | 29.99 dB | 30.03 dB | 29.76 dB | amp |
| Amplifier -3 dB bandwidth | at least 5 MHz | 23.5 MHz | 24.8 MHz | 20.2 MHz | amp |
| Amplifier phase margin | at least 55 deg | 70.8 deg | 73.3 deg | 71.0 deg | amp |
| Return-loss reading error, 10 dB load | within 2 dB | +1.55 dB | +1.59 dB | +1.54 dB | reading |
| Self-test passes a 20 dB load | 1 | 1 | 1 | 1 | chip |
| Self-test flags a 5 dB load | 1 | 1 | 1 | 1 | chip |
| Self-test, 10 mismatch samples at tt | every sample | 20 dB: 8 of 10; 5 dB: 10 of 10 | | | chip |
| Echo to BB_OUT (function) | at least 0 dB | +26.5 dB | +36.2 dB | +4.7 dB | chip |
| Power at 1.2 V, 27 C, LO excluded | at most 8 mW | 1.23 mW | | | chip |
| Reverse-detector offset, 3 sigma | within 10% | 9495% (out of reach) | | | detector |
| DSB noise figure at 1 MHz (stretch, estimate) | at most 18 dB | 39.6 dB | | | noise |

BB_OUT's level during the gain window is 0.15, 0.88 and 0.03 V at tt, ss_cold and ff_hot: BB is still
settling when Cext is switched in, so the gain is taken with the amplifier off its operating point, and its
row (`bb_out_level`) stands open. At ff_hot the LO-on BB level is 0.39 V matched and 0.35 V at BIAS = 0,
under the 0.40 V floor of its rows, although the amplifier still gives 29.8 dB with its input at 0.33 V
there (amp bench with its input moved, run by hand). The noise figure at tt is from a `signoff sim` run; in
the CI run the noise bench stalled at ss_cold, and it now runs at the mixer's reltol of 1e-4, which gave
38.5 dB at ss_cold in 3.5 CPU minutes (`signoff sim`, after the CI run). The reading bench trades accuracy
for time with a looser charge tolerance: a finer run at tt (11 CPU minutes against 3) read 0.12 dB lower.

CPU time of the runs in the CI run, one ngspice thread each on 8 cores:

| Bench | Runs | Time a run | All runs |
|---|---|---|---|
| chip | 13 (3 corners, 10 mismatch samples) | 28 to 31 min | 386 min |
| powercheck | 3 | 8.5 to 9 min | 26 min |
| detector | 90 (30 mismatch samples at each corner) | 10 to 32 s | 24 min |
| reading | 9 | 2.1 to 2.6 min | 21 min |
| mixer | 3 | 6.5 to 7 min | 20 min |
| noise | 3 | 3.5 min at reltol 1e-4 (one `signoff sim` run) | about 11 min |
| comparator | 3 | 14 s | 0.7 min |
| amp | 3 | 1 s | |
| coupler | 1 | under 1 s | |

The whole `signoff run` took 71 minutes. In the chip bench, the 20 dB transient at tt took 1,127 s for 75
ns: 152,000 time points, 2.0 a picosecond while the LO runs, at 2.9 ms a Newton iteration and 7.4 ms a
point. A chip run is well over the 8 CPU minutes that the plan budgeted; the design notes say what was cut.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with XSPICE, xschem, Verilator and GNU
make, `signoff`, the project's sign-off command (which runs KLayout, Magic and netgen), and a Python with
the klayout module named by `PYTHON_EXE` for `make layout`. `signoff run` judges every row of
`signoff/fumix.toml`, `signoff/mixer_diodes.toml` and `signoff/det_pair.toml`; its last line is the
verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends in SIGNOFF
OPEN.

```
make demo     # the whole front end at tt: self-test verdicts, then the receive gain and power
make check    # netlists, sequencer, layout and extraction from source, signoff run on each configuration, the open items
```

`make check` is what `.ci/run` calls. `make BENCH` (mixer, amp, detector, reading, comparator, coupler,
chip, receive, noise, powercheck) runs one bench at tt while designing. `make layout` draws the mixer
diodes into build/layout, and `make extracted` writes their extracted netlist with `selft=0` put back on
every HBT. Three longer runs are make targets outside CI, each into its own folder: `make crossings` (each
block's shortest bench at the crossed corners), `make selftest-ff-hot` (the chip bench's 10 mismatch
samples at ff_hot) and `make accuracy` (each 61 GHz bench's integration settings against a fine
reference).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, and the xschemrc |
| spice/ | the hand-written top `fumix`, `mixer` and `cm_ref`, the sequencer's d_cosim wrapper, the project's inductor model |
| layout/ | draw.py, which draws the mixer diodes from the kit's PCells |
| bench/ | one ngspice deck for each bench; bench/models/ holds the LO, antenna, coupler and board models |
| rtl/ | the sequencer and its d_cosim wrapper |
| signoff/ | fumix.toml, mixer_diodes.toml, det_pair.toml, the locked limits, and the list of open items |
| tests/cases/ | the configurations of the crossed-corner and accuracy runs |
| tests/faults/ | planted faults that signoff must catch |
| doc/ | design_review.rst, design_notes.md and the layout plot mixer_diodes.png |
