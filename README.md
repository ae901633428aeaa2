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

The figures below are from `signoff sim signoff/eurvane.toml dc psrr_samples trim_sweep
decision --samples 30 -j 8` and `signoff sim signoff/eurvane.toml dc powerup --corner tt` on
the circuit of commit cdf6290, and from the drawn leaves' own configurations in the clean-clone
CI run of that commit (`bash .ci/run` with an empty HOME), which each ended `SIGNOFF PASS`.
That CI run was still simulating the whole circuit when this was written, so its table is not
copied here. The CI run of commit baef9a4, the same design with MPD at 1/6 (taken out again),
took 22.1 minutes and 148 CPU minutes (user and system time) on 8 cores.

The drawn leaves (eurvane_ptat, eurvane_ptat_amp, eurvane_nl, the resistor array eurvane_res
and the weight mirror array eurvane_mirror) are simulated from their extracted netlists with
wiring capacitance, and the other blocks from their schematics. Six planted faults (a CTAT
start-up slip, a summing-copy slip that moves the model's TC, a controller slip, a short and a
unit on the wrong string in the resistor array, and a unit's gate on the wrong group in the
mirror array) are listed; the three leaf faults were caught in the CI run of cdf6290, and all
six in that of baef9a4.

| Row | Limit | Figure | Run |
|---|---|---|---|
| box TC, tt / ss_cold / ss_hot / ff_hot / fs_hot | at most 50 ppm/C (12 at tt, stretch) | 8.9 / 23.1 / 23.1 / 12.3 / 5.3 ppm/C | dc |
| VREF(125 C) - VREF(95 C) at tt (own) | within 0.3 mV | -0.191 mV (ss -0.685, ff_hot +0.490, fs_hot +0.010) | dc |
| VREF at 27 C after calibration | 0.97 to 1.03 V | 0.9908 to 1.0045 V | dc |
| DC supply rejection | at least 46 dB | 49.2 dB (ss_cold) | dc |
| DC supply rejection, every sample at ss_cold (own) | at least 46 dB | 44.1 to 60.2 dB, five below 46 (pending) | psrr_samples |
| box TC, every sample at tt (own) | at most 25 ppm/C | 3.6 to 38.8 ppm/C, five above 25 (pending) | dc, 30 samples |
| sigma of the slope of VREF(T) (printed) | | 14.9 ppm/C | dc, 30 samples |
| trimmed input error drift, every sample (own) | at most 0.2 mV | 0.177 mV worst | dc, 30 samples |
| 3-sigma VREF spread after calibration | within 2% | 1.34% | dc, 30 samples |
| input error after calibration (stretch) | at most 0.5 mV | 0.280 mV worst | dc, 30 samples |
| trim range at codes 0 and 63 (own) | -16 and +15.5 mV | -16.12 and +15.77 mV (ss_cold) | trim_sweep |
| trim step at -40 C against 27 C (own) | 0.97 to 1.03 | 0.9747 (ff_hot) | trim_sweep |
| VREF after power-up, tt, 10 and 100 us ramps | 0.97 to 1.03 V | 0.99217 and 0.99989 V | powerup |
| settling to 0.2%, tt | at most 150 us | 70.2 and 71.5 us | powerup |
| supply current, tt | at most 80 uA | 26.5 uA | powerup |

Pending (signoff/pending): tc_samples and psrr_samples as above, the sigma of the slope
against the 4 ppm/C that the sizing aims at, the sizing of the CTAT and nonlinear units to
their sigma lines, and the latch code after a 10 us ramp. Their attempts are in the design
notes.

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
