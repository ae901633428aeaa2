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

The table is `spec/table.md` of the CI run (`bash .ci/run` in a clean clone of commit 356d732,
with an empty HOME, on 8 cores), whose verdict was `SIGNOFF OPEN`. Every figure
is simulated on the schematics, since no block was drawn at that commit. The last six locked rows have no
testbench yet (the Verilog-A model, the controller's bench around it, its reset test and
its flow), and they stand in `signoff/pending` with the other open items. Rows marked
stretch gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after power-up and calibration, typical | at least 0.97, at most 1.03 | 0.99709 | V | tt tramp=100u | 0.99709 | 0.99835 | met on the schematic |
| VREF after power-up and calibration | at least 0.97, at most 1.03 | 1.0061 | V | ss_hot tramp=10u | 0.99709 | 1.0061 | met on the schematic |
| VREF within 0.2% after VDD crosses 1.62 V, typical | at most 150 | 65.332 | us | tt tramp=100u | 65.034 | 65.332 | met on the schematic |
| VREF within 0.2% after VDD crosses 1.62 V | at most 150 | 65.606 | us | ss_hot tramp=10u | 64.845 | 65.606 | met on the schematic |
| supply current at 1.8 V and 27 C | at most 80 | 26.283 | uA | tt tramp=10u | 26.222 | 26.283 | met on the schematic |
| box-method TC, -40 to 125 C, after calibration | at most 50 | 26.233 | ppm/C | ff_hot | 17.323 | 26.233 | met on the schematic |
| box-method TC at typical (stretch) | at most 12 | 17.323 | ppm/C | tt | 17.323 | 17.323 | missed on the schematic (stretch) |
| VREF at 27 C after calibration | at least 0.97, at most 1.03 | 1.0048 | V | ss_cold | 0.99757 | 1.0048 | met on the schematic |
| DC supply rejection, 1.62 to 1.98 V | at least 46 | 48.715 | dB | ss_cold | 48.715 | 58.062 | met on the schematic |
| 3-sigma VREF spread at 27 C after calibration (sigma/mean at most 2%/3) | at most 0.0066667 | 0.0051937 |  | tt, sigma/mean of 30 samples | 0.0051937 | 0.0051937 | met on the schematic |
| VREF spread at 27 C before calibration (sigma/mean, printed) | no limit | 0.01856 |  | tt, sigma/mean of 30 samples | 0.01856 | 0.01856 | measured on the schematic (stretch) |
| PTAT amplifier input error after calibration (stretch) | at most 0.5 | 0.51014 | mV | tt sample 29 | 0.020566 | 0.51014 | missed on the schematic (stretch) |
| PTAT loop phase margin | at least 50 | 64.983 | deg | ss_hot | 64.983 | 70.578 | met on the schematic |
| nonlinear loop phase margin | at least 50 | 81.941 | deg | ff_hot | 81.941 | 85.989 | met on the schematic |
| CTAT loop phase margin | at least 50 | 68.623 | deg | ss_cold | 68.623 | 71.309 | met on the schematic |
| output noise 0.1 to 10 Hz, estimated from .noise (printed) | no limit | 4941.4 | uVrms | tt | 4941.4 | 4941.4 | measured on the schematic (stretch) |
| Verilog-A VREF(T) against the transistors, -40 to 125 C | at most 2 |  | mV |  |  |  | not measured |
| controller self-checking bench around the model: failures | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test: unknown outputs | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing violations after detailed route | at most 0 |  |  |  |  |  | not measured |
| latched code after release against the searched code, with a 10 mV input shift | at least 0, at most 0 | 0 | LSB | tt tramp=10u | 0 | 0 | met on the schematic |
| VREF while PGOOD is low after a fall during the search, against VREF before the search | at least -1, at most 1 | 0.0048 | mV | tt | 0.0048 | 0.0048 | met on the schematic |
| calibration completes again after PGOOD returns | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| latched code after the second search against the searched code | at least 0, at most 0 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| PTAT amplifier input error per trim code, codes 16 to 48, closed loop | at least 0.45, at most 0.55 | 0.52006 | mV | tt | 0.52006 | 0.52006 | met on the schematic |
| PTAT amplifier input error at code 63, closed loop (printed) | no limit | 75.728 | mV | tt | 75.728 | 75.728 | measured on the schematic (stretch) |

## Tools

The project needs `signoff`, the sign-off command of this design flow, on PATH. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`. Besides it the build
uses xschem, ngspice 45 with its vlnggen script, Verilator, GNU make, Python 3 with
NumPy and pytest, and the SKY130 PDK under `PDK_ROOT`.

## Use

```
make        # build, then run the power-up testbench at tt and print VREF
make test   # what CI runs: pytest, then signoff run on each drawn leaf and on signoff/eurvane.toml
```

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file, and the script that types out the R1 and R3 array |
| spice/ | the hand-written top level `eurvane` and the controller's cosimulation wrapper |
| rtl/ | the calibration controller and its d_cosim wrapper |
| benches/ | ngspice testbenches |
| scripts/, tests/ | Python measurement code and its pytest tests |
| layout/ | Magic scripts of the drawn leaves, run by `make layout` into build/layout |
| signoff/ | the sign-off configuration, the locked limits, the pending list and one configuration of kind analog for each drawn leaf |
| doc/ | datasheet, design review, design notes |
