Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by
hand. A second reading of the plan and the specification followed, also by hand. The tables keep each
finding, the fix, and the bench that now covers it. A bench named here runs in ``signoff run`` on the
schematics, with the mixer diodes and det_pair extracted. Where the covering part is not built yet, the
table says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A single coupled line carries one detector's reflection to the other at 0.98 of its amplitude, so
       a 10 dB load reads anywhere from 6.1 to 17.2 dB.
     - high
     - The bench coupler is two reciprocal 15 dB sections in the order chip, forward, reverse, load, each
       with its isolated port terminated inside the model.
     - coupler bench (coupling, directivity and through loss at 58, 61 and 64 GHz); detector bench
       (``rl_port_db``); reading bench
   * - 2
     - An rsil feed behind a PMOS mirror changes nothing, so the law stays ln I0(x) and a 10 dB load
       reads 2.3 to 2.7 dB wrong.
     - high
     - Sense and reference feeds hang from one stiff node per pair (det_ref), held by a loop with a few
       ohms of output resistance.
     - detector bench (``law_error_db``, ``dref_rout_ohm``, ``det_ref_pm_deg``); reading bench at -40,
       27 and 125 C
   * - 3
     - The operating point has no LO, so Cext charges to the LO-off BB level and the amplifier rails for
       10 to 100 ms when the LO starts.
     - high
     - The receive bench holds BB at its LO-on level through the operating point, so Cext starts at a
       settled Cext's charge (finding 16). BB_OUT's mean and residue are printed and bounded. The datasheet,
       with the LO-on settling time, is not written yet.
     - receive bench (``cg_db``, rows ``bb_out_level`` and ``bb_out_residue``)
   * - 4
     - With the emitter on the RF node the output falls with power, so OUT - REF reads with the wrong sign
       and the self-test inverts.
     - high
     - Readings are REF - OUT. The return-loss comparator decides (REV_REF - REV_OUT) < (FWD_REF - TAP).
     - chip bench (``pass_20db``, ``flag_5db`` and the decision margins beside them); the logic bench is
       not built yet
   * - 5
     - A 0.3 mV StrongARM kicks TAP and FWD_REF by 32 to 62 mV against 1 to 4 mV of margin.
     - high
     - A continuous-time preamplifier (gain 13 to 23) ahead of a small StrongARM and an SR latch; the
       return-loss comparator fires three cycles after the power comparator.
     - comparator bench (trip point and decisions at +-0.5 mV at each corner); chip bench mismatch rows
   * - 6
     - A follower on a resistor has a gain of 0.63 to 0.67 at ss_cold.
     - medium
     - NMOS current-sink load. The gain is 0.87 at tt with 16 follower units, under the 0.9 target, and the
       dummy divider keeps both pairs equal.
     - detector bench (``follower_gain``, ``vout_rest``); reading bench at -40 C
   * - 7
     - The function figure is taken at 20 MHz, on the amplifier's roll-off.
     - medium
     - GBW 427 MHz at tt and a closed-loop bandwidth of 20 MHz or more at every corner.
     - amp bench (``gain_20mhz_db``, ``bw_mhz``); receive bench; the model is not built yet
   * - 8
     - About 320 detector HBTs make a chip run 12 to 18 CPU minutes.
     - high
     - LO-on start, selft = 0 on the detector units, one sequence for each load. The LO now follows
       LO_EN for 15 ns a load (finding 22), the chip decks set xtrtol to 2, and each sequence stops 1.25 ns
       after DONE's clock edge. A chip run takes 10.1 to 12.0 minutes in the CI run of 368bb47, over its 10,
       and 5.2 to 6.6 minutes in that of 83ec0bc on a machine about 1.9 times as fast, and stands in the
       pending list with three recorded attempts (``chip_run_time``).
     - CPU table of the README, from the CI run; pending
   * - 9
     - BIAS = 0 gives the mixer no current, and BB falls below the amplifier's input range.
     - medium
     - The mixer branch is (code + 1) units of 25 uA.
     - mixer bench (``bb_dc_code0``, ``bb_dc_code7``, rows ``bb_level_code0`` and ``bb_level_code7``)
   * - 10
     - The BB level moves with the antenna load's standing wave, down to 0.13 V in the worst case.
     - medium
     - The mixer bench prints the LO-on BB level for every load, and a row holds each inside the
       amplifier's input range.
     - mixer bench (rows ``bb_level_*``)
   * - 11
     - The budget left out the coupler's through path and the reflected wave leaking into the forward port.
     - low
     - Both are budget lines. The through path measures 0.75 dB for the pair, more than the 0.57 dB planned.
     - coupler bench (row ``coupler_through``); reading bench
   * - 12
     - .noise runs without the LO and cannot see the pumped mixer.
     - low
     - The noise bench biases Q3 at its LO-averaged current from a transient and says the figure is an
       estimate.
     - noise bench (stretch row)
   * - 13
     - A 35 dB detector match cannot hold over the HBT corners.
     - high
     - The dual-directional coupler of finding 1.
     - coupler bench; reading bench at -40, 27 and 125 C
   * - 14
     - The coupler's Q was not stated, and at Q = 10 the reading's high side reaches +2.6 dB.
     - medium
     - The coupler model states Q = 30 for each section. The datasheet's sensitivity to Q is not written
       yet.
     - coupler bench (row ``coupler_through``); reading bench
   * - 15
     - 16 diode units at a few uA load the 150 ohm tap by 27 to 36%.
     - medium
     - 0.31 uA a unit, a series DC block at the input, and the feed scaled up; the termination is the
       only DC return. The drawn pair added about 26 fF on RF and took the port match to 4 to 7 dB, so the
       L-match was retuned on the extracted pair (17.1 to 26.5 dB at the three corners).
     - detector bench (``rl_port_db``, ``read_16dbm_mv``, ``law_error_db``)

Cases worked after the first review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The budget leaves out random detector offset. At 125 C one sigma is about half the reverse
       reading, and about a third of chips would miss 2 dB.
     - high
     - The reading bench prints the tester's reading, each pair's LO-on difference less its LO-off
       difference, and a row holds it in every one of 10 mismatch samples at tt. It held with the
       schematic pair (worst 1.93 dB), but with the drawn pair extracted two samples read 2.02 and 2.10 dB.
       A 4 ohm pad before the forward detector now takes the coupler's through loss off the forward
       reading, which centres the reading, and every sample holds (design notes, Drawn core).
     - reading bench (row ``rl_reading_corrected``)
   * - 2
     - The reading bench used one load phase, and directivity moves the reading by +0.94 or -0.85 dB with
       the phase.
     - high
     - The reading bench runs the two load phases that put directivity at its extremes (found by an ac
       sweep of the coupler and the load) and takes the error of larger magnitude as ``rl_error_db``.
     - reading bench (``rl_error_high_db``, ``rl_error_low_db``)
   * - 3
     - At 125 C the 20 dB margin is 1.5 sigma, so about 7% of good antennas fail, and mismatch runs at
       one corner only.
     - high
     - A 5-bit offset trim of the return-loss comparator, searched with the LO off at every self-test
       (finding 21), and the self-test's mismatch samples at ff_hot as a make target.
     - chip bench mismatch rows; ``make selftest-ff-hot``
   * - 4
     - No transistor run shows that the power check rejects a missing or weak LO.
     - high
     - The threshold is made by pwr_ref (an rhigh resistor on a mirror current). A bench runs the whole
       front end with no LO and with the LO 10 dB low at every corner, and requires PWR_OK = 0 and the
       sequence to end with PASS = 0. Met at tt, ss_cold and ff_hot in the CI run.
     - powercheck bench (rows ``power_check_no_lo`` and ``power_check_low_lo``); comparator bench (row
       ``power_threshold``)
   * - 5
     - A START held longer than the sequence either restarts it or is ignored, depending on the design.
     - medium
     - A sequence starts only on a rising edge of START sampled by CLK, and START must fall before the
       next. Run inside ngspice with START held for 100 cycles, outside the project; the held-START case
       belongs in the logic bench, which is not built yet.
     - pending (``logic_bench``)

Review of the first landing
---------------------------

The first front end was read at tt (netlists, benches, waveforms of the chip bench and a CPU profile), and the
revised plan was then checked by hand. Findings 16 to 24 come from the landing and 25 to 30 from the revised
plan.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - Cext joined BB_AC only after BB had settled, on 1 pF of trace, so BB_OUT slewed to 0.06 to 0.20 V and
       the chip bench's gain figures were no conversion gain. The noise bench ran through the same fixture.
     - high
     - A receive bench. BB is held at its LO-on level (measured by a short LO-on run of the same corner and
       sample) through the operating point, which leaves Cext at a settled Cext's charge, and for the LO's
       first 7 ns (the last 4 ns through 100 ohm, so the LO ripple builds up while held); the echo then
       starts and the window opens 25 ns later. The top-plate hold of the plan was
       built first and failed (design notes). The noise bench uses a plain Cext.
     - receive bench (``cg_db``, rows ``bb_out_level`` and ``bb_out_residue``); noise bench
   * - 17
     - The preamplifier settled in about 26 ns, and decisions taken 5 ns after an input change were wrong.
     - high
     - A folded-cascode preamplifier with a time constant of 1.28 to 1.38 ns and a gain of 10.4 to 13.2.
     - comparator bench (rows ``comparator_tau``, ``comparator_gain``, ``comparator_alternating``)
   * - 18
     - Both SR latches started as a pass through a dropped ``.ic``.
     - medium
     - An AOI latch with a clear input; a cleared or undecided latch reads as a fail; no ``.ic``. The
       sequencer clears both latches in cycles 0 and 7 and while reset is asserted.
     - comparator bench (row ``comparator_cleared``); chip bench
   * - 19
     - DONE and PASS kept the old verdict for 2.5 cycles after a new START.
     - medium
     - Both clear on the edge that starts the sequence, three cycles after the START pin at most.
     - chip bench (``DONE`` low at 30 ns in each sequence); the logic bench is not built yet
   * - 20
     - The follower sink was in triode at ff_hot, with a gain of 0.77.
     - medium
     - Follower units of Nx = 8 rest 70 mV higher, so OUT sits at 0.18 to 0.20 V, about 31 mV above the
       sink's saturation at ff_hot; the sink is built of 10 um fingers so that it carries the 32 uA meant.
       With the pair extracted and the bench's transients run to 4.5 ns, so that the output has settled, the
       follower gain is 0.904, 0.898 and 0.873 at ss_cold, tt and ff_hot (CI run of 368bb47, pair extracted,
       followers at 16 uA) and was 0.879 or more at the crossed corners (``make crossings`` on b59591e, before det_ref and
       the follower current changed).
     - detector bench (row ``follower_gain`` at each corner); ``make crossings``
   * - 21
     - Untrimmed, the offset at the return-loss comparator had a sigma near 1 mV against a 20 dB margin of
       1.0 to 1.3 mV.
     - high
     - A 5-bit trim of the return-loss comparator, searched with the LO off at every self-test, and the
       tester's LO-off subtraction for the reading.
     - chip bench mismatch rows; reading bench (row ``rl_reading_corrected``); ``make selftest-ff-hot``
   * - 22
     - A chip run took 28 to 31 CPU minutes, and signoff run 71 minutes on 8 cores.
     - high
     - The LO follows LO_EN (15 ns a load), the transient steps up to 100 ps with the LO off, the antenna
       line sets no breakpoints, and the gain window moved to the receive bench. The chip and power-check
       decks now set xtrtol to 2 (ngspice lowers trtol to 1 for the sequencer's XSPICE devices otherwise),
       and the detector bench runs with chgtol 1e-11. fumix's signoff run takes 326 CPU minutes, within
       its 350; a chip run 10.0 to 12.0 against 10 and a power-check run 6.5 to 7.3 against 5 (pending).
     - CPU table of the README, from the CI run; pending (``chip_run_time``, ``powercheck_run_time``)
   * - 23
     - Gear at 1 ps read the detectors 10 to 21% low.
     - medium
     - Each 61 GHz bench's settings are compared with a fine reference (trap, reltol 1e-4, 0.25 ps), and the
       chip, power-check and receive benches moved to trap. At xtrtol 2 the chip and power-check settings
       read the detectors 3.3% and 3.5% low, against decision margins of 0.66 mV and more.
     - accuracy bench (``make accuracy``); design notes
   * - 24
     - The offset figure divides by each sample's own reading.
     - low
     - The detector bench also prints the offset against the sample's signal net of the offset.
     - detector bench (``offset_nominal_pct``)
   * - 25
     - A comparator fired on the edge that writes the next trial bit sees the previous code.
     - high
     - Each bit is written on the rising edge, and the comparator fires in the low half through a kit
       clock gate on the inverted clock. The DAC is offset by half a step.
     - comparator bench (``trim_lsb_mv``, ``comparator_search``); chip bench (trim codes); logic bench not
       built yet
   * - 26
     - With the LO on through the trim, the search nulls the load's own signal.
     - high
     - The power comparator fires in cycle 1 with LO_EN low, and a high PWR_OK ends the sequence with
       PASS = 0.
     - powercheck bench (row ``power_check_lo_in_trim``)
   * - 27
     - The return-loss latch held the last trim decision through the final decision.
     - medium
     - Both latches are cleared again in cycle 7.
     - chip bench; logic bench not built yet
   * - 28
     - One IF period opened as the echo starts reads low, a BB-held Cext puts BB_OUT off its level, and 10 mV
       of drift reads as a 0 dB tone.
     - medium
     - The echo starts when BB is let go, at a phase that keeps bb_amp's start-up transient small, and the
       window opens 25 ns later; BB_OUT's mean and its residue after the mean and the tone are taken out
       are printed and bounded (residue 0.94 to 1.85 mV at the three corners, CI run).
     - receive bench (rows ``bb_out_level``, ``bb_out_residue``)
   * - 29
     - The CPU table did not add up, and LO_EN stayed high for 30 ns a load.
     - medium
     - LO_EN is high from the falling edge of cycle 7 to the rising edge of cycle 9, 15 ns a load. The
       CPU table now takes each run's wall time, which matched ``time .ci/run``, because ngspice's total
       analysis time restarts at every ``reset`` of a deck and read the chip and power-check runs low.
     - CPU table of the README, from the CI run
   * - 30
     - The power threshold sat one offset sigma above a weak LO's reading at ff_hot, and the trim spanned
       3.5 sigma there.
     - low
     - pwr_ref's resistor is now an rppd, nearly flat in temperature. In the chip and power-check benches
       the threshold sits 4.2, 4.2 and 4.1 mV above a 10 dB low LO's reading and 6.3, 6.3 and 4.8 mV below
       the nominal one at ss_cold, tt and ff_hot (CI run, with the forward pad), against an untrimmed sigma of about 1.1 mV (forward pair
       and power comparator, 10 to 30 samples at tt and ff_hot). With 24 follower units the trim spans
       8.2 mV at ff_hot against 4 sigma of 5.8 mV (detector pairs and comparator together).
     - powercheck bench (``low_lo_margin_mv``); chip bench (``pwr_margin_*``); comparator bench
       (``trim_range_mv``)


Review of the second landing
----------------------------

The second landing was run again on a clean clone, and its netlists, the layout script and the chip, reading,
detector and noise benches were read and probed. The revised plan was then checked against its budgets by
hand. Findings 31 to 37 come from the landing and 38 to 45 from the plan. Findings 33 to 35 and 41 to 45 belong
to the self-test's margins, which the fourth landing covers.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - Both analog configurations listed undrawn cells, so their rows counted as met only on the schematic
       and stood as ``tool:`` rows.
     - medium
     - Each analog configuration lists its drawn cells alone (mixer_diodes; det_pair with mixer_diodes), and
       the other cells come in through ``[spice] include`` as subcircuits that ``make netlist`` restores from
       xschem's netlists. Both ``tool:`` rows are gone.
     - ``signoff run`` of signoff/mixer_diodes.toml and signoff/det_pair.toml (SIGNOFF PASS, CI run)
   * - 32
     - det_pair's RF bus ran 210 um of 0.3 um Metal2 along one row and ANODE_S joined its trunk 80 um from
       the port. With the routes' resistance put in by hand the detector's match fell from 26.5 to 17.1 dB
       and its -16 dBm reading from 8.44 to 4.92 mV.
     - high
     - det_pair redrawn with its diode units in a 10 by 6 array, RF and ANODE_S on TopMetal1 pads at the
       sense units' centroid. Each RF route's resistance and inductance is estimated from the drawn geometry
       and sits in det_core (RF 0.50 ohm and 5 pH, ANODE_S 0.37 ohm and 4 pH), and the mixer diodes' A and B
       buses are 1.5 um wide with their estimates in the mixer (1.64 and 1.29 ohm, 17 pH each). The
       detector's L-match was retuned (L1 d = 32 um, C1 7.2 um), and det_trap's spiral (d = 26.5 um) now
       resonates at 61 GHz with the ANODE_S route in series. Magic's resistance extraction was tried on both
       cells and carried no route resistance to the devices (design notes).
     - detector, reading, chip, powercheck and mixer benches at the three corners (CI run: port return
       loss 23.9, 16.2 and 18.7 dB, reading -1.28 to 1.16 dB, every self-test and power-check verdict met,
       20 dB margin 0.66 to 0.80 mV, il_db 1.78 to 1.98 dB); before and after at tt in the design notes;
       ``make accuracy``
   * - 33
     - The comparator fires while FWD_REF still falls and TAP lags it, so FWD_REF - TAP is 0.082 of the
       forward reading instead of 0.099 and the trip point sits about 0.8 dB above 10 dB.
     - high
     - The return-loss comparator's FWD_REF pin now sees REF through the tap's own source resistance (a copy
       of both divider resistors in parallel, the divider's TOP pin), the divider is 1 kohm a unit, the
       det_pair followers run at twice the current, and det_ref's loops settle its stiff node within about
       8 ns. B's share of the forward reading at firing is printed by the chip bench against the divider's
       settled ratio. It is within 2% at tt but not at ff_hot, where the forward reading still rises as
       det_ref's node recovers, so the row stands in signoff/pending with three attempts.
     - chip bench (``tap_ratio_error_*_pct``, rows tap_ratio_20db and tap_ratio_5db, pending at ff_hot);
       ``make trip-point`` (README)
   * - 34
     - The trim spans about plus or minus 1.9 sigma of the total untrimmed offset at ss_cold.
     - medium
     - Seven bits with a step 1.6 times finer than before: 0.105 to 0.160 mV a step, a span of 13.5 mV at
       ss_cold and 20.5 mV at ff_hot, so plus or minus 4 sigma of about 1.6 mV at every corner.
     - comparator bench (rows trim_range at 12.8 mV and trim_lsb); ``make selftest-ss-cold`` (commit bbbca78, pairs and diodes extracted:
       10 of 10 samples pass the 20 dB load and flag the 5 dB load at ss_cold, trim codes 53 to 89 of 0 to
       127, README)
   * - 35
     - The untrimmed power comparator passes an LO 3 dB low by 0.7 mV against 0.84 mV of its own sigma.
     - high
     - The power comparator is trimmed with its threshold switched out, and its final threshold is about
       2.8 mV. With the LO 3 dB low and the 20 dB load the self-test passes, and an LO 10 dB low is rejected, at
       every corner.
     - powercheck bench (rows power_check_weak_lo and power_check_low_lo at the three corners); ``make
       powercheck-mismatch`` (commit bbbca78, 10 samples at tt: every sample rejects the LO 10 dB low and
       passes the LO 3 dB low; at the power preamplifier's output the two decisions sit 6.1 and 13.9 sigma
       from zero, README)
   * - 36
     - With the LO off, the chip bench's 5 dB sequence rang point to point (REV_RF 101 mV peak to peak), the
       trim ended one code off and the LO-off residue read 3.1 mV instead of 1.3 mV.
     - medium
     - The antenna's ideal line was the cause: with its breakpoints off, ngspice stepped past its delay and
       extrapolated the delayed wave. The chip, power-check and accuracy benches now give the line seven turns
       (115 ps), longer than their 100 ps maximum step, which leaves the reflection at 61 GHz as it was. No
       maximum step was added. Both benches print REV_RF's, FWD_RF's and the antenna's LO-off peak to peak,
       and every margin as a mean over the nanosecond before firing beside its value at firing.
     - chip and powercheck benches (``rev_rf_lo_off_pp_mv_*`` 0.96 to 1.68 uV, ``trim_code_*`` 15 for both
       loads, ``preamp_rl_lo_off_*`` 0.97 to 1.35 mV, CI run); ``make accuracy``
   * - 37
     - The noise bench's conversion window opened at 10 ns, while BB still settled, so the conversion read
       low and the noise figure high.
     - low
     - The noise and mixer benches both open their window at 30 ns. From 20 ns the mixer bench had read the
       conversion loss 1.3 dB high.
     - noise bench (``nf_dsb_db`` 35.7 to 37.7 dB); mixer bench (``cl_db`` 8.6 to 10.5 dB), CI run
   * - 38
     - The 4 ohm pad centres the reading for a coupler Q of 30 only (centre +0.73 dB at Q = 15).
     - medium
     - Open: the model's sweep over Q and a datasheet curve.
     - model sweep and datasheet, not built yet
   * - 39
     - When the LO starts, BB_OUT rails for 10 to 100 ms until Cext settles, and no bench shows it.
     - medium
     - Open: the datasheet states the settling time. A fast-settle mode is work beyond the specification.
     - datasheet, not built yet
   * - 40
     - 80% of the output noise at 1 MHz is bb_amp's first stage, so the noise stretch needs a quieter
       amplifier as well as more conversion.
     - low
     - Open, beyond the specification, after the model, logic and datasheet.
     - noise bench (stretch row)
   * - 41
     - No untrimmed comparator fits three sigma on both sides of the window between an LO 3 dB low and one
       10 dB low, and a trim searched with pwr_ref in would null the threshold too.
     - high
     - pwr_ref has three levels (zero during the power trim's search, the final threshold, and a higher check
       level before any trim), selected by REF_EN and REF_HIGH from the sequencer, and both comparators are
       searched in the same LO-off cycles.
     - comparator bench (pwr_trip_mv, pwr_trip_high_mv, pwr_ref_settle_mv and their rows); powercheck bench;
       ``make powercheck-mismatch`` (commit bbbca78, README)
   * - 42
     - Six bits of a kT-scaled step span only 10.75 mV at ss_cold, short of 12.8 mV, and a coarser step breaks
       the 0.3 mV step at ff_hot.
     - medium
     - Seven bits, with fingers 10.4 um long so that a 32-code trial's settling error, about one step after
       5 ns, costs at most about 0.2 mV. DONE rises 13 cycles after the START pin.
     - comparator bench (trim_range, trim_lsb); chip bench (DONE at 132 ns within 16 cycles, pass_20db and
       flag_5db)
   * - 43
     - Raising the LO earlier for settling would overlap a longer search, and each added cycle costs about
       90 CPU minutes over CI.
     - high
     - LO_EN still rises on the falling edge after the last trial, so the LO is on for 15 ns a sequence as
       before. The settling was sought inside the 10 ns (matched tap source, 1 kohm divider, followers at
       twice the current, fast det_ref), and no cycle was added.
     - chip bench (tap ratio rows, pending at ff_hot); README's CPU table
   * - 44
     - The repairs' additions overran the CPU budget, and the plan's one cut, smaller detector arrays, would
       undo findings 41 and 42.
     - medium
     - The trip point is a make target. The power check's 3 dB low case added a whole sequence to each
       power-check run with no cut found for it, so its overrun is listed in signoff/pending with the CI run's
       figures.
     - README's CPU table (CI run); signoff/pending (chip_run_time, powercheck_run_time)
   * - 45
     - After the LO-off subtraction each pair's responsivity still varies about 6.5% sigma, so the
       production reading reaches about -2.3 dB at ff_hot and -40 C.
     - medium
     - A responsivity-mismatch line stands outside the locked total in the plan's error budget, and ``make
       reading-mismatch`` runs 30 samples at ff and -40 C against 2 dB as an expected miss.
     - ``make reading-mismatch`` (commit bbbca78: missed as expected, a listed miss in signoff/pending;
       each phase's error holds 2 dB at 3 sigma, the signed worst phase does not; README)
