# Eurvane datasheet

Eurvane is a curvature-compensated current-mode bandgap reference for SKY130. It delivers
1.000 V from a 1.62 to 1.98 V supply over -40 to 125 C, for the ADC and the brown-out
comparators of a microcontroller, and it nulls its PTAT amplifier's offset with a 6-bit
trim at every power-up. Three currents are summed into one res_high_po resistor R4, so
that the T ln(T) term of the pnp's VEB is cancelled by the VGS of a subthreshold NMOS.

Every figure below is simulated, and each names its source.

| Source | What is simulated |
|---|---|
| extracted core | the whole circuit in ngspice, with the drawn leaves (the PTAT generator, its amplifier, the nonlinear generator, the resistor array R1 to R4 and the array of weight mirror units) as extracted netlists with wiring capacitance and the other blocks as schematics with junction areas and estimated wire loads (signoff labels these figures "on the schematic", because not every block is drawn) |
| drawn leaf | one drawn leaf alone, from its extracted netlist |
| model | the Verilog-A model `model/eurvane.va`, fitted at each corner to block simulations of the same corner |
| RTL, flow | the controller in Icarus, in ngspice around the model, and through the stock OpenROAD flow |

The dc, rejection, trim and decision figures come from `signoff sim signoff/eurvane.toml
dc psrr_samples trim_sweep decision --samples 30` on the circuit of commit cdf6290, and the
areas from the drawn leaves' own configurations in the CI run of that commit. The power-up,
stability, noise, model and controller figures and the plots are from the CI run of commit
36ac997, before the junction cells and the arrays, and were not rerun for this revision.
The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C),
ff_hot (1.98 V, 125 C) and fs_hot (1.62 V, 125 C), with high resistors and capacitors at
the slow and fs corners and low ones at ff. Every part calibrates at its corner's own
temperature.

## Functions

- Reference voltage VREF from three currents into R4: a PTAT current from two
  subthreshold nfet_01v8 devices at a size ratio of 8 across R1, a CTAT current from a
  pnp_05v5 VEB across R2, and a nonlinear current from the VGS of the subthreshold M8
  across R3.
- Kick start-up that releases once the PTAT core conducts and clears the trim latches to
  mid-scale. The CTAT generator has a start-up of its own.
- Power-up offset calibration of the PTAT amplifier through a 6-bit current DAC in its
  folding nodes, run by the SystemVerilog controller `eurvane_cal` from a 1 MHz clock.
- Read-back of the calibrated code on TRIM[5:0] and of completion on CAL_DONE.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VREF | output | 1.000 V; source impedance about R4 (62 units, 426 kOhm at 27 C), for gate loads only (2 pF in the testbenches) |
| PGOOD | input | power-good; high starts calibration, low resets the controller while the latches keep their code |
| CLK | input | 1 MHz calibration clock |
| CAL_DONE | output | high once the PTAT loop runs on the calibrated code |
| TRIM[5:0] | output | calibrated code, valid once CAL_DONE is high |

## Calibration

At power-up the kick clears the trim latches to code 100000, the trim's zero, and the
reference runs on it. With a 10 us ramp the latches can come out of the ramp on another
code (010000 at tt and 011111 at ss_hot and fs_hot in the power-up testbench), which moves
VREF before calibration only. The search sets every bit, so the calibrated code does not
depend on it. The controller starts when PGOOD rises and runs the steps below at
1 MHz. While CAL is high the PTAT loop is held by C1, the amplifier's inputs are tied to
A, its output drives the sense inverter, and the DAC takes its code from TRIM with a
half-step cell on, so that the search keeps the nearest code.

| Step | Clock cycles | Action |
|---|---|---|
| sync | 2 | PGOOD passes two flip-flops |
| wait | 32 | core and supply settle |
| hold | 2 | CAL high |
| search | 6 x 5 | trial bit set with ZERO high for two cycles, SIGN read at the fifth edge, bit kept when SIGN is high, MSB first |
| release | 2 | LATCH pulsed with CAL still high, then CAL low and CAL_DONE high |

While ZERO is high the sense inverter's input is shorted to its output, so each bit
starts at the trip point and has three cycles to move on half an LSB. CAL_DONE rises on
the 68th rising clock edge after PGOOD, 67.1 to 67.6 us after it in the calbench
depending on the clock's phase. A PGOOD fall at any step drops CAL at once, so the DAC
returns to the latched code and a trial code is never kept. TRIM resets on the clock, so
it reads unknown from power-on until the first clock edge; the DAC does not use it then.

| Check of the controller | Result | Source |
|---|---|---|
| Unknown or floating outputs after reset, at 1206 sampled edges, with PGOOD falling in each of the 11 steps | 0 | RTL in Icarus (reset test) |
| Failed checks of the calbench, 41 runs and 361 checks | 0 | RTL in ngspice around the model |
| Worst setup slack, slow (ss 100 C 1.60 V) and fast (ff -40 C 1.95 V) corners, 5% derate | 19.99 ns (the PGOOD bound; clocked paths have about 797 ns) | flow |
| Worst hold slack, same corners | 0.126 ns (fast corner) | flow |
| Violations after detailed route | 0 | flow |

The calbench runs offsets over the whole trim range and beyond both ends (18 runs, 14 of
them seeded), a PGOOD fall in every step of the sequence (10 runs), a second power-up,
and offsets 0.45 and 0.5 LSB either side of three code boundaries (12 runs). It checks
the searched and latched codes against the model's own best code, that no trial code is
latched, the CAL_DONE edge, that a PGOOD fall keeps the latches and VREF, and that CAL
and LATCH rise only when they may.

The controller routes to 163 cells (24 flip-flops, 14 repair buffers, plus 33 tap cells)
in 1475 um2 of cells on a 70 x 70 um die, from `bash flow/run_flow.sh`.

![Routed controller](eurvane_cal_layout.png)

## Power-good

Before calibration VREF spreads by about 1.6% (3 sigma, from the sigma/mean of the raw
VREF in the electrical table); the first circuit spread by about 5.6%. A brown-out
comparator referred to the untrimmed VREF can therefore hold PGOOD low near 1.62 V, and
calibration would never start. PGOOD must come from a detector whose threshold holds
with the untrimmed VREF, or from a supply monitor of its own.

## Trim

The DAC steers 63 binary-weighted units (nfet 0.55/20) between the amplifier's two
folding nodes, and its reference diodes are the same device. The reference current is
iref plus one PTAT unit, so the unit current follows the input pair's gm and the step
holds over temperature. Four fixed units and a half unit put the zero near code 33.6, so
a nominal part searches code 34.

| Quantity | Value | Source |
|---|---|---|
| Code at reset | 100000, or another code after a 10 us ramp (see Calibration) | trim latches cleared by the kick |
| Step at the amplifier input, codes 16 to 48, closed loop | 0.543 mV per code at tt | extracted core, trim_sweep testbench |
| Step at VREF, codes 16 to 48 | -2.94 mV per code at tt and 20 C | model, fitted at tt |
| Step at -40 and 125 C against 27 C | 0.975 to 0.994 at -40 C and 0.996 to 1.017 at 125 C over the five corners | extracted core, trim_sweep testbench |
| Input error at codes 000000 and 111111, from a tenth of the normal current | -16.12 and +15.74 mV at worst (ss_cold), -17.27 and +17.19 mV at best | extracted core, trim_sweep testbench |
| Drift of the input error at code 100000 over -40 to 125 C | at most 0.085 mV | extracted core, trim_sweep testbench |

![VREF against trim code](trim_tt.png)

VREF against the trim code at -40, 20 and 125 C from the model fitted at tt (the model
testbench's run at tt of the CI run). VR1 moves by only about 0.83 of the step at the
amplifier input, because the pair's VGS difference rises as the trim lowers its current.

## Electrical characteristics

Limits are the specification's. Rows marked "own" are the project's own budgets.

| Parameter | Condition | Value | Limit | Source |
|---|---|---|---|---|
| VREF after power-up and calibration | five corners, 10 and 100 us ramps, input shifted by about 9 mV | 0.9976 to 1.0121 V | 0.97 to 1.03 V | extracted core, powerup testbench |
| Settling to 0.2% after VDD crosses 1.62 V | same | 70.5 to 72.9 us | at most 150 us | extracted core, powerup testbench |
| Supply current | tt, 1.8 V, 27 C | 26.2 to 26.7 uA (includes the testbench's 0.3 uA shift current) | at most 80 uA | extracted core, powerup testbench |
| VREF at 27 C after calibration | every corner | 0.9908 to 1.0045 V | 0.97 to 1.03 V | extracted core, dc testbench |
| Box TC, -40 to 125 C | tt / ss_cold / ss_hot / ff_hot / fs_hot | 8.9 / 23.1 / 23.1 / 12.3 / 5.3 ppm/C | at most 50 (12 at tt, stretch) | extracted core, dc testbench |
| VREF(125 C) - VREF(95 C) | tt / ss / ff_hot / fs_hot | -0.191 / -0.685 / +0.490 / +0.010 mV | within 0.3 mV at tt (own) | extracted core, dc testbench |
| Box TC, every mismatch sample | tt, 30 samples | 3.6 to 38.8 ppm/C (five above 25) | at most 25 (own, pending) | extracted core, dc testbench |
| Sigma of the linear slope of VREF(T) | tt, 30 samples | 14.9 ppm/C | printed | extracted core, dc testbench |
| Drift of the trimmed input error, -40 to 125 C | tt, 30 samples | 0.010 to 0.177 mV peak to peak | 0.2 mV (own) | extracted core, dc testbench |
| DC supply rejection, 1.62 to 1.98 V | worst corner | 49.2 dB (ss_cold) | at least 46 dB | extracted core, dc testbench |
| DC supply rejection, every mismatch sample | ss_cold, 30 samples, each on its own searched code | 44.1 to 60.2 dB (five below 46), mean 49.1 dB, mean - 3 sigma 37.8 dB | at least 46 dB (own, pending) | extracted core, psrr_samples testbench |
| VREF spread at 27 C, sigma/mean | tt, 30 samples, before / after calibration | 0.609% / 0.446% (3 sigma 1.34% after) | 3 sigma within 2% after calibration | extracted core, dc testbench |
| Amplifier input error after calibration | tt, 30 samples | 0.008 to 0.280 mV | 0.5 mV (stretch) | extracted core, dc testbench |
| Amplifier input offset | tt, 30 samples | 0.604 mV sigma | 3 sigma within 3.5 mV (own) | extracted core, offset testbench |
| Subthreshold pair, sigma of the VGS difference | tt, 30 samples | 0.351 mV | at most 0.5 mV | drawn leaf eurvane_ptat, pair testbench, CI run of commit cdf6290 |
| Phase margin, PTAT / CTAT / nonlinear loop | every corner | 57.9 / 67.3 / 82.1 degrees at least | at least 50 degrees | extracted core, stability testbench |
| Output noise 0.1 to 10 Hz | tt | 30.3 uVrms, an estimate from .noise | printed | extracted core, noise testbench |
| VREF(T) of the model against the transistors, -40 to 125 C | every corner, on the code of the model's own search | 0.43 to 0.71 mV | at most 2 mV | model against extracted core, model testbench |
| Box TC of the model | tt / ss_cold / ss_hot / ff_hot / fs_hot | 13.9 / 14.5 / 14.5 / 23.1 / 12.7 ppm/C | at most 50 (own) | model, model testbench |

The noise estimate comes from .noise on the operating point that the noise testbench
checks. It is nearly all flicker noise, and the four extracted fingers of M4 give 55% of
its power. Once CAL is low the controller's outputs are static and no switch of the
analog path moves, so the clocked parts add nothing in 0.1 to 10 Hz. ngspice has no
periodic noise analysis, so calibration itself is not covered.

![VREF over temperature](vref_temperature.png)

VREF over temperature per corner: solid on the code searched at the corner's
temperature (extracted core, dc testbench), dashed on the reset code 32 before
calibration (model, fitted at that corner). ss_cold and ss_hot lie on one curve, since
both run at 1.62 V with high resistors and both search code 34. Both are runs of the CI
run, plotted by `scripts/plot_datasheet.py`.

![Power-up at tt](powerup_tt.png)

Power-up at tt with a 10 us ramp, with the searched code in grey (extracted core,
powerup testbench of the CI run). VREF first settles about 50 mV high, because the
testbench shifts the amplifier's input by about 9 mV, and moves to its calibrated value
when CAL falls.

![VREF over mismatch samples](vref_samples.png)

VREF at 27 C over the 30 mismatch samples of the dc testbench at tt, before calibration
(code 32) and after it (extracted core, CI run). The mean moves from 1.0002 to 0.9941 V,
because calibration also nulls the amplifier's systematic offset of about -0.96 mV, and
a nominal part searches code 34.

## Model

The model gives VREF = w_ctat VEB + w_nl VGS8 + w_ptat VR1 with VR1 = dVGS(I) - error,
where VEB and VGS8 are fitted as V0 - (V0 - Vnom) T/Tnom - eta UT ln(T/Tnom), dVGS as
n(T) UT ln 8 falling with the pair's current, and the error as the amplifier's offset plus
the trim step times (code - 32). The model testbench fits it at each corner to one block
deck swept from -40 to 125 C in steps of 15 C: the PTAT core held at code 32, two PTAT
cores at codes 16 and 48 for the step, the CTAT and nonlinear generators on the core's
bias, and the summing mirror on the generators' gates. The pnp and M8 at two biases 10%
apart, in a small deck at 27 C, give the slope with which they follow the PTAT current. The summing copies sit close to saturation, so
they are simulated on the generators' own gate and drain voltages, and the comparison
then tests the model's equations and fits more than the blocks apart. The model is
continuous-time, so the calbench models the trim latches and the code select in XSPICE
logic beside it.

| Corner | Searched code | Largest error against the transistors | TC of the model | VREF at 27 C (model) |
|---|---|---|---|---|
| tt | 34 | 0.453 mV | 13.9 ppm/C | 0.9941 V |
| ss_cold | 34 | 0.517 mV | 14.5 ppm/C | 0.9987 V |
| ss_hot | 34 | 0.517 mV | 14.5 ppm/C | 0.9987 V |
| ff_hot | 34 | 0.428 mV | 23.1 ppm/C | 0.9907 V |
| fs_hot | 34 | 0.710 mV | 12.7 ppm/C | 1.0043 V |

## Area

The analog core is drawn in five leaves. The areas are bounding boxes from signoff's run on
each leaf's own configuration in the CI run of commit cdf6290, and bind nothing. The trim DAC, the CTAT
generator's amplifier and pnp, the summing cascodes and the start-up are not drawn, and the
controller's area is that of the routed block above.

| Leaf | Contents | Area |
|---|---|---|
| eurvane_ptat | M4 and M3 as a 3 x 3 common centroid with a dummy ring, eight junction cells on A, the PTAT cascodes and bias, C1 | 13849 um2 |
| eurvane_ptat_amp | folded-cascode PTAT amplifier, sense inverter and switches | 15347 um2 |
| eurvane_nl | M8, M9, their cascodes and C3 | 5290 um2 |
| eurvane_res | R1 to R4, 245 interdigitated res_high_po units with a dummy at each row end | 14347 um2 |
| eurvane_mirror | the 14 pfet units that set the weights, in one array inside a dummy ring | 15669 um2 |

![PTAT amplifier layout](eurvane_ptat_amp_layout.png)
