# Eurvane

Eurvane is a curvature-compensated current-mode bandgap reference for SKY130. It gives
1.000 V from a 1.62 to 1.98 V supply over -40 to 125 C, for the ADC and the brown-out
comparators of a microcontroller. Three currents are summed into one res_high_po
resistor R4: a PTAT current from two subthreshold nfet_01v8 devices at a size ratio of 8
across R1, a CTAT current from a pnp_05v5 VEB across R2, and a nonlinear current from
the VGS of a subthreshold NMOS across R3, which cancels the T ln(T) term of VEB. The
PTAT amplifier's offset reaches VREF directly, so a SystemVerilog controller nulls it
through a 6-bit current trim at every power-up.

```
            VDD ────────────────────────────────────────────────────────────
  start-up ──kick──► PTAT generator ──pg_ptat──► summing mirror ──► VREF
  (4 MOS)   │         M4(2) M3(16)+R1    │   ▲     (K1 K2 K3)        │
            │ CLR     A ─┐    ┌─ B       │   │         ▲  ▲       R4 ┴ 2 pF
            ▼            ▼    ▼          │   └ drive ─ PTAT amplifier ◄── trim DAC ◄── latches
        trim latches  PTAT amplifier ────┘     (folded cascode,          (6 bit + select)
                      (hold, tie, sense)        pfet_01v8_lvt input)           ▲
                            │ SIGN                                             │
  PGOOD, CLK ──────► eurvane_cal (SystemVerilog) ── CAL, LATCH, TRIM[5:0] ──────┘
  PTAT copies ──► CTAT generator (pnp_05v5, nfet_01v8_lvt amplifier, R2) ── pg_ctat ──► sum
  PTAT copy   ──► nonlinear generator (M8, follower M9, R3) ── pg_nl ──► sum
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | output | 1.000 V, source impedance about R4 (430 kOhm), for gate loads only (2 pF in the testbenches) |
| PGOOD | input | power-good; a rising edge starts calibration, low resets the controller and keeps the latched code |
| CLK | input | 1 MHz calibration clock |
| CAL_DONE | output | high once the PTAT loop is released on the calibrated code |
| TRIM[5:0] | output | calibrated code, for read-back |

## Results

The table is `spec/table.md` of the clean-clone CI run of commit cdf6290 (`bash .ci/run` with
an empty HOME, on 8 cores). Its spec check on the whole circuit ended OPEN, 40 of 42 items
passed, with the two failed rows on the pending list, and each drawn leaf's own configuration
ended `SIGNOFF PASS`; the run exited 0 after 43.4 minutes and 185 CPU minutes (user and
system time), with another 30-sample simulation sharing the machine for its first minutes.
The CI run of commit baef9a4, the same design with MPD at 1/6 (taken out again), took 22.1
minutes and 148 CPU minutes on 8 cores. The 150 CPU-minute budget is therefore not shown
for this commit.

The drawn leaves (eurvane_ptat, eurvane_ptat_amp, eurvane_nl, the resistor array eurvane_res
and the weight mirror array eurvane_mirror) are simulated from their extracted netlists with
wiring capacitance, and the other blocks from their schematics, so signoff labels every
whole-circuit figure "on the schematic"; the pair row runs on the drawn eurvane_ptat alone. The
model rows compare the Verilog-A model, fitted at each corner, with the same whole circuit. Six
planted faults (a CTAT start-up slip, a summing-copy slip that moves the model's TC, a
controller slip, a short and a unit on the wrong string in the resistor array, and a unit's
gate on the wrong group in the mirror array) were each caught in the CI run of baef9a4.

Pending (signoff/pending): tc_samples at 25 ppm/C (five of 30 samples above it, the worst at
38.8 ppm/C), psrr_samples at 46 dB on every sample at ss_cold (five of 30 below it, the worst
at 44.1 dB), the sigma of the slope against the 4 ppm/C that the sizing aims at (14.9 ppm/C),
the sizing of the CTAT and nonlinear units to their sigma lines, and the latch code after a
10 us ramp. Their attempts are in the design notes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after power-up and calibration, typical | at least 0.97, at most 1.03 | 0.99217 | V | tt tramp=10u | 0.99217 | 0.99989 | met on the schematic |
| VREF after power-up and calibration | at least 0.97, at most 1.03 | 1.0095 | V | fs_hot tramp=10u | 0.99217 | 1.0095 | met on the schematic |
| VREF within 0.2% after VDD crosses 1.62 V, typical | at most 150 | 71.546 | us | tt tramp=100u | 70.228 | 71.546 | met on the schematic |
| VREF within 0.2% after VDD crosses 1.62 V | at most 150 | 73.529 | us | fs_hot tramp=100u | 70.228 | 73.529 | met on the schematic |
| supply current at 1.8 V and 27 C | at most 80 | 26.455 | uA | tt tramp=10u | 26.235 | 26.455 | met on the schematic |
| box-method TC, -40 to 125 C, after calibration | at most 50 | 23.069 | ppm/C | ss_cold | 5.3097 | 23.069 | met on the schematic |
| box-method TC at typical (stretch) | at most 12 | 8.9484 | ppm/C | tt | 8.9484 | 8.9484 | met on the schematic (stretch) |
| VREF at 27 C after calibration | at least 0.97, at most 1.03 | 0.99084 | V | ff_hot | 0.99084 | 1.0045 | met on the schematic |
| DC supply rejection, 1.62 to 1.98 V | at least 46 | 49.188 | dB | ss_cold | 49.188 | 59.26 | met on the schematic |
| 3-sigma VREF spread at 27 C after calibration (sigma/mean at most 2%/3) | at most 0.0066667 | 0.0044563 |  | tt, sigma/mean of 30 samples | 0.0044563 | 0.0044563 | met on the schematic |
| VREF spread at 27 C before calibration (sigma/mean, printed) | no limit | 0.0060911 |  | tt, sigma/mean of 30 samples | 0.0060911 | 0.0060911 | measured on the schematic (stretch) |
| PTAT amplifier input error after calibration (stretch) | at most 0.5 | 0.27998 | mV | tt sample 27 | 0.0080292 | 0.27998 | met on the schematic (stretch) |
| PTAT loop phase margin | at least 50 | 61.171 | deg | ss_hot | 61.171 | 67.152 | met on the schematic |
| nonlinear loop phase margin | at least 50 | 81.043 | deg | ff_hot | 81.043 | 85.573 | met on the schematic |
| CTAT loop phase margin | at least 50 | 64.465 | deg | ss_cold | 64.465 | 69.452 | met on the schematic |
| output noise 0.1 to 10 Hz, estimated from .noise (printed) | no limit | 30.299 | uVrms | tt | 30.299 | 30.299 | measured on the schematic (stretch) |
| Verilog-A VREF(T) against the transistors, -40 to 125 C | at most 2 | 0.55 | mV | ss_cold | 0.34 | 0.55 | met on the schematic |
| controller self-checking bench around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test: unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 19.99 | ns | tt | 19.99 | 19.99 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.12573 | ns | tt | 0.12573 | 0.12573 | met |
| routing violations after detailed route | at most 0 | 0 |  | tt | 0 | 0 | met |
| DAC reference current (iref) where the search begins, against its held value at the end of the search | at most 1 | 0.2813 | % | fs_hot tramp=100u | 0.004 | 0.2813 | met on the schematic |
| latched code after release against the searched code, with an input shift of about 9 mV | at least 0, at most 0 | 0 | LSB | tt tramp=10u | 0 | 0 | met on the schematic |
| VREF while PGOOD is low after a fall during the search, against VREF before the search | at least -1, at most 1 | 0.0015 | mV | tt | 0.0015 | 0.0015 | met on the schematic |
| calibration completes again after PGOOD returns | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| latched code after the second search against the searched code | at least 0, at most 0 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| PTAT amplifier input error per trim code, codes 16 to 48, closed loop | at least 0.45, at most 0.55 | 0.54282 | mV | tt | 0.54282 | 0.54282 | met on the schematic |
| trim step at -40 C against 27 C, codes 16 to 48, closed loop | at least 0.97, at most 1.03 | 0.9747 |  | ff_hot | 0.9747 | 0.99385 | met on the schematic |
| trim step at 125 C against 27 C, codes 16 to 48, closed loop | at least 0.97, at most 1.03 | 1.0177 |  | fs_hot | 0.99637 | 1.0177 | met on the schematic |
| PTAT amplifier input error at code 0 from the low-current state, worst of -40, 27 and 125 C | at most -16 | -16.118 | mV | ss_cold | -17.273 | -16.118 | met on the schematic |
| PTAT amplifier input error at code 63 from the low-current state, worst of -40, 27 and 125 C | at least 15.5 | 15.769 | mV | ss_cold | 15.769 | 17.212 | met on the schematic |
| drift of the input error at code 32 over -40, 27 and 125 C | at most 0.2 | 0.086436 | mV | fs_hot | 0.004335 | 0.086436 | met on the schematic |
| PTAT amplifier input offset at code 32, closed loop, sigma over mismatch samples (3 sigma at most 3.5 mV) | at most 1.1667 | 0.62761 | mV | tt, sigma of 30 samples | 0.62761 | 0.62761 | met on the schematic |
| box-method TC after calibration at the power-up temperature, every mismatch sample | at most 25 | 38.825 | ppm/C | tt sample 12 | 3.6369 | 38.825 | missed on the schematic |
| VREF(125 C) - VREF(95 C) on the held code, where node B's leakage showed | at least -0.3, at most 0.3 | -0.191 | mV | tt | -0.191 | -0.191 | met on the schematic |
| VREF(125 C) - VREF(95 C) on the held code, printed at every corner | no limit | -0.191 | mV | tt | -0.685 | 0.49 | measured on the schematic (stretch) |
| least-squares slope of VREF(T), -40 to 125 C, sigma over mismatch samples (printed) | no limit | 14.878 | ppm/C | tt, sigma of 30 samples | 14.878 | 14.878 | measured on the schematic (stretch) |
| PTAT amplifier input error on the searched code, peak to peak over -40 to 125 C, every mismatch sample | at most 0.2 | 0.17725 | mV | tt sample 14 | 0.009545 | 0.17725 | met on the schematic |
| DC supply rejection, 1.62 to 1.98 V, every mismatch sample on the code that its own short search keeps at -40 C | at least 46 | 44.09 | dB | ss_cold sample 23 | 44.09 | 60.245 | missed on the schematic |
| VGS difference of the subthreshold pair at its bias, sigma over mismatch samples | at most 0.5 | 0.35105 | mV | tt, sigma of 30 samples | 0.35105 | 0.35105 | met |
| searched code against the centred code 37, input half an LSB from both boundaries | at least 0, at most 0 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| input error at code 37 after the centring shift, in LSB (the decision row's premise) | at least -0.1, at most 0.1 | 0.047034 | LSB | ss_cold | 0.027068 | 0.047034 | met on the schematic |
| CTAT loop released with its drivers off and R2 empty: time until the R2 current stays within 1% of VEB/R2 | at most 5 | 4.0191 | us | ss_hot | 2.6603 | 4.0191 | met on the schematic |
| nonlinear loop released with M8 and its follower off: R3 current after 30 us against the operating point | at least 0.99, at most 1.01 | 1 |  | tt | 1 | 1 | met on the schematic |
| noise bench: operating-point quantities outside the loops' one state (VREF, PTAT unit, R2 drivers, nonlinear current, CTAT pair balance) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| stability bench: operating-point quantities outside the loops' one state, over its six ac runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| box-method TC of the model, -40 to 125 C, on the code that its own search keeps at the corner temperature | at most 50 | 16.955 | ppm/C | ss_cold | 3.258 | 16.955 | met on the schematic |

## Tools

The project needs `signoff`, the sign-off command of this design flow, on PATH. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`. Besides it the build
uses xschem, ngspice 45 with its vlnggen script, Verilator, OpenVAF, Icarus Verilog,
Magic, OpenROAD-flow-scripts (with OpenROAD, Yosys and KLayout) under `FLOW_HOME`, GNU
make, Python 3 with NumPy and pytest, and the SKY130 PDK under `PDK_ROOT`. `make plots`,
which draws the datasheet's curves and which CI does not run, also needs matplotlib.

## Use

```
make        # build, then run the power-up testbench at tt and print VREF
make test   # what CI runs: pytest, then signoff run on each drawn leaf and on signoff/eurvane.toml
```

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file, and the scripts that type out the resistor array and the weight mirror array |
| spice/ | the hand-written top level `eurvane` and the controller's cosimulation wrapper |
| rtl/ | the calibration controller and its d_cosim wrapper |
| model/ | the Verilog-A model of the reference, compiled by OpenVAF |
| flow/ | the controller's configuration and script for the stock OpenROAD flow |
| benches/ | ngspice testbenches, the calbench circuit and the Icarus reset test |
| scripts/, tests/ | Python measurement code, the model and controller testbenches, and their pytest tests |
| layout/ | Magic scripts of the drawn leaves, run by `make layout` into build/layout |
| signoff/ | the sign-off configuration, the locked limits, the pending list and one configuration of kind analog for each drawn leaf |
| doc/ | datasheet, design review, design notes |
