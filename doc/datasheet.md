# Eurvane datasheet

Eurvane is a curvature-compensated current-mode bandgap reference for SKY130. It delivers
1.000 V from a 1.62 to 1.98 V supply over -40 to 125 C and nulls its PTAT amplifier's
offset with a 6-bit trim at every power-up. Every figure below is simulated in ngspice.
The drawn core (the PTAT generator, its amplifier, the nonlinear generator and the R1 and
R3 array) is simulated from its extracted netlist with wiring capacitance, and the other
blocks from their schematics with junction areas and estimated wire loads. The Verilog-A
model does not exist yet, so no figure comes from it.

## Functions

- Reference voltage VREF from three summed currents into R4: a subthreshold PTAT current
  (two units of M4 and sixteen of M3 across R1), a CTAT current (pnp_05v5 VEB across R2) and a
  nonlinear current (VGS of the subthreshold M8 across R3).
- Kick start-up that releases once the PTAT core conducts and clears the trim latches to
  mid-scale.
- Power-up offset calibration of the PTAT amplifier through a 6-bit current DAC in its
  folding nodes, run by the controller `eurvane_cal` from a 1 MHz clock.
- Read-back of the calibrated code on TRIM[5:0] and of completion on CAL_DONE.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | output | 1.000 V; source impedance is about R4 (61 units, 419 kOhm at 27 C), so only gate loads; 2 pF in the testbenches |
| PGOOD | input | power-good from the brown-out detector; high starts calibration, low resets the controller while the latches keep their code |
| CLK | input | 1 MHz calibration clock |
| CAL_DONE | output | high once the PTAT loop runs on the calibrated code |
| TRIM[5:0] | output | calibrated code |

## Trim

The DAC steers 63 binary-weighted units (nfet 0.55/20) between the amplifier's two
folding nodes, and its reference diodes are the same device. The reference current is
iref plus one PTAT unit, so the unit current follows the input pair's gm and the step
at the input holds over temperature. Four fixed units and a half unit put the zero near
code 33.6, so a nominal part searches code 34.

| Quantity | Value | Source |
|---|---|---|
| Code at reset | 100000 | trim latches cleared by the start-up kick |
| Step at the amplifier input | 0.543 mV per code, codes 16 to 48, closed loop | trim_sweep testbench, tt |
| Step at VREF | -2.99 mV per code, codes 16 to 48 | trim_sweep testbench, tt |
| Step at -40 and 125 C against 27 C | 0.984 and 1.000 at tt, 0.975 to 1.017 over the five corners | trim_sweep testbench, every corner |
| Closed-loop error at codes 000000 and 111111 | -16.59 and +16.34 mV at tt, -16.12 and +15.74 mV at ss, from a tenth of the normal current | trim_sweep testbench, every corner |
| Input error at code 100000, drift over -40 to 125 C | 0.019 mV at tt, at most 0.085 mV (fs_hot) | trim_sweep testbench, every corner |

The trim_sweep figures are from `signoff sim signoff/eurvane.toml trim_sweep --corner C
--samples 0` on the drawn amplifier, run at each corner before the CI run named under
Performance.

## Power-good

Before calibration VREF spreads by about 1.5% (3 sigma, from the 0.52% sigma/mean of the
raw VREF in the Performance table); the first circuit spread by 5.6%. A
brown-out comparator referred to the untrimmed VREF can therefore hold PGOOD low near
1.62 V, and calibration would never start. PGOOD must come from a detector whose
threshold holds with the untrimmed VREF, or from a supply monitor of its own.

## Calibration timing

| Step | Clock cycles | Action |
|---|---|---|
| sync | 2 | PGOOD passes two flip-flops |
| wait | 32 | core and supply settle |
| hold | 2 | CAL high: amplifier inputs tied to A, output released from pg_ptat, sense inverter on, DAC fed from TRIM |
| search | 6 x 5 | trial bit set with ZERO high for two cycles, SIGN read at the fifth edge, bit kept when SIGN is high, MSB first |
| release | 2 | LATCH pulsed with CAL still high, then CAL low and CAL_DONE high |

While ZERO is high the sense inverter's input is shorted to its output, so each bit
starts with the amplifier output at the trip point and has three cycles to move on half
an LSB. CAL_DONE rises 68 us after PGOOD. A PGOOD fall at any step drops CAL at once, so the DAC
returns to the latched code and a trial code is never kept.

## Performance

Limits are the specification's. The runs are the CI run of commit c723f8f (`bash .ci/run`
in a clean clone, 24.8 minutes on 8 cores) unless a row names another. The corners are tt,
ss_cold, ss_hot, ff_hot and fs_hot, and every part calibrates at its corner's temperature.

| Parameter | Condition | Value | Limit | Source |
|---|---|---|---|---|
| VREF after power-up and calibration | five corners, 10 and 100 us ramps, input shifted by about 9 mV | 0.9976 to 1.0121 V | 0.97 to 1.03 V | powerup testbench |
| Settling to 0.2% after VDD crosses 1.62 V | same | 70.5 to 72.9 us | at most 150 us | powerup testbench |
| Supply current | tt, 1.8 V, 27 C | 26.2 to 26.7 uA (includes the testbench's 0.3 uA shift current) | at most 80 uA | powerup testbench |
| VREF at 27 C after calibration | every corner | 0.9907 to 1.0043 V | 0.97 to 1.03 V | dc testbench |
| Box TC, -40 to 125 C | tt / ss_cold / ss_hot / ff_hot / fs_hot | 15.1 / 17.3 / 17.3 / 25.8 / 16.7 ppm/C | at most 50 (12 at tt, stretch) | dc testbench |
| Box TC, every mismatch sample | tt, 30 samples | 12.5 to 49.3 ppm/C | at most 50 | dc testbench |
| Drift of the trimmed input error, -40 to 125 C | tt, 30 samples | 0.011 to 0.235 mV peak to peak | 0.7 mV (own budget) | dc testbench |
| DC supply rejection, 1.62 to 1.98 V | worst corner (ss_cold) | 49.2 dB | at least 46 dB | dc testbench |
| VREF spread at 27 C, sigma/mean | tt, 30 samples, before / after calibration | 0.52% / 0.46% (3 sigma 1.37%) | 3 sigma within 2% after calibration | dc testbench |
| Amplifier input error after calibration | tt, 30 samples | 0.006 to 0.266 mV | 0.5 mV (stretch) | dc testbench |
| Amplifier input offset | tt, 30 samples | 0.596 mV sigma | 3 sigma within 3.5 mV (own budget) | offset testbench |
| Phase margin, PTAT / CTAT / nonlinear loop | every corner | 57.9 / 67.3 / 82.1 degrees at least | at least 50 degrees | stability testbench |
| Output noise 0.1 to 10 Hz | tt | 30.3 uVrms, an estimate from .noise | printed | noise testbench |

The worst sample of the TC row (sample 4, code 36) rises by 8 mV from -40 to 125 C while its
trimmed input error drifts only 0.12 mV, so its slope comes from mismatch that the trim
does not reach (the summing weights and the subthreshold pair), not from the trim.

![VREF over temperature](vref_temperature.png)

VREF over temperature on the code searched at each corner's temperature (dc testbench
runs of the CI run of commit c723f8f, plotted by `scripts/plot_datasheet.py`). ss_cold and
ss_hot lie on one curve, since both run at 1.62 V with high resistors and both searched
code 34.

![Power-up at tt](powerup_tt.png)

Power-up at tt with a 10 us ramp (powerup testbench run of the same CI run). VREF first
settles about 50 mV high, because the testbench shifts the amplifier's input by about
9 mV, and moves to its calibrated value when CAL falls.

## Area

The core is drawn in four leaves. The areas are bounding boxes from signoff's run on
each leaf's own configuration (`signoff run signoff/CELL.toml`), and bind nothing. The
trim DAC, the CTAT generator, the summing block, the start-up and the controller are
not drawn.

| Leaf | Contents | Area |
|---|---|---|
| eurvane_ptat | M4 and M3 as a 3 x 3 common centroid with a dummy ring, the PTAT mirrors, C1 | 13140 um2 |
| eurvane_ptat_amp | folded-cascode PTAT amplifier, sense inverter and switches | 15347 um2 |
| eurvane_nl | M8, M9, their mirror units and C3 | 5290 um2 |
| eurvane_r13 | R1 and R3, interdigitated units with end dummies | 5952 um2 |

![PTAT amplifier layout](eurvane_ptat_amp_layout.png)
