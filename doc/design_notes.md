# Design notes

Each failure we met on the way to the first working front end, with its cause and the fix. Figures are
schematic-level, from the bench named, at tt unless a corner is given.

## Bench models

**The antenna load stalled the transient.** The load's phase line was 4.5 fs long at phase 0, and ngspice
never steps further than a transmission line's delay, so a 3 ns run did not finish in a minute. The line is
now one wavelength longer than the phase asked for, which keeps the phase at 61 GHz and lets the step grow
to 1 ps.

**One pi cell made a poor coupler.** As a single lumped pi cell, each 15 dB section lost 0.43 dB and the pair
had 23 dB of directivity. The cell's series current is larger than a line's by up to the square root of two,
and the line loss unbalanced the two modes. Each section is now four cells, and the odd-mode length is
trimmed by 0.06% so that the loss leaves exactly 30 dB of directivity (coupler bench). The pair then loses
0.75 dB at Q = 30. The plan's 0.57 dB assumed 4.34/Q for a section, which is less than the 0.23 dB of
ohmic loss that a quarter-wave line of Q = 30 has, so the reading carries 0.18 dB more through-path error
than budgeted.

## Mixer and bias

**The mixer bench took 6.5 CPU minutes.** Each PSP transistor costs about 9 us and each kit resistor,
an r3_cmc model, about as much, per Newton iteration, and the bias cell had one transistor for each 25 uA
unit. Units now share one device for each code bit (the mixer branch has no matching role), the LO transient
uses 1 ps steps with the default reltol, and the bench runs in about 3 CPU minutes. Gear at 16 points per LO
period damps the LO by about 0.1 dB, so il_db reads that much high.

**The power threshold rose with temperature.** An rsil threshold resistor (+3100 ppm/K) put the power
check's trip point at 7.3 mV at ff_hot, where the forward detector reads about 8 mV, while the readings fall
about threefold from -40 to 125 C. The threshold resistor is now rhigh (-2300 ppm/K), and the trip point is
5.5, 4.2 and 2.7 mV at ss_cold, tt and ff_hot (comparator bench).

**The mixer bench stalled at ss_cold.** Every transient stopped near 4.4 ns with "timestep too small", first
in Q4's self-heating node and, with that removed, at the supply. Gear at the default reltol of 1e-3 takes a
step there that it can't recover from; trap, or gear at 1e-4, runs through. The mixer bench uses gear at 1e-4.
The noise bench, which runs the same mixer, stalled the same way in the CI run, and now uses 1e-4 too.
Q3 and Q4 also run without a thermal node, like the detector units: they dissipate about 0.1 mW each,
which heats them by about 0.2 K, and the VBIC thermal node stalls in the cold.

**BB sat under the 0.40 V floor at ff_hot (0.391 V matched, 0.349 V at BIAS = 0).** Two attempts on the
schematic, both with the mixer bench at ff_hot. Halving Q3's and Q4's units to Nx = 5 raised Vbe but made
the LO swing on the junction larger, so BB fell to 0.25 V matched and 0.19 V at BIAS = 0, with il_db 2.5 dB.
An Rbias of about 150 ohm instead of 2 kohm pulled BB toward VCM: 0.402 V matched but still 0.351 V at
BIAS = 0, because at 25 uA and 125 C VCM itself is low (ss_cold moved by under 10 mV). Neither was kept.
The drawn diodes settled it: extracted, BB sits at 0.443 V matched and 0.404 V at BIAS = 0 at ff_hot
(drawn core, below), since the wiring capacitance on A and B lowers the LO swing on the junction.

## Baseband amplifier

**Too little bandwidth.** The first cut had a GBW of 93 MHz and a closed-loop bandwidth of 3.9 MHz, from a
40 uA tail and a large driver whose gate-drain capacitance added to Cc. A 100 uA tail and a smaller Cc gave
427 MHz.

**Gain fell at a 0.90 V input at ss_cold (26 dB).** At 1.08 V the first stage's output sits one Vsg below VDD,
about 0.58 V, which left the input device with 0.1 V of Vds. An NMOS follower between the first stage and the
driver lifts that node. The first follower was too narrow (0.43 V of Vgs pushed the mirror into triode), so it
is now 160u/0.5u in weak inversion.

**Gain 28.9 dB.** The open-loop gain is only about 49 dB, since the lv devices have an Early voltage of about
3 V even at 4 um and the pad load is 10 kohm. 1 + Rf/Rg is therefore 36.7 rather than 31.6, which gives
30.0 dB at 100 kHz.

**Phase margin 41 deg** with a 6 um cmim for Cc; 10 um by 10 um gives 70 deg.

**Mirror banks as separate units.** The tail and the two sinks were 32 unit transistors, which cost the chip
bench time and bought no matching. They are now three multi-finger devices with the same ratios.

## Detectors

**det_ref's loop had positive feedback.** The bleed from DREF into a resistive return moved the replica's own
return, so the loop read +2 dB at 180 deg. A second loop now holds the return (VRET) to a fixed reference, and
the replica returns to that reference.

**The anode settled slowly (1.2 ns).** 0.3 pF of RF grounding on the anode was too much. A series LC trap
resonant at 61 GHz now grounds the anode for RF with only 0.1 pF at baseband.

**OUT had a slow tail.** The distributed capacitance of a 100 kohm rsil divider was the cause. The divider is
now 20 kohm.

**Square-law error -0.32 dB.** The feed was cut from 1.97 to 1.52 kohm, so R I0 is 0.34 n kT/q instead of 0.41,
which also offsets the follower's compression.

**The readings depended on the integrator.** Gear at reltol = 1e-3 read 13% low against a 0.25 ps, 1e-5
reference. The detector bench runs trap at 1e-4, and the reading bench gear at 1e-4, both within 1%. A later
check of the reading bench on a 4 ns probe found its outputs 9 to 12% low (see below).

**A mismatch sample was voided.** Its offset exceeded its signal, and the law error took the log of a
negative number. The law error and follower gain are now taken net of the zero-input offset.

**Follower units cut from 64 to 16 for the chip bench.** See the chip bench below. The follower now rests at
0.114 V (target 0.12 V) with a gain of 0.87 (target 0.9), and its offset is twice as large.

**The divider was ten unit resistors.** Each kit resistor costs a transistor's time in the chip bench, so the
nine lower units are one track, lengthened for the eight contacts it lacks, which keeps the ratio at 0.1000.

**The follower sink was in triode at ff_hot.** With 16 follower units at 2 uA and a 40u/2u sink, OUT rested at
0.103 V at ff_hot, under the sink's saturation voltage (0.20 V in the PSP model), and the follower gain was 0.77
there (detector bench, ff_hot). The RF node already returns to VRET at about 0.165 V, and VRET can't rise much
further, because det_ref's pass device and replica source sit only 17 mV above their saturation voltage at
ss_cold. The followers are now Nx = 8 units, which lowers their Vbe by about 70 mV at ff_hot, and OUT rests at
0.178, 0.191 and 0.197 V (ss_cold, tt, ff_hot), 31 mV above the sink's saturation voltage at ff_hot (6.5 mV in
the worst of 30 mismatch samples with 16 followers). Nx costs no simulation time, and the kit draws each
instance's mismatch whatever its Nx.

**The sink ran at 47 uA, not 32 uA.** The kit's lv NMOS gives a single 40 um finger 6.4 times the current of a
10 um one at the same bias, so the 4:1 mirror ran 47 uA at tt and 53 uA at ss_cold. The sink and the bias diode
are now both made of 10 um fingers (80u in 8 and 20u in 2), and the sink carries 32 uA.

**The detector bench read the follower before it had settled.** With the sink saturated, the output settles
with a time constant of about 0.5 ns, and the 2 ns transients, averaged from 1.5 ns, read the follower gain
low. In a probe at ff_hot the gain read 0.84 averaged from 1.5 ns, 0.88 from 2.5 ns and 0.89 from 3.5 ns (0.87,
0.90 and 0.90 at tt). Each transient now runs 3 ns and averages the last 30 periods. The follower gain is 0.90,
0.89 and 0.88 at ss_cold, tt and ff_hot, and 0.872 to 0.879 over 30 mismatch samples at ff_hot.

**The offset at the comparator's input did not fit the trim.** The trim spans 32 LSB of about 0.3 mV, so 4 sigma
of the untrimmed offset at the comparator's input must stay under 4.8 mV. That offset is the reverse pair's,
a tenth of the forward pair's and the comparator's own (0.3 mV). Mismatch runs of the detector bench at ff_hot
(30 samples each) gave:

| Follower units | Pair offset sigma | At the comparator's input | 4 sigma |
|---|---|---|---|
| 16 | 1.23 mV | 1.27 mV | 5.1 mV |
| 24 | 0.82 mV | 0.87 mV | 3.5 mV |

So each path now has 24 follower units, which adds 32 HBTs to the chip (160 detector units instead of 128).
With 16 diode units at tt the sigma is 0.64 mV (30 samples).

**Eight diode units expanded the square law.** Halving the diode array, with the feed doubled and a 4 um cmim in
place of the missing junction capacitance, read the law at +0.47 dB at tt and +0.49 dB at ff_hot, against
-0.09 and +0.06 dB with 16 units. The feed length moved it little (+0.50 to +0.67 dB from 220 to 680 um), and
without the cmim the port return loss fell to 6 dB. The cause was not found, so the diode array stays at 16
units and the chip keeps those 64 HBTs.

**The offset row stays out of reach.** rev_offset divides each sample's zero-input offset by that sample's own
-26 dBm reading, which an offset of the opposite sign brings near zero, so its 3 sigma swings by orders of
magnitude between designs that differ little. The detector bench now also prints offset_nominal_pct, the same
offset against the sample's -26 dBm signal net of the offset. Three attempts were recorded, each with 30
samples at tt:

| Attempt | Design | rev_offset, 3 sigma | Mean, sigma | Offset sigma | offset_nominal_pct sigma |
|---|---|---|---|---|---|
| 1 | 16 follower units (first landing) | 9495% | | 0.90 mV | |
| 2 | 64 follower units of Nx = 8 at 0.5 uA | 4607% | 230%, 1459% | 0.54 mV | 66% |
| 3 | 24 follower units, a match that raises the junction's amplitude 1.31 times | -274% | -36%, 79% | 0.64 mV | 36% |
| kept | 24 follower units of Nx = 8 at 1.3 uA | -458908% | -26172%, 144245% | 0.64 mV | 66% |

Attempt 2 adds 80 HBTs to each pair and still leaves the offset at about half the -26 dBm signal, since the
diodes' share (0.27 mV) then dominates. It was reverted. Attempt 3 terminates the RF node in a 2.6 kohm rppd,
returns the diodes' DC through the shunt inductor to VRET, and steps the match up so that the junction sees
1.31 times the amplitude (port return loss 28 dB, -26 dBm reading 1.83 mV instead of 0.97 mV at tt). It is the
best of the three against the row, but the row is still missed about 27 times over. Used on the reverse path
alone it would read 2.8 dB high in the reading row, whose ratio assumes identical cells, and used on both
paths it would drive the forward diode to x = 5.2 at -15 dBm and -40 C, past the range of the linearised feed.
It was reverted, and the product keeps the 24-unit followers of the trim budget.

**The reading with the LO-off subtraction.** The reading bench now takes each pair's LO-off reading from the
operating point, prints the reading corrected as the tester reads it (rl_corrected_error_db, the larger error
of the same two load phases) and the untrimmed offset that the return-loss comparator sees from both pairs
(cmp_offset_mv). Without mismatch the correction changes nothing, and the reading error is 0.87 to 1.68 dB
over the three corners and -40, 27 and 125 C (worst at ss_cold and 125 C). In 10 mismatch samples at tt the
corrected error was 0.96 to 2.25 dB (mean 1.48 dB, sigma 0.44 dB), and two samples read 2.00 and 2.25 dB, so
the row rl_reading_corrected fails. cmp_offset_mv had a sigma of 0.60 mV in the same samples.

The subtraction leaves each pair's responsivity mismatch. The net -16 dBm reading varies with sigma 6.5% a
pair in 30 samples of the detector bench, about 0.4 dB in the ratio, on top of a reading that sits 1.4 dB high
at tt. Each pair's rest current is set by the feed voltage (about 9 mV) against det_ref's replica of four
units and its input pair of two units a side, whose HBT mismatch is of the order of 2 mV, which is the likely
source. Centring the reading, or a replica and input pair with more units, would close the row. Neither was
done.

**A mismatch sample of the reading bench was voided.** In sample 6 the reverse pair's offset (-1.15 mV) exceeded
its signal in one load phase, the uncorrected reading took the log of a negative number, and ngspice's error
voided the run, corrected figure included. The uncorrected reading is now left unprinted, with a message,
when a reverse reading is not positive. Without mismatch it is always printed.

**The reading bench reads high against a fine reference.** On a 4 ns probe at tt, averaged over its last ns,
gear at 1 ps read the forward output 9% and the reverse output 12% below trap at reltol 1e-4 with a 0.25 ps
step. The reading error then reads 0.14 dB high in the load phase of the larger error (1.55 against 1.41 dB)
and 0.35 dB high in the other (-0.16 against -0.51 dB), so the rl_reading row is judged a little
pessimistically. The detector bench's trap at 1 ps reads the -26 dBm output 1.8% high, and a 2 ps step gave
the same figures in the same CPU time, which suggests that the error control keeps the step under 2 ps.

**CPU of the two benches.** A detector bench run took 18 to 34 CPU seconds (ff_hot to tt) on the shared
machine, against 16 to 19 s for the first landing's 2 ns transients. A reading run took 95 to 117 CPU
seconds.

**det_ref did not settle before the self-test fired.** When the LO starts, the forward sense path draws
about 7 uA more at tt and 16 uA more at ss_cold. Both loops crossed over at 2 to 4 MHz against 11.5 pF on
DREF and 12 pF on VRET, 9.6 pF of which sat across the two nodes, and the VRET loop had only 26 dB of gain,
so DREF - VRET also settled 5.6 mV below its target. In a 60 ns run of the reading bench at tt the forward
reading went 10.07 mV at 5 ns, 9.72 at 10 ns and 8.92 at 40 ns, and it was still moving at 58 ns, so every
bench read the detectors on a drifting node and the self-test fired 11% above the settled forward reading.
The DREF loop now holds DREF - VRET, because the replica string returns to VRET, and the VRET loop only sets
VRET's level for the follower sinks, so its static error no longer reaches the reading. The cross capacitor
is gone (DREF 0.2 pF and VRET 1 pF, beside each detector's own return capacitor), a 70 uA rppd bleed gives
the pass device (48u/0.3u) and the shunt (40u/0.3u) their gm, the tails carry 15 and 20 uA with short
mirrors, and the Miller capacitors (13 and 14 um) have nulling resistors of 5.2 and 5.8 kohm. In the same
60 ns run the forward reading is now 10.10 mV at 5 ns, 10.31 at 8 ns and 10.34 from 10 ns on. A probe of one
forward path alone (bias, 50 ohm source at -13.8 dBm, pad, detector, det_core, det_ref, divider, 120 ns at
2 ps) put it within 0.10, 0.21 and 0.40% of its final value at 8 ns at tt, ss_cold and ff_hot, with an
overshoot under 0.3% after 10 ns. The loops' phase margins are 70.7, 76.4 and 63.0 deg (DREF) and 70.7,
76.7 and 63.7 deg (VRET), and the two det_refs draw 0.23 mW more at tt.

**The first fast det_ref had 40 deg of margin.** DREF also sees both anodes, about 1 pF each, through their
1.5 kohm feeds, so the gain from the pass device's gate to DREF fell between 20 and 70 MHz, and a 0.7 mS pass
device could not split the poles. The bleed takes the pass device to about 1.3 mS, and nulling resistors of a
few times 1/gm move the Miller zero into the left half plane near the crossover, which gained 10 to 25 deg.

**A current-source bleed broke an operating point.** With an NMOS mirror from DREF into VRET the two nodes
had no resistive path in the DC solution, and mismatch sample 8 of the reading bench failed its operating
point (gmin and source stepping both failed). The bleed is an rppd resistor again, and the sample converges.

**The settled reading spread more under mismatch.** With the sag gone the corrected reading reached 2.02 dB in
one of 10 samples. The spread of DREF - VRET came mostly from the HBTs' per-instance area (10% sigma a unit),
about 2.6 mV from an input pair of two units a side and 1.3 mV from a four-unit replica. Four units a side and
an eight-unit replica at 2.5 uA take it from 3.5 mV (20 samples) to 2.3 mV (50 samples), and the corrected
reading is 0.97 to 1.55 dB over the 10 samples at tt (reading bench, before the follower and divider change).

**VRET moved with the return reference's own source.** That source sat at about 0.9 V of drain voltage, where
the replica source had about 0.2 V, so VRET first rose 13 mV at ss_cold and left the replica source 5 mV from
triode. A 4 um wide PMOS bias mirror (about 30 mV of headroom at ss_cold) and RER at 224 um put VRET at 165 to
173 mV in the detector bench.

**The detector bench reads det_ref's recovery.** Its -16 dBm window (4 to 4.5 ns) falls about 4% below the
settled reading, so law_error_db reads 0.1 to 0.26 dB low (-0.30, -0.40 and -0.19 dB at 4 ns against -0.04,
-0.16 and +0.07 dB at 10 ns). Not changed: a window at 8 ns nearly doubles a run (33 to 60 s at tt), about 40
CPU minutes over the bench's 93 runs, and no row reads the law error.

## Comparator

**Decisions alternated at ff_hot.** Within 0.5 mV the output flipped on every firing, because the NOR latch
loaded the StrongARM's two outputs differently for each stored state. Matched inverters now drive a NAND
latch.

**Too little preamplifier gain (5 to 8).** The input devices were not in weak inversion. Wider 2.5 um devices
and 104 kohm loads give 19 at tt.

**Offset 0.355 mV sigma.** Larger input devices and loads bring it to 0.284 mV (10 samples). A larger latch
input was tried and reverted: its kickback shifted the trip point by -0.3 mV.

**The preamplifier settled in 26 ns.** The 300u/2.5u pairs and 104 kohm loads above gave a time constant of
about 26 ns, so a decision taken half a cycle after a trim step still saw the previous code (design review,
findings 17 and 25). The cell was redesigned around the trim: the trim DAC takes the offset, so the pairs no
longer need to be large, and the preamplifier must settle with a time constant of 1.5 ns or less.

**NMOS loads on the common mode could not give a gain of 10.** A first cut kept the double pair into NMOS
loads whose gates sit on the common mode, with shorter devices. Each output node carries the drains of two
input devices, and with the lv devices' Early voltage of a few volts the output resistance alone held the gain
to 9 to 13, and to 4 or 5 at a time constant near 1 ns (AC probe of the preamplifier at tt, ss_cold and
ff_hot). The preamplifier is now a folded cascode. The pairs drain into NMOS sinks at about 0.2 V, and NMOS
cascodes carry the signal to X and Y, which see only the cascode, a PMOS load whose gate is on the common
mode, an rppd to the common-mode node and the small StrongARM input.

**The first folded cascode gave a gain of 7 at 1.7 ns.** Its cascodes carried 10 to 30 uA, so the fold nodes,
which hold the input drains' capacitance, had a pole close to the output's (AC probe at tt). The pairs now run
near weak inversion at 60 uA a device (96u/0.25u), each cascode carries about 80 uA, and the load resistor
sets a gain of 12 to 14 at 1.1 to 1.35 ns (comparator bench at each corner).

**The trim step was 0.32 mV at tt.** The DAC's half-LSB fingers were sized for the first, smaller tails
(comparator bench at tt). The fingers mirror IBIAS like the tails, so with the pairs near weak inversion the
input-referred step roughly follows kT/q. With the final pairs and 0.5u/6.5u fingers it is 0.17, 0.21 and 0.26
mV at ss_cold, tt and ff_hot, and 32 steps span 5.4 mV at ss_cold, where the range is smallest.

**The comparator's own offset was about 2 mV sigma.** In the first mismatch run (comparator bench, 10 samples
at tt) the mid-scale trip point spread from -5 to +3 mV, twice the detector pairs' offset that the trim is
sized for. A DC probe of the preamplifier alone, with mismatch in one group of devices at a time, put about as
much on the input pairs, the loads and the cascodes, and less on the sinks. The kit's 2 nm length mismatch is
absolute, so the 0.25 um pairs and 0.3 um cascodes lost as much to it as to their threshold mismatch, and a
cascode's threshold mismatch moves its fold node against the pairs' output conductance. The pairs are now
384u/0.5u, the cascodes 40u/0.6u and the loads 24u/0.6u. To keep the speed, the tails went to 240 uA and the
load resistor down to about 9 kohm, and the StrongARM's input pair grew to 3u/0.4u, since its offset is
divided by a gain of only 10 to 13. The preamplifier is now at 0.65 mV sigma (DC probe, 40 samples), of which
the loads take 0.36 mV, the pairs 0.29 mV, the cascodes 0.20 mV and the sinks 0.16 mV (30 samples each), and
the whole comparator at 1.1 mV sigma (comparator bench with the final DAC, 10 samples at tt, where the
preamplifier's zero crossing alone spread by 0.93 mV). That is still as large as the detector pairs' offset.
If the comparator's part is the same at every corner, the trim spans 4 sigma of the two together at ff_hot and
tt, because its step follows temperature (8.2 mV against 6.6 mV, and 6.6 against 6.1 mV), but falls short at
ss_cold (5.4 against 5.6 mV). The pairs' input capacitance is now about 0.96 pF a pin, which the detector
followers (about 1 kohm) and the divider tap (about 1.8 kohm) drive in 1 to 2 ns, an estimate from their
netlists. A further halving of the offset would need about four times the area in the loads and cascodes,
which the 1.5 ns time constant does not leave room for.

**A code step was still more than a step off 5 ns later.** The first DAC switched each bit's PMOS source on
and off into FY, with a fixed source of 15.5 steps on FX. A source that is switched off falls into triode, and
switching it back on moves its gate charge, and its drain's, through the shared IBIAS node and the fold node,
which we take to be the slow part. From code 15 to 16, X - Y was 1.4 steps off 5 ns later behind 20 kohm, and
4 steps off behind 1 kohm (trim step probe at tt). Each bit now steers its current to FY when set and to FX
when clear, through NMOS switches driven by TRIM and by a small inverter, so the sources stay saturated and
both paths sit at a fold node. The steering also gives the half-step offset by itself, since FY - FX is (2
code - 31) fingers. A PMOS switch to FX, driven by TRIM alone, was tried first: it saves the inverters, but
its path sits a threshold above the fold node, and a bit that turns off must charge that difference with its
own current, which left 0.4 to 0.7 step of error 5 ns after a step from 16 to 8. With the inverters the error
5 ns after a step of eight codes is 0.2 to 0.34 step with sources of 1 kohm, and 1.0 to 1.2 steps behind 20
kohm, where the input coupling of the next entry dominates.

**A step on B moves the A inputs behind 20 kohm.** Not fixed. A step of the B pair moves the fold nodes by
about 3 mV, and the input pairs' gate-drain capacitance carries about a tenth of that onto the A gates. Behind
the 20 kohm and 130 fF that the comparator bench gives the A inputs, with the pairs' 0.96 pF, that disturbance
(0.24 to 0.29 mV, against an input step of 2 mV) decays with about 20 ns, so X - Y is only 85 to 87% of the
way 5 ns after a step and 91 to 92% after 20 ns (step probe with the bench's source at each corner). The
bench's gain and time constant carry it: its gain is 8% below a probe with stiff inputs. A trim step reaches
the fold nodes the same way, so a search behind 20 kohm sees about 15% of a large code change late. The
detector outputs that drive these pins are emitter followers of about 1 kohm and a divider tap of about 1.8
kohm (estimates from their netlists), which would settle the disturbance in 1 to 2 ns, but that has not been
simulated here. Smaller pairs or stronger cascodes would cut it, at the cost of offset or of the output node's
capacitance.

**The power threshold fell to 2.3 mV at ff_hot.** With the new preamplifier, the rhigh threshold resistor
(-2300 ppm/K, and low at bcs) put the power trip point at 5.1, 3.6 and 2.3 mV at ss_cold, tt and ff_hot, under
the 2.5 mV floor at ff_hot (comparator bench). The forward readings fall with temperature, about 14 mV at tt
nominal and a tenth of that with the LO 10 dB low, so a threshold that falls faster than they do moves toward
the low LO's reading. The threshold resistor is now an rppd of about 500 ohm, nearly flat in temperature, and
the trip point is 5.5, 5.1 and 4.7 mV. The readings' midpoint would be about 7.7 mV at tt, but the row caps
the trip point at 6 mV, so we sit near that cap with some room for the res corners. The power instance has no
trim, so its own offset (0.84 mV sigma in the 10 samples above) adds to the forward pair's. At tt the trip
point sits about 3.7 mV above a 10 dB low LO's reading, about 2.8 sigma of the two together, short of the
three sigmas that the plan asks for.

**A latch that powered up as a pass.** The old cell's SR latch relied on an .ic, which the sign-off drops
(design review, finding 18). The Q gate is now an AOI with a CLR input, so a clear sets OUT to 0, and a
StrongARM that never regenerates leaves both of its skewed inverters high and the latch as it was, a fail
after a clear. The cell has no .ic.

**The trim spanned only 1.9 sigma either side at ss_cold.** Thirty-two steps covered 5.4 mV at ss_cold,
four sigma of the detector pairs' offset alone, while the comparator adds about 1.1 mV sigma of its own, so a
few percent of parts would have pinned the trim. The DAC now has seven bits: two more steering bits of 32 and
64 fingers, in the same style as the others, so FY - FX is (2 code - 127) fingers and mid-scale is 64. A
sixth bit would not do, because the step follows kT. At today's step six bits span 10.75 mV at ss_cold, and a
coarser step breaks the 0.3 mV limit at ff_hot. The extra current takes about 10 uA from each cascode (124
to 114 uA at tt), and the time constant rose by 0.03 ns at ff_hot, so the fold devices stay as they were.

**A 32-code trial was still a step off when it fired.** A probe of the seven-bit DAC behind 1 kohm sources
showed how far the preamplifier's output was from its final value 5 ns after a trial step. A step of 32
codes was 0.92 to 1.06 steps off at the three corners, 16 codes 0.48 to 0.66 and 8 codes about 0.23. A
search that decides each bit 5 ns after writing it can therefore end about 1.4 steps from the null rather
than half a step. The error scales with the voltage of the step, so we made the step finer instead of the
cycle longer. The DAC fingers are now 10.4 um long (6.5 um before), which gives 0.128, 0.105 and 0.160 mV a
step at tt, ss_cold and ff_hot and a span of 16.4, 13.5 and 20.5 mV (comparator bench). A residue of 1.4
steps is then 0.15 to 0.22 mV, against 0.44 to 0.55 mV of return-loss margin at the pins with the 20 dB load
and the LO 3 dB low over the three corners (power-check bench, CI run of b852abd). A time constant near 1.0 ns would have fixed it at the source, but
halving the input pairs (192u/0.5u) took it only to 1.21 ns and cost 15% of the gain at tt, which leaves
ff_hot under 10.

**The power comparator needed a trim of its own.** Between an LO 3 dB low and one 10 dB low the forward
reading changes by 0.4 of its nominal value, which is about 2.5 times the forward pair's and the comparator's
offset sigma together, so no fixed threshold passes one and rejects the other by three sigma. The power
instance now takes its own seven-bit code. pwr_ref has three levels, selected by REF_EN and REF_HIGH from the
sequencer: zero while the power trim is searched with the LO off (VTH_P switched onto VTH_N, so no DC current
flows through a switch), 2.8 mV at tt for the final decision, and 4.8 mV at tt for the check before any trim.
The levels come from a 10 uA copy of the bias through a two-tap rppd chain above the 20 kohm common-mode
resistor. The check's level must stand three sigma of the untrimmed offset above zero (about 1.3 mV sigma at
ff_hot), and it reads 4.80, 5.15 and 4.43 mV at tt, ss_cold and ff_hot.

**The zero level had not settled when the power comparator fired.** The first pwr_ref left 0.027 mV 5 ns
after REF_EN fell at tt. Each switch's channel charge moved the threshold's common mode, which returns only
through 20 kohm with a time constant of about 40 ns, and that drift drove current through the zero switch.
A wider switch did not help, because its charge grows as its resistance falls. A 2 pF MIM capacitor on
VTH_N cut the drift about fourfold, and at ss_cold the zero switch went to 4 um and the series switches to
8 um, after which every level change settles to 0.007 mV or less in 5 ns at every corner. A REF_HIGH edge
still kicks the threshold by about 1.3 mV for about 1 ns even with REF_EN low, so the sequencer changes
REF_HIGH only at a rising edge, 5 ns or more before a firing.

**The bench took 75 CPU seconds.** Its transients were given a 20 ps first argument, which ngspice also takes
as the maximum step. The bench now steps at most 0.5 ns, uses KLU, finds the trim steps from DC sweeps of the
preamplifier's zero crossing, and bisects the decision trip points within 1.5 mV of those crossings, in 21 to
30 CPU seconds a corner.

## Sequencer

**The first START after reset was lost.** With the START synchroniser reset to ones, a START in the first
cycles after reset was swallowed. Those two flops have no reset now, so a START held across reset still does
not launch a sequence.

**Outputs were unknown until the first clock.** The synchronised reset is gated with RST_N, so DONE and PASS
clear at time zero.

**Icarus through d_cosim.** The Icarus bridge reports its port counts only after elaboration, so ngspice
warns of mismatched counts at set-up, which the sign-off counts as an error, and a VVP simulation can't be
restarted after a reset, which the chip bench needs for its second load. The sequencer now runs as a
Verilator library, which has neither problem. It was first built by ngspice's vlnggen; that script's shim
frees the Verilator context at the end of its set-up and leaves the model pointing at it, so the library is
now built from our own interface, `rtl/sequencer_cosim.cpp`, which keeps each context as long as its model
(see the receive bench's crash below).

**The chip run was far over its CPU budget.** A 10 ns probe of the whole front end took 306 CPU seconds,
about 2.4 time points a picosecond at 5 ms each, with about 150 HBTs, 170 MOS and 50 kit resistors (an r3_cmc
model each). XSPICE devices force ngspice's trtol to 1, which alone costs 1.5 times the points, and it can't
be set back. The fixes, in the order they were made: 16 follower units instead of 64 in each detector path,
the divider as two resistors, merged mirror banks, a charge tolerance of 1e-11 C (LTE steps only), the KLU
solver, and an LO and echo that run only while a comparator or the conversion-gain window reads them. In
the 5 dB transient the LO runs for 12 ns before each comparator fires. The keyed sources stop on a whole
period, through a second source in antiphase, so no step is left in the waveform. The chip run is still
above the 8-minute budget: 28 to 31 CPU minutes in the CI run, which took 71 minutes on 8 cores.

**Control-mode comparisons were redirections.** In an ngspice .control block, `<` and `>` redirect a
command's input and output, so `let pass = (a < b)` failed and `if x > y` wrote a file and was always true.
The decks use `lt`, `gt` and `and`.

**The keyed LO stopped before the decision was latched.** In the 5 dB transient the LO first stopped 2 ns
after each comparator fired. In the chip the StrongARM regenerates slowly, and two mismatch samples then
missed the 5 dB flag although their inputs had 1.4 and 2.1 mV of margin. The LO now runs until the sequencer
has latched the decision, one cycle after firing.

**BB_OUT sits near its lower rail in the chip bench.** Cext is switched in 16 ns after the LO starts, when
BB has not quite settled, and the amplifier multiplies the remaining drift by 36: BB_OUT read 0.15 V at tt.
Not fixed yet; the row `bb_out_level` stands open.

**A slow latch decision at ss_cold.** In an earlier version of the chip bench, whose LO started 8 ns before
the power comparator fired, the self-test failed the 20 dB load at ss_cold. The preamplifier gave +18 mV,
of the right sign, but 1 ns after firing the StrongARM's outputs were still at 0.33 and 0.49 V. With the
final bench (LO from 2 ns, held until each decision is latched) the 20 dB load passes at ss_cold in the CI
run, so the cause was not found. The preamplifier behind it settled in about 26 ns, which we now take as
the likely cause (see the comparator's notes).

**Two instances of the sequencer library crashed ngspice.** Two chips in one run (one for each load) loaded
the same Verilator library twice, and the second instance segfaulted. The chip bench has one chip and one
transient for each load.

**The top-plate hold rang and crept.** The receive bench first held Cext's top plate at a low-passed BB for
5 ns and then at a low-passed copy of the amplifier's inverting input until 12 ns. At tt BB_OUT came out at
0.11 V in the window with a residue of 6 mV, and the tone read 10 dB. The amplifier slews BB_OUT at about
35 mV/ns, so it had not settled when the second hold began, and a top plate that follows the inverting input
makes the loop unity gain at DC with a zero near 0.027/tau, which settles in about 37 tau. Each phase was
still moving when the hold let go, and the amplifier then railed (probe of bb_amp with the hold, tt). The
bench now holds BB itself at its LO-on level, measured by a short LO-on run of the same corner and sample,
through the operating point and the LO's first nanoseconds. The operating point then charges Cext exactly to the
inverting input, with no current in Rg, and BB_OUT starts where it settles: 0.546 V, 19.4 dB and a residue
of 0.95 mV at tt (receive bench, gear at 1 ps).

**A residue of 3.8 mV at ff_hot.** With BB's level taken from 4 to 5 ns and let go at 4 ns, BB still moved by
about 1 mV after the release, which the amplifier carries 36.7 times and then settles with its 8 ns time
constant. The residue peaked at the window's start, 3.8 mV at ff_hot (receive bench at 1.25 ps; 0.5 mV at
ss_cold and 1.1 mV at tt). Taking the level from 6 to 8 ns and letting go at 7 ns left 3.3 mV at ff_hot,
again largest at the window's start (receive bench at 1.5 ps).

A hand run of the same deck at ff_hot with BB_OUT, BB and the amplifier's nodes written out showed two
causes, neither of them a slow drift. First, the hard hold shorted the LO ripple on BB (4.4 mV at 61 GHz),
and when it let go the ripple built up over about a nanosecond and lifted BB's mean by 3.4 mV for that
time. Second, and larger, the echo's 20 MHz tone started at BB near its negative peak. The amplifier's
closed-loop bandwidth is 20 MHz at ff_hot, so a tone started at its peak sets off a transient that rose
to 21 mV at BB_OUT 12 ns after the start and had decayed to 3.5 mV when the window opened. BB itself was
flat to 0.05 mV from 12 ns on.

The hold now switches from 1 uohm to 100 ohm at 3 ns, so the ripple builds up while BB is still held
(`bb_lo_on` in the board models). That brought the residue to 2.6 mV at ff_hot (hand run at 1.5 ps). For
the tone, a probe of bb_amp alone, driven by the measured BB level and tone started at different phases,
gave the residue 25 to 30 ns after the start at each corner. Started 128 to 138 degrees into its cycle,
the tone left at most 1.3 mV 25 ns later at all three corners, against 3.3 to 3.7 mV for the phase the
bench had. The echo now starts 55 degrees back in its wave (`echo_phase` of the antenna model, built as a
delay of 2.5 ps), which puts the tone at BB about 130 degrees into its cycle at the start, and the window
opens 25 ns after the echo instead of 30. The receive bench then gave residues of 1.58, 0.83 and 1.71 mV
at tt, ss_cold and ff_hot (signoff sim, 2 ps steps).

**The receive bench ran 26.5 CPU minutes at ss_cold.** Its steps are held to the maximum step, about 4
Newton iterations a point, and at ss_cold each point costs a third more than at tt. With the window 5 ns
earlier and a 2 ps maximum step, a run takes 13.6, 18.0 and 13.6 minutes at tt, ss_cold and ff_hot
(ngspice's transient times of both runs of the deck, signoff sim with three runs at a time), and 14.5 to
18.9 minutes in the CI run. The same bench at tt read cg_db 0.29 dB
lower at 2 ps than at 1.5 ps (18.19 against 18.48 dB, hand runs of the signoff deck), and 1.5 ps is within
0.01 dB of the fine reference, so we take the receive bench's error as -0.3 dB. The accuracy bench's short
probe reads the conversion to BB only 0.02 dB low at 2 ps (the detectors 8 and 10% low, which the receive
bench does not use), so the rest of the error comes with BB's LO-on level, which came out 4 mV higher. A
1.75 ps step read 0.12 dB low at tt but ran about 21.5 minutes at ss_cold, over the 20-minute budget.

**ngspice's total analysis time hid half of the chip bench's CPU.** The chip, power-check, receive and
reading decks `reset` between their transients, and ngspice's "Total analysis time" restarts at each reset,
so it gave only the last transient. The previous landing's CPU table took it as a run's CPU time (chip 6.4
to 8.2 minutes, power check 4.1 to 4.5). In this CI run `time .ci/run` gave 436 user minutes against a sum
of 439 minutes of the runs' wall times, so a run's wall time is its CPU time on this machine, and a chip run
takes 12.9 to 15.6 minutes, a power-check run 11.2 to 12.6 and fumix's whole signoff run 409 minutes. The
chip and power-check budgets (10 and 5 minutes) and the 350 minutes of the signoff run are not met and
stand in the pending list. We have not yet profiled where the chip deck spends its time.

**Where the chip deck spends its time, and xtrtol.** A profile of the chip deck's first 99 ns at tt, the
last 1.5 ns with the LO on (`perf record` on ngspice), put 43% of the time in the PSP model's code and about 15% in the maths
library that it calls; the ngspice binary itself, with VBIC, the solver and XSPICE, took 33%. The digital
glue alone (two clock gates, 13 pin buffers, 4 inverters) holds about 100 of the deck's 310 MOS
transistors. The steps follow the LO guard's error bound: 0.74 to 1.8 ps over each LO period, 16 points a
period, because the sequencer's XSPICE devices make ngspice lower trtol from 7 to 1 (its log says so). The
earlier note that this could not be undone was wrong: the control variable xtrtol sets it. On the accuracy
bench's circuit, trtol 1, 2, 3, 4 and 7 took 5148, 3750, 3417, 2978 and 2604 points over 4 ns and read the
reverse detector 0.9, 3.1, 4.4, 7.2 and 16.5% low against the fine reference. A guard driven at a lower
frequency of its own (45 GHz: 5.7% low, 3793 points), or a quadrature pair of guards (40 GHz: 4.5% low,
3239 points), did worse than trtol 2; a fixed 1.5 ps step without a guard read 3.2% low in 2675 points, but
would hold 1.5 ps through the 100 LO-off nanoseconds as well. The chip and power-check decks now set
xtrtol = 2: 3.3% (forward) and 3.5% (reverse) low with the forward pad (accuracy bench, tt), against
decision margins of 0.66 mV and more on readings of 1 mV and more at the comparator. Each sequence also stops
1.25 ns after the clock edge that raises DONE instead of 1.95 ns (DONE is at 90% 0.92 ns after that edge
at ss_cold). A first cut read DONE 0.55 ns after the edge, where it crosses mid-supply at ss_cold; LO-off
runs of the power check at the three corners found it before it landed. The power check's third case now
starts the LO 4 ns before the check instead of 8. A chip run at tt with that first cut, 0.6 ns shorter,
took 15512 and 19014 points in its two transients
against 20856 and 23751, and 12.3 minutes of wall time beside six other runs (12.9 in the last CI run);
at ff_hot, beside three, 9.6 minutes. The detector bench's transients took chgtol 1e-11 as well (its run at tt from 32 to 20
s, and the -26 dBm reading 1.2% high of the fine reference instead of 2.3%). The reading bench already ran
with it; its default of 1e-14 was slower there (hand run at tt).

In the CI run of 6ac6143, which also carries the detector bench's longer transients (Drawn core), a chip
run took 10.0 to 12.0 CPU minutes (12.9 to 15.6 before), a power-check run 6.5 to 7.3 (11.2 to 12.6), a
detector run 0.4 to 0.6 (0.5 to 0.8), and fumix's whole signoff run 326 minutes against its 350 (409). The
chip's budget of 10 minutes a run and the power check's 5 are still missed and stay listed with these three
attempts; the power check's 10 dB low case alone is a whole sequence with 15 LO-on nanoseconds. With its LO
started 4 ns before the check, the third power-check case reads the forward detector 3.3 mV above the
threshold at ff_hot, against 4.8 mV for a settled reading in the chip bench, and still ends with PASS = 0.

**Gear damped the detectors, and a loose charge tolerance let trap run blind.** An accuracy probe (the
reading circuit over 4 ns, against trap at reltol 1e-4 and 0.25 ps) read the detectors 17% (forward) and
26% (reverse) low with gear at 1 ps, and 28% and 41% low with gear stepping on its own error bound.
Trap on its own error bound came within 1% and 3%, but only with the default charge tolerance, and the
whole chip then spent its LO-off time in short steps. With chgtol = 1e-11, which lets the LO-off time run
in long steps, no device's charge bounds the error while the LO runs, the steps grew to 8.5 ps, and the
detectors read 14% and 40% low. A capacitor across the LO's ideal EMF (Cguard, 10 nF in the chip and
power-check benches) now gives the error bound the LO's own waveform, so the step follows the LO while it
runs and grows to 100 ps while it is off. The probe must also run with trtol = 1, which the chip's XSPICE
devices force: with the default of 7 the same settings read 11% and 16% low. The final settings, each
against the fine reference (accuracy bench at tt, with the drawn mixer diodes and 24 follower units):

| Benches | Settings | Forward | Reverse | Conversion |
|---|---|---|---|---|
| chip, powercheck | trap, chgtol 1e-11, Cguard, 100 ps at most | -0.5% | -0.9% | -0.004 dB |
| receive | trap, chgtol 1e-11, 2 ps | -7.8% | -10.3% | -0.021 dB (probe); -0.3 dB on cg_db |
| mixer, noise | gear, reltol 1e-4, 1 ps | -1.2% | -1.9% | -0.000 dB |
| reading | trap, reltol 1e-4, chgtol 1e-11, 1 ps | -0.5% | -1.0% | -0.007 dB |
| detector | trap, reltol 1e-4, 1 ps | -0.1% | -0.2% | -0.002 dB |

The reading bench ran gear at 1 ps until this change, which put rl_error_db 0.06 dB higher at tt. On trap
the LO-off-corrected reading holds 2 dB in all 10 mismatch samples at tt (0.96 to 1.93 dB in magnitude, CI
run), where on gear two samples read 2.00 and 2.25 dB.

**TAP lagged the decision with the old comparator.** With the first comparator's 300u/2.5u input pairs on
TAP, FWD_REF - TAP read 0.70 mV at the firing against a tenth of the forward reading, 1.5 mV, 10 ns after
LO_EN rose (chip bench at tt, first comparator). The new preamplifier's 0.96 pF a pin on the divider tap's
1.8 kohm settles in about 2 ns (an estimate from the netlists, not simulated alone), and the margin at the
firing is 1.02 mV for the 20 dB load at tt (chip bench, CI run, drawn diodes extracted).

**The antenna's line rang while the LO was off.** With the LO off, the chip bench's steps grew to 21 to 26 ps
with the 5 dB load, longer than the antenna line's delay of 16.4 ps. Once the line carries rel=1 abs=1e30,
which drops the breakpoint at every turn of its wave, ngspice no longer keeps the step under the delay, and
for a longer step it finds the delayed wave by extrapolating a parabola through the line's last three points.
That explicit loop, closed by the load's reflection, rang the whole RF side from one point to the next. Over
the trim search (42 to 92 ns) the antenna node moved 537 mV peak to peak and REV_RF 101 mV with the 5 dB load,
and 177 and 17 mV with the 20 dB load. The reverse detector rectified the ringing, so the 5 dB search ended at
code 14 and the preamplifier's LO-off residue at the final code read 3.12 mV, against 15 and 1.31 mV for the
20 dB load. We probed the 5 dB sequence up to 30 ns with the line replaced by a short. It was flat and stepped
at 100 ps, so the line alone rang, and neither the coupler's LC cells nor the integration method needed
damping. The power check was not affected. Its antenna is matched, so no wave returns to close the loop, and
REV_RF moved 0.8 uV there with either line.

The antenna model now takes its line in whole turns (turns, default 1), and the chip, power-check and accuracy
benches use seven, or 115 ps, which is longer than their 100 ps maximum step. Whole turns leave the reflection
at 61 GHz and at every LO harmonic as it was (an ac run of the model gave 0.562 at 0 deg and 0.316 at -135 deg
with one turn and with seven). At 58 and 64 GHz the seven-turn line turns the reflection about 250 deg away
from its 61 GHz phase, against about 40 deg for one turn, which none of those benches sees, since they all run
at 61 GHz. The benches whose steps are held at 2 ps or less keep one turn.

Both benches now print the LO-off peak-to-peak of REV_RF, FWD_RF and the antenna node over the trim search
(the power check's third case over 12 to 32 ns, before the controller's LO), and each margin and preamplifier
output as its mean over the nanosecond before firing (105.9 to 106.9 ns, 61 LO periods). The single sample at
106.9 ns is printed beside it under the same name with `_at_fire`. The chip bench also prints the
preamplifier's LO-off residue at the final code (`preamp_rl_lo_off_*`, 95.9 to 96.9 ns). Each run below is one
`signoff sim signoff/fumix.toml BENCH --corner CORNER --samples 0 -j 1`, and the runs with one turn are the
same decks run by hand from those run folders with `turns=1`.

| Chip bench at tt | One turn | Seven turns |
|---|---|---|
| REV_RF LO-off peak to peak, 20 / 5 dB | 17.4 / 100.8 mV | 0.8 / 0.8 uV |
| FWD_RF LO-off peak to peak, 20 / 5 dB | 8.4 / 26.1 mV | 0.7 / 0.7 uV |
| Antenna LO-off peak to peak, 20 / 5 dB | 177 / 537 mV | 0.07 / 0.08 uV |
| Trim code, 20 / 5 dB | 15 / 14 | 15 / 15 |
| Preamplifier LO-off residue, 20 / 5 dB | 1.31 / 3.12 mV | 1.30 / 1.30 mV |
| Return-loss margin, 20 dB, mean (at firing) | 0.808 (0.838) mV | 0.808 (0.836) mV |
| Return-loss margin, 5 dB, mean (at firing) | 3.121 (3.336) mV | 3.149 (3.366) mV |
| Power margin, 20 dB, mean (at firing) | 7.18 (6.25) mV | 7.18 (6.29) mV |
| Power margin, 5 dB, mean (at firing) | 7.56 (6.78) mV | 7.71 (6.95) mV |
| Return-loss preamplifier, 20 / 5 dB, mean | 13.4 / -41.3 mV | 13.4 / -44.6 mV |
| Power preamplifier, 20 / 5 dB, mean | 104.1 / 110.0 mV | 104.1 / 111.7 mV |
| pass_20db, flag_5db | 1, 1 | 1, 1 |
| Points of the two transients | 15518, 19040 | 15342, 15385 |

The seven-turn line also holds at the other corners. At ss_cold and ff_hot both loads end at code 15, REV_RF
moves 1.0 to 1.1 uV (ss_cold) and 0.9 uV (ff_hot), and the return-loss margins are 0.808 and 3.056 mV
(ss_cold) and 0.647 and 2.582 mV (ff_hot) as means, with both verdicts met. In the power check at tt the means
read 5.26 mV (no LO), 3.92 mV (LO 10 dB low, whose sample at firing reads 4.18) and 5.53 mV (LO through the
power check), and all three verdicts are met. In the third case the power preamplifier's mean, 38.2 mV, trails
its 55.1 mV at firing, because the LO starts only 4 ns before the check and the output is still rising. The
power check's means at ss_cold are 5.35, 4.04 and 5.60 mV and at ff_hot 5.07, 4.01 and 3.17 mV (3.34 at
firing), with every verdict met.

The accuracy bench with the seven-turn line reads the chip settings 3.6% (forward) and 4.6% (reverse) low,
against 3.3% and 3.5% with one turn, and the receive settings' conversion -0.012 dB (make accuracy, tt). That
difference is scatter, not the line. With the echo off and only the fine reference and the chip settings run,
the reverse error was -3.0% with one turn and -4.0% with seven over 4 ns, and -4.2% and -4.0% when the same
runs went to 5 ns, so the chip settings' reverse error moves by about a point with the run's length alone.

The two chip transients took 406 s with one turn (the deck before this change) and 346 s with seven at tt (the
transient times that rusage prints in the log). The runs' wall times were 6.9 and 5.9 minutes on the shared
machine, beside other runs. The power check took 279 and 268 s at tt. With seven turns a chip run took 456 s
at ss_cold and 365 s at ff_hot, and a power check 300 and 262 s, so neither bench grew. In the CI run of 8b35465, with
the compact det_pair, a chip run took 7.0 to 8.2 minutes (10.0 to 12.0 in the previous CI run) and a
power-check run 5.9 to 6.8 minutes (6.5 to 7.3), so the chip's budget of 10 minutes was met and the power
check's 5 minutes still missed. The CI run of b59591e, which changed only the trap's spiral, took 9.6 to
11.8 and 8.1 to 8.9 minutes, with the same number of time points in the chip bench at tt (15456 and 15455,
against 15366 and 15468) and every other bench about 1.3 times slower as well, the unchanged mixer and noise
benches too, so the machine ran slower and the chip's budget stands open again.

**The decision was taken on an unsettled tap.** At the firing, 10 ns after LO_EN rose, FWD_REF - TAP was
0.0815 of the forward reading against the divider's 0.0993 (1 ns means in the chip bench at tt, 20 dB load).
Two things moved at once. FWD_REF still fell about 0.24 mV/ns as the forward det_ref drifted, and TAP
followed it through the divider's 1.8 kohm and the comparator pin's gate capacitance. The forward reading
itself had risen only about 6 ns before. We first gave the return-loss comparator's FWD_REF pin the tap's own
source resistance (a copy of both divider resistors in parallel, inside the divider cell as its TOP pin), so
both B pins lag the detector outputs alike and a common-mode drift cancels. That left B at -7.7% (chip bench
at tt, 20 dB load), because the difference itself settled through the followers' 1 kohm and the divider into
the pins with a time constant of about 2.4 ns, read from the waveforms. Halving the divider to 1 kohm a unit
brought it to -0.66% at tt, and with the follower current doubled as well (16 uA into each det_pair's
mirror, so 64 uA a follower) it read +0.34% (chip bench, 20 dB load, hand runs of the same deck). With the
divider alone the detector bench's follower gain fell to 0.829 at tt, under its 0.85, because that gain is
read at the pins and the followers' 1 kohm now worked into 10 kohm instead of 20. With both changes it reads
0.896, 0.903 and 0.866 at tt, ss_cold and ff_hot (detector bench), the four followers draw about 0.15 mW more,
and the -16 dBm reading is 8.41, 8.55 and 6.35 mV (8.62, 8.62 and 6.78 before). The chip bench prints B's share of the forward
reading at firing against the divider's settled ratio as `tap_ratio_error_*_pct`. Its settled ratio comes
from a copy of the divider with 10 mV across it. The chip's own divider at the operating point first gave
0.1026 for 0.0999, because the LO-off forward offset is only a few tens of microvolts there.

**The trim search grew to seven bits for both comparators.** Both codes are searched in the same LO-off cycles,
each comparator firing in the low half of every search cycle, with the power threshold switched out
(REF_EN low). The sequence now runs eleven cycles, and LO_EN still rises on the falling edge after the last
trial, so the LO is on for the same 15 ns as before. DONE rises 132 ns into the chip bench, 13 cycles after
the START pin. The check before the trim uses the higher threshold (REF_HIGH), which goes low with the last
trial's result, 15 ns before the final firing.

**The receive bench's second operating point failed at ss_cold.** In the CI run of b852abd the receive
bench at ss_cold aborted its window run: after `reset`, gmin stepping, source stepping and the transient
operating point were tried over and over until ngspice gave up. A hand run of the same deck reproduced it
only after the 8 ns LO-on run. The same circuit loaded fresh with the same hold level converged, and so did a
reset after a 2 ns run, so something from the long run outlives the reset, which we have not traced. A first
fix altered the hold's level and its two PWL edge sources between the runs, with no reset, and the operating
point converged at once, but at tt ngspice then crashed (exit -11) after the window run, while ff_hot ran
through. The hold model then got two DC enable sources in series with its switches, and the bench altered the
level and the enables, both DC, between the runs. With that the receive bench at ss_cold gave 16.8 dB,
0.706 V and a residue of 0.71 mV (signoff sim, commit 552822b).

**The altered hold made the receive bench's window run too slow at tt.** The CI run of the landing with the
DC enable sources failed the receive rows at tt: ngspice had not finished after the bench's 40 minutes
(`signoff sim signoff/fumix.toml receive --corner tt`, commit 552822b, the same). In hand runs of that
deck, 20 ns of the window run after the alter had not finished after 16 minutes, while the same 20 ns took
3.4 minutes after `alterparam` and `reset`, and a second run with nothing altered went at the usual 8 to 12
s a nanosecond. The op after the alter matched the op after the reset within 1 uV, so the slowing sits in
the transient, with the enable switches that were open through the first run and closed by their altered
control; we have not traced it further in ngspice. The enables are now two resistors (1e12 ohm open) whose
resistance the bench alters to 1 mohm, and 1 ns of the window run took 12 s. signoff sim receive at the
three corners (commit 27d88ef, one run a corner beside `make reading-mismatch`): 17.70, 16.78 and 17.10 dB
at tt, ss_cold and ff_hot, BB_OUT 0.602, 0.706 and 0.450 V, residue 1.59, 0.78 and 1.99 mV, 14.2, 17.2 and
13.7 minutes of ngspice time.

**ngspice sometimes crashes after the receive bench's window run at tt.** A second `.ci/run`, on a clean
clone of 46a255c (which changes only documents against 368bb47, whose `.ci/run` passed), ended SIGNOFF
FAIL for fumix: the receive run at tt exited with signal 11 (exit code -11) right after printing the window
run's time points, so in `let pdd = -v(vdd)*i(Vdd)` or the `meas` after it, and its five rows gave no
value. The same deck, copied from that run's folder, ran three times under gdb at once and finished every
time with the same figures (17.70 dB), so no backtrace was caught. Of the six tt runs of this deck today
(signoff sim, two CI runs, three gdb runs) one crashed, and an earlier version of the hold, altered through
its PWL sources, crashed at tt once the same way; no run at ss_cold or ff_hot has crashed, and no run of
the chip or power-check decks, which use `alterparam` and `reset`, ever has. The cause is not found: the
crash comes after the analysis, with the same input, so it points at memory used after the alter inside
ngspice rather than at the circuit. It is open (signoff/pending); what to try next is valgrind on that
deck, and writing the window run's vectors before the post-processing.

The cause, found later in this landing: valgrind on a short copy of the deck (a 0.1 ns first run and a 0.2 ns
window run, which crashed every time without valgrind) reported 1600 reads and 1600 writes of freed memory, all
in the set-up of the second analysis, in the function of the stripped ngspice binary that holds the mutual
inductor's messages: the second `tran` of the same circuit sets up the coupler model's K elements (its only
mutual inductors) again on memory that had been freed. Variants without the
`save` line, without `rusage` or without the sequencer did not crash, but valgrind found the same writes in
each, so they only moved the damage. With `reset` before the alters, which rebuilds the circuit, valgrind
reported no error. The full deck then crashed once more without the reset (signoff sim at ss_cold, old deck),
so the crash was not a tt matter. The receive bench now resets between its runs and alters the hold in the
rebuilt circuit; the operating point at ss_cold converged at once after it (the failure after `alterparam`
and `reset` noted above is not met again), and the figures are the same: 16.78 dB, 0.706 V, 0.78 mV at
ss_cold (hand run of the signoff deck). A reset keeps a sample's mismatch: three operating points of a
reading-bench sample, before and after `reset` and after `alterparam` with `reset`, gave the same pair
offsets to ten digits. The reading bench had the same pattern, an `op` followed by a `tran` of the same
circuit with the coupler in it, and resets between them now too. While looking, the shim that ngspice's
vlnggen compiles into the sequencer library was read: its `Cosim_setup` holds the Verilator context in a
local `unique_ptr`, so the context is freed when set-up returns and the model keeps a dangling pointer.
Valgrind saw no access through it in the receive deck, where the clock is still, and it never showed in the
chip runs, but the library is now built from our own interface, which owns the context.

**The production reading misses its 3 sigma at ff and -40 C.** `make reading-mismatch` (commit bbbca78,
30 samples at ff, 1.32 V, -40 C with bcs passives and HBTs, schematic with the mixer diodes and det_pair
extracted) reads mean plus or minus 3 sigma from -2.23 to 3.52 dB against 2 dB, as the plan expected a
miss. The bench's figure is the signed error of whichever load phase reads further from the true 10 dB.
The phase that reads high gave 1.09 dB mean and 0.18 dB sigma (0.80 to 1.47 dB), the other -0.85 dB and
0.17 dB (-1.12 to -0.51 dB), so each phase alone stays within 2 dB at 3 sigma (0.55 to 1.63 and -1.35 to
-0.35 dB). The worst of the two is two-humped: 7 samples land on the low phase (-1.12 to -0.98 dB) and 23
on the high one (0.97 to 1.47 dB), which makes its mean 0.64 dB and its sigma 0.96 dB. The miss is
therefore the directivity's plus or minus 1 dB between the phases more than the spread of the samples.
What would close it: the spread that the LO-off subtraction leaves, 0.17 to 0.18 dB a phase (about 4% in
the ratio of the two pairs' responsivities), comes from det_ref's replica and its VRET input pair and
from the HBT units (earlier probes, above), and the directivity's error from the coupler; as long as the
two phases read on opposite sides of 10 dB by about 1 dB each, the signed worst phase spreads by about 1 dB
whatever the samples do. The case stays in as a listed miss (signoff/pending).

**The 20 dB load's decision is thin in production at a weak LO and at ff_hot.** `make powercheck-mismatch`
(commit bbbca78, 10 samples at tt) passes every power-check case in every sample, and the power decisions
sit far from zero at the power preamplifier's output: -23.8 mV mean and 3.9 mV sigma for the LO 10 dB low
(6.1 sigma), 53.9 and 3.9 mV for the LO 3 dB low (13.9 sigma), -43.3 and 4.3 mV with no LO (10 sigma). The
return-loss decision in the same 3 dB low sequence, with the 20 dB load, reads 7.1 mV mean and 4.8 mV sigma
at the return-loss preamplifier's output (1.5 sigma), and one sample read -0.02 mV as the mean over the
nanosecond before firing, although its PASS was still 1. The 20 dB load's margin scales with the forward
reading, which is about 0.6 of its nominal value with the LO 3 dB low, and the sample spread is the pairs'
responsivity mismatch on the reverse reading. It is not a row of the specification; it is recorded here and
in the README as a production risk at a weak LO.

The same holds at ff_hot with the nominal LO. `make selftest-ff-hot` (commit bbbca78, 10 samples) passes
the 20 dB load in every sample, but its decision reads 10.0 mV mean and 5.5 mV sigma at the return-loss
preamplifier's output (1.8 sigma from zero, the lowest sample 1.3 mV); at ss_cold it is 13.3 and 4.3 mV
(3.1 sigma). Both searches land near their middle codes (53 to 89 of 0 to 127), so the trim is not pinned;
the spread after the trim is the pairs' responsivity mismatch on the reverse reading and the tap, which the
LO-off trim cannot null. A wider 20 dB margin needs a smaller responsivity spread (det_ref's replica and
VRET pair, the HBT units) or a larger tap: the readings follow power, so the 20 dB load sits 0.09 of the
forward reading below a tenth and the 5 dB load 0.22 above it, and a tap near 0.16 (a trip near 8 dB)
would give the two loads equal margins. Neither is done yet.

**The power check is a four-sequence run.** With the LO 3 dB low as a fourth case the power-check run took
14.7 to 16.7 minutes in the CI run of b852abd, close to the bench's 20-minute time-out in signoff, so the
time-out is now the chip bench's 30 minutes. The budget itself stays open (signoff/pending).

## Drawn core

mixer_diodes holds the four Q3 units and the four Q4 units (npn13G2, Nx = 10, collector tied to base) in one
row of ten, with the pSD edges of neighbouring units touching (23.35 um pitch). From left to right the row is
dummy, Q4, Q3, Q3, Q4, Q4, Q3, Q3, Q4, dummy, so both diodes have their centroid at the middle of the row
and a linear gradient along it cancels between the diode that mixes and the one that sets its bias. The
dummies have every terminal on VSS. The mixer and cm_ref are now hand-written SPICE around the cell
(`mixer LO ANT BB VCM VSS` and `cm_ref BB VCM VSS`), since one instance holds both diodes.

| Net | Wiring |
|---|---|
| A (Q3 anode) | Metal1 bus above the row, fed by a Metal1 tap from each Q3 collector strip |
| B (Q3 emitter) | Metal2 bus above A, fed by two Metal2 taps from each Q3 emitter strip |
| VCM (Q4 anode) | Metal1 bus below the row, fed by a Metal1 tap from each Q4 base strip |
| VSS | Metal1 bus below VCM, over a ptap1 at every unit; Q4 emitters and the dummies reach it on Metal2 |

Collector and base of every unit are strapped at both ends of the unit by Metal1 straps 0.35 um wide, each
0.225 um from the emitter's Metal1 pad (M1.e asks 0.22 um beside a line wider than 0.3 um). The A
and B buses are 1.5 um wide, the other buses and every tap 1 um, and the ports are labelled at the middle
of the row, where the mixer's wiring meets it. The cell is drawn by `layout/draw.py` from the kit's PCells, and `make layout` writes
`build/layout/mixer_diodes.gds`.

![mixer_diodes](mixer_diodes.png)

**Self-heating of the extracted diodes.** Magic's netlist drops `selft=0`, so the extracted HBTs would
simulate with a thermal node while the schematic's do not. We put `selft=0` back on every extracted HBT
(`make extracted`, which runs `signoff extract` and then checks that each npn13g2 line took it) and sign
off on that netlist. The diodes heat by about 0.2 K, and the thermal node is what stalled the mixer bench
at ss_cold, so a thermal node would add a stall risk and no accuracy, and the extracted run then differs
from the schematic by wiring alone. The rule depends on the GDS, the schematic and the configuration, so
the netlist is rebuilt whenever any of them changes, and signoff holds it to the schematic.

**The first drawing cost 1.9 dB of insertion loss.** The first row was dummy, Q3, Q4, Q4, Q3, Q3, Q4, Q4,
Q3, dummy, with 2 um buses: A and VCM on Metal2 above the row, VSS and then B on Metal1 below it. Magic
found 25 fF from A and 39 fF from B to VSS, against the 5 fF that the schematic had estimated for each, and
il_db rose from 1.13 dB (schematic diodes) to 3.05 dB in a 20 ns probe of the mixer bench at tt, and read
3.08, 2.90 and 3.37 dB at tt, ss_cold and ff_hot in signoff run. The chokes La and Lb tune nodes A and B as
part of the matching network, and the extra capacitance detunes it. The Q3 units now sit in the two middle
pairs, so the A and B buses span five units instead of seven, B moved above the row on Metal2, where its
taps are short, and buses and taps are 1 um wide. That leaves 22 fF on A and 18 fF on B, with 18 fF between
them, and the same probe gives 1.77 dB. The capacitance between A and B bridges the diode and helps: taking
it out of the netlist of an intermediate layout raised the probe's il_db by 0.2 dB. Shrinking La and Lb to
an inner diameter of 80 um would take another 0.19 dB off at tt; it is not done, because it would move every
bench that uses the mixer for little gain.

**signoff did not see mixer_diodes in the mixer bench.** With the hand-written mixer given only in
`[spice] include`, the row failed with "the deck of bench mixer does not instantiate mixer_diodes": a bench's
cells are found through the deck and its own includes. signoff also supplies a cell only to the benches
that instantiate it that way, so the noise and reading benches of fumix.toml stopped with "unknown subckt
... mixer_diodes" (at tt). The mixer, noise and reading benches and the top `fumix` now include
`spice/mixer.spice` themselves, and only cm_ref, which holds no cell, comes through `[spice] include`.

**`signoff extract` refused to run** while the configuration named the netlist that the extraction is meant
to produce. The path is a `[vars]` entry, and the make rule runs the extraction with it set empty.

**The mixer_diodes row read as schematic-level.** The configuration listed bias and bb_amp in `[library]
cells`, and signoff counts a row as met only on the schematic while a listed cell has no layout. It now
lists mixer_diodes alone and takes bias and bb_amp through `[spice] include` as plain subcircuits, which
`make netlist` writes into build/subckt with xschem's commented-out `.subckt` and `.ends` lines restored.
The row then reads "met" on the extracted netlist (`signoff sim signoff/mixer_diodes.toml mixer --corner
tt`, 1.84 dB). det_pair's configuration lists det_pair and mixer_diodes, both drawn, in the same way.

**Routes at 61 GHz.** The extraction carries the buses' capacitance but never their inductance, and
Magic's resistance extraction fails on this cell (with `parasitics = "rc"` it reported "Error in
extracting node" for every unit and wrote no resistor), so the A and B buses' series resistance and
inductance are estimates in the hand-written mixer, between its A and B nets and the cell's pins. Each
port sits at the middle of the row, and each half of a bus feeds two Q3 units, at 35.0 and 58.4 um from
the port. The inner segment carries both units' current and the outer one half of it, so a half counts
as its inner segment plus a quarter of its outer one (equal dissipation), and the two halves are in
parallel. Each unit's taps (A: one Metal1 tap of 1 um, 4.98 um long; B: two Metal2 taps of 1 um, 8.5 um
long) are added in the same way. Sheet resistances are the kit's typical ones from its Magic extraction
rules (Metal1 110 and Metal2 88 mohm/sq), and each segment's inductance is the partial self-inductance of
a flat bar, L = 0.2 l (ln(2l/(w + t)) + 0.5 + 0.2235 (w + t)/l) nH with l in mm and t = 0.42 um (Metal1) or 0.49 um (Metal2), which gives about 0.82
pH/um for a 1.5 um bus 35 um long. Mutual inductance between the halves is left out, since their currents
run in opposite directions from the port.

| Bus | Width | R | L |
|---|---|---|---|
| A (Metal1) | 1 um, as drawn before | 2.37 ohm | 18 pH |
| A (Metal1) | 1.5 um, drawn | 1.64 ohm | 17 pH |
| B (Metal2) | 1 um, as drawn before | 1.88 ohm | 18 pH |
| B (Metal2) | 1.5 um, drawn | 1.29 ohm | 17 pH |

A wider bus costs less resistance but adds capacitance to VSS, which detunes the chokes' match. We swept
the width of both buses in an 8 ns probe of the mixer bench at tt (insertion loss over 3 to 8 ns, the
extracted capacitance of each width and its estimated routes):

| Width | A to VSS | B to VSS | il_db |
|---|---|---|---|
| 1 um | 22.2 fF | 17.3 fF | 1.81 dB |
| 1.5 um | 24.4 fF | 18.3 fF | 1.76 dB |
| 2 um | 26.6 fF | 19.3 fF | 1.80 dB |
| 3 um | 31.0 fF | 21.4 fF | 1.96 dB |

The same probe gave 1.72 dB for the 1 um layout without route elements, so the routes as drawn before
cost about 0.1 dB. The buses are now 1.5 um. Retuning La and Lb to the new capacitance was not tried,
because the LO-on BB level at ff_hot sits close to its 0.40 V floor and moves with the LO swing at Q3.

**The mixer bench's window opened too early.** Over 20 to 70 ns the conversion loss read 10.89 dB, and
over 30 to 80, 40 to 90, 50 to 100 and 60 to 110 ns it read 9.58, 9.57, 9.65 and 9.67 dB (a 110 ns
probe of the mixer bench at tt, with 3 um buses and their routes), while il_db read 2.02 dB in every
window. BB still settles after the LO's start for the first 30 ns or so, and that slow part leaks into
the 20 MHz projection. The window now runs from 30 to 80 ns. The noise bench had the same fault with a
window from 10 ns (conversion 0.267 there against 0.332 from 30 ns in the same probe) and now uses 30 to
80 ns as well.

### Figures

From `signoff run -j 2 signoff/mixer_diodes.toml` on the committed layout. Schematic figures are from
`signoff sim signoff/mixer_diodes.toml mixer --schematic` at each corner.

| Corner | il_db, schematic | il_db, extracted | cl_db, schematic | cl_db, extracted | Extracted run |
|---|---|---|---|---|---|
| tt | 1.16 dB | 1.80 dB | 8.28 dB | 10.27 dB | 427 s |
| ss_cold | 1.15 dB | 1.71 dB | 9.51 dB | 10.84 dB | 440 s |
| ff_hot | 1.24 dB | 1.98 dB | 6.79 dB | 9.53 dB | 340 s |

The limit on il_db is 4 dB. The run times are the wall time of each one-thread ngspice run (the mixer bench
prints only the last analysis's time); the three schematic runs took 371 to 456 s. The whole signoff run
took 13.0 minutes on two cores (20.1 CPU minutes).

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation, 21 s (density and antenna rules are not run on this cell) |
| LVS, Magic and netgen | match, 7 s |
| Area | 3743 um2 (234 um by 16 um) |
| Wiring capacitance | 104 fF in all; 22 fF A to VSS, 18 fF B to VSS, 18 fF A to B, 44 fF VCM to VSS |
| Planted fault `open_q3_emitter` | caught: LVS reports the first Q3 unit's emitter as an unmatched net |

With the A and B buses at 1.5 um, their route elements in the mixer and the window from 30 ns, the mixer
bench reads il_db 1.84, 1.78 and 1.98 dB and cl_db 9.51, 10.55 and 8.57 dB at tt, ss_cold and ff_hot
(`signoff sim signoff/mixer_diodes.toml mixer --corner tt`, and `signoff sim signoff/fumix.toml mixer` at
the other two, which run the same netlists). The LO-on BB level at ff_hot is 0.452 V matched and 0.413 V
with BIAS = 0. `signoff run signoff/mixer_diodes.toml` ended SIGNOFF PASS, with the kit's DRC deck clean,
LVS matched, the planted fault caught, 3860 um2 and 108 fF of wiring.

The drawn diodes also lift the LO-on BB level, probably because less LO swing reaches Q3. At ff_hot the
matched level is 0.443 V extracted against 0.384 V on the schematic, and 0.404 V against 0.341 V with BIAS =
0 (mixer bench), so both now clear the 0.40 V floor of their rows.

Other benches of fumix.toml that run the drawn diodes, each by `signoff sim` at tt only: the reading error
for the 10 dB load is 1.13, 1.41 and 1.60 dB at -40, 27 and 125 C (reading bench, 210 to 387 s a run), and
the noise estimate is 41.6 dB (noise bench, 258 s). The chip and powercheck benches were not run with the
drawn diodes.

### det_pair

det_pair holds both paths of one detector: 16 diode units a path (npn13G2, Nx = 1, collector tied to
base), 24 follower units a path (Nx = 8), the two rsil feeds, the two sinks, the bias diode MB and the
replica termination RT. The RF traps are not in the cell, because LVS refuses the inductor2 spiral and the
kit's Magic setup would not extract it from a KLayout PCell (not tried). Each trap (cap_cmim in series with inductor2)
is now the hand-written `det_trap ANODE VSS` in `spice/det_trap.spice`, placed beside every det_pair, and
det_pair brings out ANODE_S and ANODE_R for it. The wire loads moved out with the traps: 5 fF from each
anode to its trap sits in det_trap, and 10 fF from OUT and REF to the pads sits beside each instance. The
move changed no figure of the detector and reading benches (table below).

The diode units form a two-dimensional array of ten columns by six rows at 6.7 um pitch across and 7.56 or
6.66 um up, with the pSD edges of neighbouring units touching. A ring of dummies surrounds four active rows
of eight units, which from the bottom are R, S, S and R, so both paths have their centroid at the centre of
the array in both directions. Every other row is turned by 180 degrees, so the two S rows face each other
with their collector pins and each R row faces outward the same way. Each active row has its own anode bus
of Metal1 laid on the collector pins, and its emitter plates chained by a 0.8 um Metal2 strip through the
row. In the middle of the array the two S rows' buses meet as one ANODE_S bus, 5.06 um wide. A Metal2 stub
leaves each chain at the centre column toward its bus. The S stubs meet at the RF port, and the R stubs
reach two 2 um Metal2 lines that run left to RT. Base and collector of each unit are joined by one Metal1
strap beside it. The diode's current flows mostly from emitter to collector, so it reaches the bus
without passing the strap. Both ports sit at the centroid of the S units on TopMetal1 pads of 8 by 5 um,
RF over the centre and ANODE_S 10 um to its right, each a full stack of cuts down to its own metal, so the
L-match and the trap can land on them from above. S and R rows are drawn alike, so their DC returns
differ only by RT's lines (below). The dummies have one Metal1 plate over all three pins, tied out to a VSS
ring over substrate ties.

The follower units fill four rows of 14 at 19.65 um pitch, each a dummy, twelve units of one path and a
dummy. From the top the rows are S, R, R and S, so the centroids also meet across the rows, and a row of
14 dummies lies above and below the block. Each feed is one straight rsil strip of 220 um along the top of
the follower block, so LVS compares the drawn w = 1u l = 220u with the schematic's exactly. The diode array
and RT sit left of the anode trunks, and the sinks and MB right of the follower block, with their gates
strapped by poly over the finger ends.

| Net | Wiring |
|---|---|
| RF | emitter chains of both S rows, two stubs at the centre column, stack from Metal2 to the TopMetal1 port pad |
| ANODE_S | Metal1 bus on the collector pins of both S rows, stack to the TopMetal1 port pad; the bus leaves on Metal2 to the trunk on the left, which joins the follower rows' chained base pins and climbs to the feed |
| ANODE_R | one Metal1 bus on each R row's collector pins, each leaving on Metal2 to the trunk |
| EMIT_R | emitter chains of both R rows, stubs at the centre column, Metal2 lines to the left of the array, then Metal1 to RT |
| DREF | Metal1 strap joining the far ends of the two feeds |
| VRET | RT's other end |
| OUT, REF | the chained emitter plates of the follower rows (Metal2), one tap from the last unit of each row, then Metal1 to a Metal2 trunk on the right, which runs down to the sink's drains |
| VDD | the chained collector pins of every follower row, one tap from the last unit to a Metal2 trunk on the right |
| IBIAS | gates of both sinks and MB, and MB's drain, on Metal2 bars joined by a Metal2 riser right of the sinks |
| VSS | the diode array's ring, and a Metal1 bus over a ptap1 at every unit below each follower row and under each sink, joined by a Metal2 trunk on the left and a Metal1 riser on the right; the follower dummies reach it on Metal2 |

Neighbouring follower units are chained pin to pin: a Metal1 bridge joins the collector pins, another the
base pins, and a Metal2 bridge the emitter plates. RF and ANODE_S are labelled on their TopMetal1 pads, the
other ports on their buses and trunks, VSS on a substrate tie of the diode ring. The cell is drawn by
`det_pair()` and `diode_array()` in `layout/draw.py`, and `make layout` writes `build/layout/det_pair.gds`.

![det_pair](det_pair.png)

**Routes that the extraction does not carry.** The extraction gives the pair's wiring capacitance only, so
the series resistance and inductance of the two RF routes are estimated from the drawn geometry and put in
`det_core` as plain R and L elements between the wrapper's nets and the pair's pins (Rroute_rf and
Lroute_rf from RF, Rroute_anode and Lroute_anode from ANODE_S to the trap). Every bench that uses
det_core therefore sees them. A route that feeds N equal taps is replaced by one element that carries the
whole current with the same loss, so each segment counts by its length times the square of the share of
the current that it carries. For half an S row, four units at 6.7 um pitch fed 3.35 um from the first,
that is 3.35 + 6.7 (9 + 4 + 1)/16 = 9.2 um. The sheet and cut resistances are the typical values of the
kit's Magic extraction rules (Metal1 110 and Metal2 to Metal5 88 mohm/sq, TopMetal1 18, a Via1 to Via4 cut
9 ohm, a TopVia1 cut 2.2 ohm), with the high corner's (135, 103, 21, 20 and 4) in brackets. The inductance
per length comes from the partial self-inductance of a straight rectangular bar, L = 0.2 l (ln(2l/(w+t)) +
0.5 + (w+t)/(3l)) nH with l in mm. It gives 0.8 pH/um for a route 1 um wide and 20 to 50 um long, so we
keep the project's 1 pH/um for the narrow chains, and 0.55 pH/um for the 5 um bus. The stacks, 4 to 5 um
tall and 8 by 5 um across, are taken as 1 pH each. The coupling between the RF route and ANODE_S, whose
currents are opposite, is left out, so the inductances are on the high side.

| Route | Drawn | R, typical (high) | L | Basis |
|---|---|---|---|---|
| RF chains | four half-rows of 0.8 um Metal2 in parallel | 0.25 (0.30) ohm | 3.0 pH | 9.2 um a half-row at 0.11 ohm/um and 1 pH/um, divided by four, times 1.3 for the coupling of the two rows' halves, which carry current the same way |
| RF stubs | two of 0.9 um by 1.5 um Metal2, in parallel | 0.03 ohm | 0.5 pH | |
| RF stack | Metal2 to TopMetal1, 160 cuts of each of Via2 to Via4, 45 of TopVia1 | 0.22 (0.46) ohm | 1 pH | |
| RF, in det_core | | 0.50 ohm | 5 pH | 4.5 pH rounded up |
| ANODE_S bus | 5.06 um Metal1 under both S rows, stack centre 10 um right of the array's centre | 0.10 (0.12) ohm | 2.4 pH | 4.45 um effective (3.35 of it left of the stack) at 0.0217 ohm/um and 0.55 pH/um |
| ANODE_S stack | Metal1 to TopMetal1, 160 cuts of each of Via1 to Via4, 45 of TopVia1 | 0.27 (0.59) ohm | 1.2 pH | |
| ANODE_S, in det_core | | 0.37 ohm | 4 pH | 3.6 pH rounded up |

The elements hold the typical values at every corner. At the high corner's sheet and cut resistance they
would be 0.79 and 0.71 ohm. ANODE_R and EMIT_R carry no RF and get no element. The R path's DC return
through its chains and its two 39 um lines to RT is about 1.1 ohm, against the 0.5 ohm of Rroute_rf in the
S path's, and the 0.6 ohm difference moves a pair's rest point by 4 uV at 6.4 uA, beside a feed of
1.52 kohm.

**The port stacks were most of the route's resistance.** The first cut had 4 um square port pads (64 cuts
a Via level, 16 of TopVia1), and the estimates were 0.86 ohm and 6 pH on RF and 0.82 ohm and 5 pH on
ANODE_S, two thirds of the resistance in the cuts. With the match retuned for it (d = 32.8 um, C1 7.2 um)
the detector bench read 8.01 mV at -16 dBm at tt, and 8.56 mV in a copy of the same run with the route
elements taken out. The pads are now 8 by 5 um, which halves the resistance and adds 2.5 fF on RF (21.1 to
23.6 fF), most of it to ANODE_S. After the retune the gain was small: 8.06 mV at tt and 6.72 at ff_hot
against 8.01 and 6.73, and 8.10 mV at ss_cold against 8.39 mV.

**Magic's resistance extraction does not reach the diodes.** With `parasitics = "rc"` on det_pair in a
scratch copy of signoff/det_pair.toml, `signoff extract` (which runs the match first) ran in 9 s and
wrote 223 resistors and 82 capacitors. But every HBT terminal stayed on its net's port node (all 16 S
emitters on RF, their anodes on ANODE_S), and the resistors lead only to sub-nodes that carry
capacitance, so the route between each port and the diodes got no resistance at all. The configuration
keeps capacitance only, and the estimates stay in det_core.

**The bottom dummy row of the followers failed pSD.b.** Its pSD came 0.29 um from the substrate ties of
the last row (0.31 um needed), so the row moved 0.1 um down.

**Most of the RF node's capacitance to ANODE_S is the units' own.** The anode bus first covered the
collector pins from their inner edge, 0.24 um from the emitter contact. Starting it at the pins' outer
edge and narrowing the emitter chains from 1.0 to 0.8 um took RF to ANODE_S only from 14.1 to 13.1 fF.
The units' own emitter metal beside the collector pin made about 9 fF of it in the row drawing as well.

**The route's inductance detuned the anode trap.** With the route elements in, `make accuracy` read the
chip bench's settings 8.6% (forward) and 6.9% (reverse) low against the fine reference, past the case's 5%
on the reverse reading (3.6% and 4.6% with the row drawing). Cut-down copies of the accuracy deck (the fine
reference and the chip settings only, tt) found the cause. Without the mixer's route inductances the error
stayed (-9.7% and -10.2%), and without det_core's it fell to -3.7% and -2.1%. ANODE_S's 4 pH alone made it
(-4.6% and -2.7% without it, -7.8% and -6.2% without the RF route's 5 pH). A parallel resistor across each
inductance (10, 20 and 40 ohm) took the reverse error only to -5.2 to -6.2% and moved the fine reading
itself by up to 2.6%, and trap's damping option xmu (0.49, 0.47) read the detectors 14 to 30% low. A
tighter chip setting would do (trtol 1 gave -5.1% and -3.0%), but at 37% more points a run. The 4 pH sits
in series with the trap's own LC, which it had moved from 61.4 to 59.6 GHz (an ac sweep of the branch), so
the anode was no longer held at RF ground at the LO. The fine reading rose 5.5% (forward) and 6.0%
(reverse) with the trap retuned, and the chip settings' error fell to -4.8% and -3.4%. det_trap's spiral is
now d = 26.5 um (28 um before), which puts the branch back at 61.4 GHz with the route in series. The
reference path's trap uses the same cell and carries no RF. The detector bench then reads a port return
loss of 23.9, 16.2 and 18.7 dB and a -16 dBm reading of 8.62, 8.61 and 6.78 mV at tt, ss_cold and ff_hot
(`signoff sim signoff/fumix.toml detector --samples 0`), and the L-match was not swept again.

**The row drawing with its routes counted.** The same method applied to the row drawing gives 5.2 ohm and
18 pH on RF (the 0.3 um Metal2 bus, 35.6 um effective on each side of its feed) and 18 ohm and 160 pH on
ANODE_S (the 1 um Metal1 bus fed from one end, 68 um effective, 12 um of join, 80 um of the 1 um Metal2
trunk and about 2 ohm of 1 um vias). With these in a copy of the detector bench's tt run (row drawing
extracted, d = 31 um, C1 7.0 um), the port return loss was 14.2 dB and the readings 7.08 mV at -16 dBm and
0.713 mV at -26 dBm, against 26.5 dB, 8.44 and 0.862 mV without them. The probe of the third review, with
16 and 5 ohm and no inductance, had read 17.1 dB and 4.92 mV, so the anode's inductance partly offsets the
resistance's loss there.

**Earlier drawings.** The two drawings before the array held all 34 diode units in one row, and the
paragraphs below, up to the figures, record what they taught.

**The first drawing cut the forward reading by more than half.** Its diode units had the mixer's straps,
collector to base at both ends of the unit, right beside the emitter strip, and their emitters climbed past
the ANODE_S bus to an RF bus 1 um wide. Magic found 23 fF from RF to VSS and 21 fF from RF to ANODE_S,
which the trap holds at RF ground, so 44 fF loaded the RF node, a susceptance of 2.5 times the 150 ohm
termination's conductance at 61 GHz. The forward reading at tt fell from 12.72 mV (schematic) to 5.69 mV,
and rl_error_db rose from 1.35 to 1.64 dB (reading bench, `signoff sim signoff/det_pair.toml reading
--corner tt`). Each unit now has a single strap outside the emitter, its anode tap rises from that strap,
and the RF bus is 0.3 um wide and hugs the row, so the emitter taps are 2.6 um long. That leaves 17 fF to
VSS and 9 fF to ANODE_S, and the forward reading at tt is 8.65 mV extracted. Narrowing the bus alone saved
1.6 fF, so most of what remains is the units' own emitter metal.

**The detector's match was detuned by the drawn pair.** The L-match was sized with 5 fF of wiring on RF,
and the extracted pair adds about 26 fF. The detector bench's port return loss at 61 GHz read 4.98, 4.30
and 6.77 dB at tt, ss_cold and ff_hot with det_pair extracted, against 15.2 dB at tt on the schematic, and
the -26 dBm reading at tt fell from 0.965 to 0.628 mV. A sweep of the shunt inductor L1 (d = 26 to 40 um)
against the series capacitor C1 (3.6 to 7.6 um square), by the detector bench's AC analysis at 61 GHz with
the extracted pair at each corner, put the best worst-corner match at d = 31 um with C1 at 7 um. The
detector now uses those, and the detector bench reads a port return loss of 26.5, 17.4 and 17.1 dB and a
-26 dBm reading of 0.833, 0.880 and 0.608 mV at tt, ss_cold and ff_hot (`signoff sim signoff/fumix.toml
detector --samples 0`, extracted pair).

**The follower gain missed 0.85 at ff_hot with the pair extracted.** With buses along the follower rows,
each anode had 119 fF to VSS and each output 94 fF, and the detector bench read a follower gain of 0.846 at
ff_hot (0.870 at tt). The bench averages from 2.5 to 3 ns, once the follower has settled within about 1%,
and the extracted capacitance slowed that settling: a copy of the bench run to 6 ns and averaged from 5.5
ns read 0.891 at ff_hot, and 0.892 with the schematic pair. Taking the output capacitance out of the
netlist raised the 3 ns figure to 0.862 and taking the anode's out raised it to 0.852, so the layout had to
shed both. The follower units are now chained pin to pin and reach their trunks by one tap a row, which
leaves 77 fF on each anode and 59 fF on each output, and the follower gain reads 0.876, 0.888 and 0.854 at
tt, ss_cold and ff_hot (detector bench, extracted). Note that the schematic is not settled in that window
at ff_hot either (0.876 at 3 ns against 0.892 at 6 ns), so the row's margin there is smaller than the
follower's.

**The follower gain missed 0.85 at the ss, 125 C, 1.08 V crossing, in the bench's window.** `make
crossings` on the drawn pair read 0.835 there. The same deck read 0.869, 0.887 and 0.897 with its
transients run to 4, 5 and 6 ns and averaged over the last 30 periods: the output settles with a time
constant of about 1.3 ns at that crossing against about 0.5 ns at the locked corners, and the 2.5 to 3 ns
window read it unsettled. The self-test gives the detectors 9.5 ns of LO before the comparators fire. The
detector bench's transients now run 4.5 ns and average from 4 ns: the follower gain reads 0.900, 0.904 and
0.886 at tt, ss_cold and ff_hot (0.877, 0.890 and 0.855 before) and 0.879 to 0.907 over the crossings
(`signoff sim tests/cases/crossings.toml detector`), and a run costs about half as much again.

**DRC found two faults in the first drawing.** The mixer's dummy tie-off left 0.05 um notches (M1.b)
between its tap and its straps on a unit of Nx = 1, so a dummy's tap now spans the whole unit. MSS0's drain
via landed on the OUT trunk over the via of the first follower row and the cuts merged (V1.a), so the sinks
moved down by 1.5 um.

**The unit straps stood 0.2 um from the emitter pads, under M1.e.** The collector-to-base straps at the
ends of each npn13G2 unit were 0.375 um wide, so each stood 0.2 um from the emitter's Metal1 pad (0.7 um by
1.56 um), where M1.e asks 0.22 um beside a line wider than 0.3 um over a run of more than 1 um: 20 spaces in
mixer_diodes and 72 in det_pair's dummy rows and end follower units. The kit's KLayout deck, which
signoff's drc runs, checks that rule as a separation between Metal1 and its own wide part, and where both
lines are wide each shields the other, so signoff passed both cells. The straps are now 0.35 um (0.225 um
from the pad). `make wide-space` runs `layout/wide_space.py`, which checks M1.e, M1.f, Mn.e and Mn.f on
Metal1 to Metal5 with the kit's values and keeps every space beside a wide line; it finds none in either
cell and catches the old straps as the planted fault `strap_on_emitter_pad`. In `signoff run
signoff/det_pair.toml --only drawn` mixer_diodes' wiring went from 108.0 to 107.4 fF (A to B from 19.7 to
19.4 fF), and det_pair's extracted netlist changed only in its dummies, which `make extracted` drops. The
mixer bench at tt (`signoff sim signoff/mixer_diodes.toml mixer --corner tt`) reads il_db 1.848 dB and
cl_db 9.486 dB. In the CI run of 7be3535, B's share of the forward reading at firing with the 20 dB load
reads -2.77% at ff_hot, against -2.67% before (chip bench, pending).

**Magic splits every dummy of Nx = 8 into eight devices.** The extracted netlist held 66 dummy HBTs with
every terminal on VSS. They carry no current and join no node, so `make extracted` drops them as it puts
`selft=0` back on the others, which also takes the two dummies out of mixer_diodes' netlist. The schematic
has no dummies, and netgen drops shorted dummies, so LVS matches 86 devices. Magic also writes each sink as
eight transistors of 10 um, which netgen merges, so an extracted pair simulates 18 MOS against 3. Merging
them back in a probe moved the follower gain at ff_hot by 0.001.

**The self-test margins shrink with the forward reading.** With the pair extracted the chip bench at tt
still passes the 20 dB load and flags the 5 dB load, but against the same bench with the schematic pair
the 20 dB margin at the comparator's inputs falls from 1.02 to 0.69 mV, the 5 dB margin from 3.95 to 2.45
mV, and the power comparator's margin for the 20 dB load from 8.98 to 4.39 mV. At ff_hot, where the 20 dB
margin is thinnest, the extracted run reads 0.62 mV for the 20 dB load and 2.22 mV for the 5 dB load. The
chip bench was not run extracted at ss_cold or with mismatch samples.

**The corrected reading fails under mismatch with the pair extracted.** The tester's reading, each pair's
LO-off reading subtracted, read 1.01 to 2.34 dB over the 10 mismatch samples at tt, and two samples (2.20
and 2.34 dB) fell outside the 2 dB limit (reading bench, `signoff sim -j 1 --samples 10 signoff/fumix.toml
reading --corner tt`). With the schematic pair it held 0.96 to 1.93 dB (CI run). The reverse reading was
then about 0.6 mV against 0.93 mV, so the same mismatch weighed more. With the detector retuned (above) the
forward reading is back at 11.5 mV and the reverse at 0.84 mV at tt, and the same run reads -1.03 to 2.10
dB, still with two samples out (2.02 and 2.10 dB, samples 4 and 7). The error of the load phase that reads
high is +1.40 dB at tt without mismatch and -0.62 dB for the other phase, so the reading carries a bias of
about +0.4 dB on top of the coupler's directivity, and the samples spread it by 0.4 dB (one sigma). The
row stays open, after three attempts with the drawn pair (below).

The samples move both load phases together, so mismatch changes the ratio of the two pairs' sensitivities
rather than adding an offset. The LO-off-corrected forward reading spreads by -7.5 to +7.9% and the reverse
by -10 to +10% over the 10 samples. At the operating point the feed drop (DREF less the anode) of a pair is
9.68 mV nominal and runs from 8.1 to 11.3 mV over samples 1 and 7, so det_ref's level was the first
suspect. A probe with 0.5 mV added to the reverse pair's DREF, either way, moved the nominal reverse reading
by only 0.8% (0.036 dB), so det_ref's level accounts for a small part.

Runs of samples 1, 4 and 7 with mismatch on one class of device at a time (the kit's mismatch sections for
HBTs, for MOS, or for resistors and capacitors, the others typical) moved the reading by up to 0.41 dB with
HBT mismatch alone, up to 0.34 dB with MOS mismatch alone, and by 0.01 dB with resistors and capacitors.
A probe with 5 mV added to the reverse det_ref's VRET loop, either way, moved the nominal reverse reading
by 8.2% (0.37 dB), so the VRET loop's input pair (PMOS, 4u/1u) is a strong suspect: its offset moves the
pairs' return level against the replica's. As a third attempt we made that pair 16u/4u and its mirror
8u/8u in a scratch netlist (not committed, stability not checked) and ran the 10 samples again: the
corrected reading spanned 1.06 to 2.03 dB, with one sample (7) still out, against 2.10 dB and two samples.
The best figure is 2.03 dB. The HBT part of the spread, in the diode and follower units and det_ref's own
pair, is still to be taken apart.

**The reading centred by a pad before the forward detector (fourth attempt, kept).** Without mismatch the
two load phases read +1.40 and -0.56 dB at tt, so the reading sat about 0.4 dB high of the directivity's own
spread: the coupler's through loss (0.57 dB, architecture, Error budget of the reading) less the square
law's deviation. Mismatch then spread it by about 0.4 dB (one sigma) on that bias. The architecture's cure
for a through loss is a forward path that steps up less than the reverse one. A 4 ohm rsil pad (10 um by 4.5
um) in series with the forward detector's input does it without detuning the match: the forward reading
falls by 0.25, 0.32 and 0.42 dB at -40, 27 and 125 C (rsil's temperature coefficient raises it where the
reading drifts high), and the forward port's return loss goes from 26.5 to 21.4 dB at tt (detector bench
with the pad added by hand). Without mismatch the reading bench at tt now reads 0.85 and -1.15 dB at -40 C,
1.09 and -0.87 dB at 27 C and 1.17 and -0.73 dB at 125 C (hand runs and `signoff sim -j 4 signoff/fumix.toml
reading --corner tt`). In the 10 mismatch samples of the same run the corrected reading spans -1.65 to +1.33
dB, every sample within 2 dB. The CI run of 6ac6143 gives the same samples and -1.15 to 1.17, 1.02 to 1.16
and -1.29 to 1.16 dB without mismatch at tt, ss_cold and ff_hot over -40 to 125 C (1.10 to 1.59, 1.33 to
1.65 and -1.08 to 1.56 before); det_pair's own configuration reads 1.09, 1.02 and 1.16 dB. The stretch row
(1 dB) is still missed, by 0.29 dB at ff_hot and -40 C. The pad is a new device, so the kit draws the
samples' mismatch in a new order: sample k is not the draw it was before, and the centre of the 10 samples
moved by -0.54 dB against -0.32 dB for the nominal circuit. The bigger VRET-loop pair of the third attempt
was not kept, since its stability was never run. The pad is a device of the hand-written top (and of the
reading and accuracy benches, which build the same detector paths), outside the drawn cells.

### Figures of det_pair

The compact array, extracted, with the route elements in det_core and the retuned match (L1 d = 32 um, C1
7.2 um). Detector bench by `signoff sim signoff/fumix.toml detector --corner CORNER --samples 0 -j 1`, the
reading bench by `signoff sim signoff/det_pair.toml reading --corner tt -j 1`:

| Figure | tt | ss_cold | ff_hot | Row drawing, extracted, no routes (tt) |
|---|---|---|---|---|
| detector, rl_port_db | 26.10 dB | 18.89 dB | 19.37 dB | 26.47 dB |
| detector, read_16dbm_mv | 8.060 | 8.104 | 6.722 | 8.441 |
| detector, read_26dbm_mv | 0.825 | 0.836 | 0.674 | 0.862 |
| detector, follower_gain | 0.897 | 0.898 | 0.885 | 0.900 |
| detector, law_error_db | -0.206 | -0.276 | -0.027 | -0.179 |
| reading, rl_error_db | 1.083 dB | | | |
| reading, fwd_read_mv | 10.17 | | | |

These figures are from before det_trap was retuned for the ANODE_S route (above); the CI run's are in
the README. The reading bench at tt also gave 0.793 mV of reverse reading and 1.079 dB corrected. `signoff run
signoff/det_pair.toml` on the merged tree (with the mixer diodes' 1.5 um buses) ended SIGNOFF PASS, with
the kit's DRC deck clean, LVS matched on both cells and the planted fault caught.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation, 10 s (`signoff run signoff/det_pair.toml --only drawn`) |
| LVS, Magic and netgen | match, 5 s |
| Planted fault `open_sense_emitter` | caught by LVS (`signoff run signoff/det_pair.toml --only faults`) |
| Area | 35763 um2 (403 um by 89 um), against 29271 um2 for the row drawing |
| Wiring capacitance | 667 fF in all; RF 15.4 fF to ANODE_S, 7.4 fF to VSS and 0.75 fF to EMIT_R (23.6 fF, against 26 fF); ANODE_S 62 fF to VSS, 31 fF to OUT and 4.8 fF to VDD; ANODE_R 66 fF to VSS, 31 fF to REF and 16 fF to EMIT_R |

The L-match was swept by the detector bench's 61 GHz AC analysis with the array extracted and the route
elements in, at the three corners (L1 d = 26 to 44 um, C1 4.6 to 9.0 um square, then finer near the best).
The best worst corner was d = 32 um with C1 at 7.2 um, 18.9 dB at ss_cold, against 16.3 dB at d = 32.8 um
(the tune of the first cut). With the row drawing's d = 31 um and C1 7.0 um the first cut had read 13.3 dB
at ff_hot.

### Before and after, at tt

Each figure is from one `signoff sim signoff/fumix.toml BENCH --corner tt --samples 0 -j 1`, except the
power check's after, which is the CI run's at tt (the same deck and netlists). Before is the
second landing's tree (row drawing of det_pair extracted without route elements, 1 um mixer buses, the
one-turn antenna line and margins read at firing). After is this tree (the array with its route elements,
1.5 um mixer buses with theirs, the retuned match and trap, the seven-turn line and margins as 1 ns means,
with the value at firing in brackets). The middle column is the row drawing with its routes counted by the
same method, a hand run of the detector bench only.

| Figure | Before | Row drawing, routes counted | After |
|---|---|---|---|
| detector, rl_port_db | 26.47 dB | 14.2 dB | 23.91 dB |
| detector, read_16dbm_mv | 8.44 | 7.08 | 8.62 |
| detector, read_26dbm_mv | 0.862 | 0.713 | 0.882 |
| detector, follower_gain | 0.900 | | 0.900 |
| reading, rl_error_db at -40, 27 and 125 C | -1.15, 1.09, 1.17 dB | | -1.14, 1.07, 1.16 dB |
| reading, fwd_read_mv at 27 C | 10.72 | | 11.14 |
| chip, return-loss margin, 20 dB load | 0.838 mV | | 0.802 (0.806) mV |
| chip, return-loss margin, 5 dB load | 3.336 mV | | 2.996 (3.162) mV |
| chip, power margin, 20 dB load | 6.25 mV | | 7.09 (6.39) mV |
| chip, power margin, 5 dB load | 6.78 mV | | 7.15 (6.58) mV |
| chip, trim codes, 20 and 5 dB | 15, 14 | | 15, 15 |
| chip, LO-off residue at the final code, 20 and 5 dB | | | 1.31, 1.31 mV |
| chip, REV_RF LO-off peak to peak, 20 and 5 dB | | | 0.96, 0.96 uV |
| powercheck, margin with no LO | 5.26 mV | | 5.26 mV |
| powercheck, margin with the LO 10 dB low | 4.19 mV | | 3.94 (4.14) mV |
| powercheck, margin with the LO on through the check | 5.31 mV | | 5.50 (5.39) mV |

With the same seven-turn bench on the row drawing, the means read 0.808 and 3.149 mV for the return-loss
margins and 7.18 and 7.71 mV for the power margins (LO-off ringing, above), so at tt the new drawing with
its routes and the retuned trap holds the 20 dB margin within 0.01 mV and the power margin within 0.6 mV,
and every verdict holds. Before the trap was retuned the same chip run read 0.739 and 2.776 mV for the
return-loss margins and 6.15 and 6.26 mV for the power margins. The three corners are in the README, from
the CI run.

### Figures of the row drawing

The move of the traps, from `signoff sim -j 1 --samples 0 signoff/fumix.toml BENCH --corner tt` once
before and once after, det_pair on its schematic:

| Figure | Before | After |
|---|---|---|
| detector, read_26dbm_mv | 0.96536 | 0.96541 |
| detector, read_16dbm_mv | 9.5508 | 9.5508 |
| detector, law_error_db | -0.0930 | -0.0935 |
| detector, rl_port_db | 15.217 | 15.217 |
| detector, follower_gain | 0.89203 | 0.89203 |
| reading, rl_error_db at -40, 27 and 125 C | 1.0230, 1.3533, 1.5647 | 1.0230, 1.3533, 1.5647 |

The drawn pair, extracted, from `signoff run -j 1 signoff/det_pair.toml` on the committed layout, before
the detector was retuned. The schematic figures come from the same bench with det_pair on its schematic and
mixer_diodes extracted (a copy of det_pair.toml without det_pair's layout key, `signoff sim -j 1`). With the
retuned detector the extracted bench reads 1.403, 1.333 and 1.556 dB with a forward reading of 11.54, 11.55
and 8.82 mV (`signoff sim -j 2 signoff/det_pair.toml reading`):

| Corner | rl_error_db, schematic | rl_error_db, extracted | fwd_read_mv, schematic | fwd_read_mv, extracted | Extracted run |
|---|---|---|---|---|---|
| tt | 1.353 dB | 1.540 dB | 12.72 | 8.65 | 304 s |
| ss_cold | 1.293 dB | 1.499 dB | 12.50 | 8.23 | 159 s |
| ff_hot | 1.538 dB | 1.631 dB | 9.35 | 7.70 | 302 s |

The limit is 2 dB either way. The run times are the wall time of each one-thread ngspice run beside other
runs; the bench prints only its last analysis's time (68 to 72 s). The row reads "met on the schematic"
because bias, detector, det_ref and divider have no layout, as with mixer_diodes. With every cell on its
schematic (`--schematic`) the bench reads 1.247, 1.179 and 1.473 dB.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation, 24 s alone and 322 s beside other runs (density and antenna rules are not run on this cell) |
| LVS, Magic and netgen | 86 devices and 10 ports match, 4 s |
| Planted fault `open_sense_emitter` | caught: LVS reports the first S unit's emitter as an unmatched net |
| Area | 29271 um2 (317 um by 92 um) |
| Wiring capacitance | 702 fF in all; RF 17 fF to VSS and 9 fF to ANODE_S, each anode about 76 fF to VSS and 31 fF to its output, each output about 57 fF to VSS |

Other benches of fumix.toml with the drawn pair extracted, each by `signoff sim -j 1 --samples 0` at the
corners named, before the detector was retuned (the CI run in the README has the figures after it):

| Bench | Figures | Run |
|---|---|---|
| detector | follower gain 0.876, 0.888 and 0.854 at tt, ss_cold and ff_hot; rl_port_db 4.98, 4.30 and 6.77 dB | last analysis 31 to 39 s |
| reading, tt | rl_error_db 1.308, 1.540 and 1.676 dB at -40, 27 and 125 C (1.023, 1.353 and 1.565 with the schematic pair); fwd_read_mv 10.38, 8.65 and 6.84 | last analysis 82 to 86 s |
| chip, tt | pass_20db 1, flag_5db 1; margins 0.69 mV (20 dB) and 2.45 mV (5 dB), power margins 4.39 and 5.09 mV | transients 353 s and 450 s, 453 s in the last analysis |
| chip, ff_hot | pass_20db 1, flag_5db 1; margins 0.62 mV (20 dB) and 2.22 mV (5 dB), power margins 4.18 and 5.10 mV | transients 423 s and 476 s, 488 s in the last analysis |

The chip bench's two transients took 353 and 450 CPU seconds, against 328 and 369 s for the same bench with
the schematic pair run 20 minutes earlier, with time points and iterations equal within 0.5%. The
extracted pair adds 41 capacitors and 15 transistors (the split sinks) to each detector. By the known cost
of a PSP transistor a Newton iteration, the transistors account for about 4%, and the rest is probably the
machine's load, which varied during these runs. The last analysis, the figure that the budget of 10
minutes a chip run has been held to, took 7.6 minutes against 6.3.
