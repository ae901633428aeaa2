Design review
=============

The plan was read before any circuit work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case,
and the plan was fixed before the schematics were drawn. A second reading of the
plan added cases 13 to 15; they are checked against the first circuit. A second review
was held after the first circuit landed, on its netlists, benches and waveforms, and
added cases 16 to 26; the revised circuit answers them. Cases 27 to 30 were found
while the model, the controller's testbenches and its flow were built. A third review,
held after the brief was built and signed off, read a clean-clone CI run, mismatch draws
at tt and ss_cold and probes of the generators' voltages, and added cases 31 to 37.
Case 38 was found while the testbenches were made cheaper.

Severity is serious, moderate or minor. "Covered by" names the bench, row or run
that shows the fix; a row name refers to ``signoff/eurvane.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - PTAT loop with common gates and R1 under M3: M3's drain is a second
       high-impedance node beside the amplifier output, so two low poles leave
       a phase margin near 0 degrees for any on-chip C1.
     - serious
     - M3 and M4 are each diode-connected with their own gates and the
       amplifier forces A = B. A and B are low-impedance, pg_ptat is the only
       high-impedance node and C1 on it is the dominant pole.
     - stability bench, row pm_ptat at every corner; powerup rows
   * - 2
     - With common gates the amplifier offset only moves M3's drain, so the
       trim would null an offset that never reaches VREF.
     - serious
     - The topology of finding 1 gives VR1 = UT ln 8 minus the offset over n,
       so the trim acts on VREF.
     - dc bench, spread_raw against spread at 30 samples; trim_sweep bench,
       row trim_step at tt and row trim_range at every corner
   * - 3
     - Weights from a first-order bandgap leave no room for the nonlinear
       current. This kit's pnp bows about 5 mV with PTAT bias, from its
       emission coefficient's temperature terms.
     - serious
     - Weights fitted to simulated VEB(T), VGS8(T) and VR1(T) by
       ``scripts/fit_weights.py``; the VGS8 corner shift is in the accuracy
       budget.
     - dc bench, rows tc and tc_tt; the fit in doc/notes.md
   * - 4
     - PGOOD falls during the search. The latches stay transparent and keep a
       trial code up to 15.5 mV off, which moves VREF by 6 to 14%.
     - serious
     - The DAC takes TRIM while CAL is high and the latches otherwise; LATCH is
       pulsed only at release with CAL still high; TRIM resets synchronously.
     - pgood_fall bench, rows pgood_fall_vref, pgood_fall_latch and
       pgood_fall_recal at tt; calbench with a PGOOD fall in every step of the
       sequence, row logic_bench
   * - 5
     - One clock a bit: the amplifier output needs about 2 us to swing to the
       trip point on half an LSB, so the last bits are misread.
     - moderate
     - Four clocks a bit; the controller takes 62 us. Case 21 found this too
       short and the bit now takes five cycles.
     - row residual from the dc bench's timed search
   * - 6
     - The power-up run ends at the 150 us deadline and reads the final value
       there, so the start-up row cannot fail.
     - moderate
     - The run ends 300 us after VDD reaches 1.62 V; the final value is the
       mean of the last 20 us, with under 0.05% drift.
     - powerup bench and ``scripts/powerup_measure.py``
   * - 7
     - A trim search in a DC analysis: with the hold switch open pg_ptat has no
       DC path, so SIGN and every calibrated figure are meaningless.
     - moderate
     - The search runs as a transient from the closed-loop operating point,
       and the code is then held for the sweeps.
     - dc bench
   * - 8
     - CAL ties the amplifier inputs to an undriven node, and charge injection
       moves it past the input range at ss_cold.
     - moderate
     - Both inputs are tied to A, M4's diode node.
     - powerup and dc benches at ss_cold
   * - 9
     - The search keeps the largest code below the offset, so the residual is
       one-sided up to one LSB plus the trip-point error.
     - minor
     - A half-step cell, on only while CAL is high, centres the residual within
       0.25 mV; the sense inverter trips near the closed-loop pg_ptat level.
     - row residual
   * - 10
     - 63 steered units give (2c - 63) steps, with no zero code.
     - minor
     - One fixed unit on the second folding node gives (2c - 64) x 0.25 mV,
       with code 100000 exactly zero.
     - trim_sweep bench, which prints zero_code_error_mv at code 100000
   * - 11
     - The trim step drifts 10% over temperature with the input pair in
       moderate inversion.
     - minor
     - Input pair in weak inversion. The first circuit's step still fell from
       0.60 to 0.41 mV per code over the range. The revision makes the DAC
       reference the DAC unit itself and feeds it from iref plus one PTAT unit,
       so the step follows the pair's gm (case 17).
     - trim_sweep bench, row trim_step_temperature at every corner
   * - 12
     - VEB at 125 C was put at 0.45 V; the model gives 0.57 V at 1 uA.
     - minor
     - Number corrected.
     - ss_hot corner of every row
   * - 13
     - Power-up runs have no offset to null, so a dead trim latch or a late
       LATCH passes every power-up row, and settle_us never contains the VREF
       step at release.
     - serious
     - Every power-up run shifts one amplifier input device's threshold by
       10 mV, with opposite signs for the two ramps, and fails unless the
       latches hold the searched code after release.
     - powerup bench, row latch_hold at every corner
   * - 14
     - R1 and R3 sit in separately drawn leaves, so they cannot be
       interdigitated, and LVS of each leaf would fail if they were.
     - serious
     - R1 and R3 are one leaf, eurvane_r13, drawn as interdigitated units of
       one width with end dummies.
     - eurvane_r13, drawn and LVS clean in its own configuration; its planted
       layout fault
   * - 15
     - At sf and fs with low resistors VREF at 27 C moves by about 31 mV
       against the 30 mV allowed, and the table's corners pair ss with high
       resistors and ff with low ones, where the shifts partly cancel.
     - moderate
     - Held for the level: with the fitted weights VGS8 carries about 0.3 V of
       VREF, and the sf and fs crossings with both resistor extremes give VREF
       at 27 C from 0.980 to 1.022 V. The same runs found a hot droop at fs
       (a load cascode of the PTAT amplifier in triode), fixed in the revision
       (case 20); the crossings then gave 0.9735 to 1.0157 V.
     - ``make crossings``; pending list
   * - 16
     - The CTAT loop has a second state (R2 driver and K1 copy at 19 nA, VREF far low). ``.noise`` at tt fell into it through ngspice's transient fallback, so its 4.9 mVrms came from the wrong state, and no start-up covered it.
     - serious
     - One state per loop, or a start-up that leaves the others. Benches that compute their own operating point print it and fail when it is not the circuit's state.
     - loop_start bench, rows ctat_start and nl_start at every corner; stability and noise benches check their operating point
   * - 17
     - Calibrated at 27 C, 3 of 30 mismatch samples exceeded 50 ppm/C. The trim step at the input fell from 0.60 to 0.41 mV over the range and the amplifier offset was 2.7 mV sigma, so the trim drifted by up to 1.1 mV.
     - serious
     - Amplifier 3 sigma offset within 3.5 mV with the input pair dominant, DAC unit the same device as its reference with a current that follows gm, step within 3% over temperature.
     - rows tc_samples (30 samples), amp_offset, trim_step_temperature
   * - 18
     - The code depends on the power-up temperature: at ff and 125 C the search found code 28 and the held code gave 55.9 ppm/C. The dc bench searched at 27 C at every corner.
     - serious
     - The dc bench searches at the corner's own temperature; systematic offset within 0.2 mV over the range.
     - dc bench, rows tc, vref27 and psrr at every corner; row systematic_offset
   * - 19
     - At high codes the closed loop fell into a low-current state (code 63 at 27 C, from 56 at -40 C), and code 0 reached only -15.1 mV.
     - serious
     - Unit current that follows gm, and the end codes run from the low-current state.
     - row trim_range at every corner
   * - 20
     - At fs, 1.62 V, 125 C the amplifier's diode-side load cascode entered triode and VREF fell 20 mV above 70 C.
     - serious
     - Fifth locked corner fs_hot; the amplifier's loads given headroom.
     - every row at fs_hot
   * - 21
     - Half an LSB drives the sense node at about 0.15 V/us, and a bit of 4 us was too short to reach the trip point from a rail, so one bit was misread.
     - serious
     - The sense inverter's input is shorted to its output for two cycles at the start of each bit (ZERO), five cycles a bit, 68 us in all.
     - decision bench, rows decision and decision_centre at every corner; residual on 30 samples
   * - 22
     - The step may fall 5% at 125 C, where the hot corners now calibrate, and 64 codes would cover only 15.2 mV.
     - moderate
     - The range is a row of its own at every corner.
     - row trim_range
   * - 23
     - sigma of the pair's VGS difference was 0.46 mV by the model's constants against 0.5 mV, with a 13% scatter of a 30-sample estimate.
     - moderate
     - M4 two units against sixteen of M3, common-centroid.
     - pair bench, row pair_sigma (30 samples)
   * - 24
     - The CPU budget did not close with samples at every corner, five corners, the extracted core and the new benches.
     - moderate
     - Samples at tt only, shorter search runs, a budget line for each part.
     - run times in the design notes
   * - 25
     - Before calibration VREF spreads about 5.6% (3 sigma), so a brown-out comparator referred to it can hold PGOOD low near 1.62 V.
     - moderate
     - Application note on where PGOOD must come from.
     - datasheet, section Power-good
   * - 26
     - The kick clears dlrtp latches, which have only Q and RESET_B, so a clear would give code 000000.
     - checked, not a fault
     - The MSB is stored inverted, so a clear gives 100000.
     - powerup waveforms, read in the second review: VREF before release is 0.95 and 1.05 V with the opposite input shifts
   * - 27
     - A model with the summing weights taken from the unit counts (61/130, 61/109 and 61/10) was 5.9 mV off the transistors at tt. The summing copies sit at VDS 0.262 V against a Vdsat of 0.254 V and copy 0.2 to 0.5% low, and node B leaks 0.9% of the unit current at 125 C.
     - moderate
     - The model testbench runs the summing mirror on the generators' own gates and takes each weight, as a quadratic in temperature, from its copy's share of VREF. The copies' accuracy itself was left as it is, since it moves VREF by less than 0.5% and the TC rows hold.
     - row model at every corner (0.43 to 0.71 mV in the CI run of commit 36ac997)
   * - 28
     - The trim reaches VR1 only in part: from code 16 to 48 the input error moves 17.4 mV and VR1 14.3 mV, because the pair's VGS difference rises as the current falls in moderate inversion. A model with VR1 = n UT ln 8 - error was 1.65 mV off on code 34.
     - minor
     - The model solves VR1 = dVGS(I) - error with the slope of dVGS against ln I fitted per temperature from two PTAT cores at codes 16 and 48.
     - row model, on the code the model's own search keeps
   * - 29
     - TRIM resets synchronously, so it is unknown from power-on until the first clock edge.
     - checked, not a fault
     - CAL is low during that time and the DAC runs from the latches, so only the read-back pins see it. The datasheet says that TRIM is valid once CAL_DONE is high.
     - reset test, row logic_reset, sampling every output from the first edge on
   * - 30
     - PGOOD is asynchronous and clears the synchroniser at once. Timed as an ordinary input it would ask for hold and removal checks that a brown-out cannot meet.
     - minor
     - The flow constrains PGOOD with a 20 ns bound and no hold check, and the release passes the two synchroniser flops.
     - flow bench, rows slack_setup and slack_hold at the slow and fast corners
   * - 31
     - The hot-end rise is made in the PTAT core: node B and s3 leak to the substrate, the
       core's mirror carries VR1/R1 plus that leakage, and every copy of pg_ptat copies it
       (VREF 2.14 mV up from 95 to 125 C at tt on the extracted core).
     - serious
     - Eight nfet_01v8 60/1.5 junction cells on A (ports JD and JS, tied to A in the top
       level) balance the leakage, since a smaller current in M4 lowers VR1. Their drains and
       sources are kept on separate ports because Magic's extraction counts the diffusion of a
       device with both terminals on one net twice.
     - row hot_rise at tt and the printed row hot_rise_corners (dc testbench); the contribution
       table of every leaf at 95, 110 and 125 C from ``make hot_end`` in the design notes
   * - 32
     - The slope of VREF(T) spreads 14 to 15 ppm/C (1 sigma) over mismatch, and no one line
       explains it.
     - serious
     - A sensitivity table from whole-circuit simulation (``make sensitivity``) gives each
       contributor a sigma line. The largest were the cascodes, because every weight unit sat
       at the edge of saturation; MPD at 1/6 gives them headroom. Sizing the CTAT and
       nonlinear units to a quarter of their sigma is not done (see the pending list).
     - rows tc_samples (25 ppm/C, every sample) and slope_sigma (printed); the sensitivity
       table in the design notes
   * - 33
     - Larger weight units slow the start-up: the search can begin on a DAC reference that
       has not settled.
     - serious
     - The power-up testbench prints the DAC reference's distance from its held value at the
       first trial bit. Stacked units (three 24/20 in series) were tried and left ctat_start
       at 4.6 to 7.6 us, so they are not in the circuit.
     - row search_reference (at most 1%, both ramps, every corner); rows ctat_start, nl_start
   * - 34
     - The CPU time of CI did not close for a two-core machine.
     - serious
     - trtol restored to 7 in the decks with the controller, KLU in the long decks, held-code
       runs of 0.4 us with the latch code read back, a short search for the rejection samples.
     - CPU time of each testbench in the design notes (Run times) and of the whole run in the
       README
   * - 35
     - A drift budget of 0.7 mV of trimmed input error contradicts a per-sample TC of 25 ppm/C.
     - moderate
     - The own row trim_drift is tightened to 0.2 mV on every sample.
     - row trim_drift (30 samples)
   * - 36
     - A 30-sample row cannot resolve its limit alone.
     - moderate
     - The rejection row's mean - 3 sigma is reported beside it, and the sensitivity table
       predicts the sigma of the slope.
     - row psrr_samples (30 samples at ss_cold); design notes, Supply rejection and Weights
       under mismatch
   * - 37
     - The slope change of 12.5 ppm/C for 1% of the PTAT weight would mislead the sizing.
     - moderate
     - Sensitivities come from whole-circuit simulation. A VT error on a PTAT unit mostly
       shifts VREF and hardly tilts it; the CTAT and nonlinear units and the cascodes tilt it.
     - sensitivity table in the design notes
   * - 38
     - With a 10 us ramp the trim latches do not reliably come out cleared to 100000: the
       power-up testbench left 010000 at tt and 011111 at ss_hot and fs_hot before the
       search, and the state moves with the simulator's step settings. Case 26 assumed a
       cleared latch.
     - minor
     - Not fixed. The search sets every bit, so the calibrated code and VREF do not depend
       on it; VREF before calibration does, and PGOOD must not come from it (case 25).
     - power-up testbench latch waveforms (design notes, Run times); the pending list
