# Design notes

Each entry is a design failure met while building the circuit, with its cause and
the fix. The first sections are from the first circuit, the later ones from its revision. Figures name the deck or the `signoff sim` run that made them; scratch decks
that are not in the repository are named as such.

## PTAT generator

- VR1 is n UT ln 8, not UT ln 8. The pair runs in weak inversion with its bulks at VSS,
  and in the closed loop VR1 is 66.4 mV at tt 27 C, 52.9 mV at ss -40 C and 87.0 mV at
  ss 125 C (scratch block decks). R1 was therefore raised from the planned 54 kOhm to
  10 resistor units (68.8 kOhm), which keeps the branch current near 1 uA at 27 C.
- Drain junction leakage of the eight M3 units takes about 0.5% of the mirror current at
  125 C, so the summing copy of the PTAT current reads higher than VR1/R1. The weight
  fit now takes each term from the summing copy's own current (see Weights below).
- Unit-size amplifier loads ran in triode at 2 uA, giving 56 dB of amplifier gain and
  32 degrees of PTAT loop margin. The loads became pfet_01v8_lvt W=16 L=2, two a side,
  with 8/2 cascodes: about 72 dB and 61 degrees at every corner (scratch stability decks
  with Middlebrook injection at drive/pg_ptat).
- The first start-up pull-up (gate on VSS) drew 0.7 uA at tt and 1.1 uA at ff. Its gate
  now sits on the sense diode, which cuts it to 19 nA at tt and 0.2 uA at ff 125 C.
- A start-up that reset its own sense node from the kick never fired at ff 125 C with a
  10 us ramp, because C1 to VDD carried pg_ptat up with the ramp and the copy's leakage
  lifted sense with it. The four-transistor circuit now drawn has no state with zero
  PTAT current in which the kick stays off.
- A unit-size sense inverter put 1.4 pF on the amplifier output and the output crawled
  near the trip point. The inverter is now lvt 0.5/1.25 over nfet 0.55/8.
- nfet_01v8 at W = 0.42 um does not scale with nf (1, 2, 4 and 8 fingers gave 29, 51,
  59 and 54 nA in one bias), and W = 0.42 um with L from 8 to 20 um stops ngspice at ss
  with "Pclm is not positive". The DAC units are repeated W = 0.55 um instances.
- The whole circuit's operating point does not converge without a hint, because the
  trim latches are bistable. Every testbench that starts from an operating point sets
  the latch storage nodes from a code (`benches/trim_hold.inc`).

## CTAT generator

- The first amplifier (nfet_01v8_lvt pair with a PMOS mirror load) gave only 47 to
  49 dB of loop gain, so the top of R2 sat 2.2 to 2.9 mV below VEB with a temperature
  dependence of its own, and its Miller compensation with a nulling resistor left the
  phase near +172 degrees at the 0.83 MHz crossover. The nfet_01v8_lvt intrinsic gain
  levels off near 46 dB for every W and L tried, so the amplifier became a folded
  cascode single stage with a 10 pF dominant pole from ctat_out to VDD. Loop gain is
  now 74 to 84 dB and the margin 61 to 68 degrees over nine corner and supply
  combinations, and V(r2top) - VEB stays within +0.08 to +0.24 mV at tt from -40 to
  125 C (scratch decks with the real summing block and an ideal PTAT bias).
- Fold sources on pg_ptat could not reach pg_ctat at hot corners (pg_ctat is at
  VDD - 0.60 V at ff 125 C). The fold sources got their own low-Vdsat diode.

## Weights

- The first fit took VEB, VGS8 and VR1 from a block bench with an ideal PTAT bias and
  gave 28 ppm/C once the blocks were joined. The weight bench now runs the whole
  circuit and refers each summing copy's current back to the voltage across its own
  resistor (`benches/weights.sp`), so the fit sees the copies' real currents.
- With one driver unit on R2 and eight on the nonlinear diode, the refit asked for R2
  of 165 units and R3 of 11 units, which either doubles R2's pole in the CTAT loop or
  leaves R3 with a 9% step per unit. Two driver units on R2 and one on the nonlinear
  diode keep R2 at 84.5 units and give R3 86 units.

## Weights under mismatch

This section is for the design of commit c33ab06, with MPD at 1/3 and R1 to R4 of 10, 65, 109
and 61 units. Across the 30 mismatch samples of the dc testbench the least-squares slope of
VREF(T) over -40 to 125 C (`slope_ppm`) has a sigma of 13.74 ppm/C and a mean of -7.49 ppm/C on
the schematics (`signoff sim signoff/eurvane.toml dc --corner tt --samples 30 --schematic -j 1`).
The box TC of those samples runs from 2.56 to 38.88 ppm/C, and 6 of the 30 are over 25 ppm/C.
The design before the array and the junction cells gave 14.19 ppm/C and a mean of +9.69 ppm/C.

`make sensitivity` (`scripts/sensitivity.py`) breaks this sigma into lines. It holds the
searched code (34) and sweeps the 13 temperatures of the dc testbench once for each
contributor, in a copy of the netlist with one perturbation:
- 1 mV of delta-VT on one unit, as a source in series with its gate (a pfet's gate raised, an
  nfet's lowered, so the device weakens);
- 1% more resistance on every unit of R1, R2 or R3 (L = 20.2117 instead of 20);
- 1% more IS on the pnp, as a PTAT source in series with its emitter;
- 1 mV of PTAT amplifier input error (A - B), as a source in series with the B input.

Each slope change times the kit's sigma for that unit is a line, and the lines add as a
root-sum-square. The kit's sigma is taken from pairs of the same device with a draw each,
300 pairs a size in one operating point: MOS diodes at 1 uA (pfet) or 0.5 uA (nfet), res_high_po
units at 10 uA and pnp diodes at 1 uA. For pfet_01v8_lvt the VGS difference comes out at about
0.8 of the kit's VT coefficient (0.684 mV for 8/20 against 0.861 mV), so the gate source is read
as a VGS error at the unit current, which is what the pairs measure. The trimmed input error
has no kit sigma of its own. Its line is the VREF change per mV of input error times the sigma
of the input error's slope over the 30 samples.

The search shorts both amplifier inputs to A, so it never sees the core mirror (MPA, MPB) or
the subthreshold pair. Those three runs are repeated with the search, and each keeps code 34,
so their lines are the raw slope change.

| Group | Units | Slope change | Kit sigma | Line (ppm/C) |
|---|---|---|---|---|
| PTAT core mirror | MPA, MPB (8/20) | +0.03, +0.08 ppm/C per mV | 0.684 mV | 0.06 |
| R2 drivers | M18, M22 (8/20) | -2.46 ppm/C per mV each | 0.684 mV | 2.38 |
| nonlinear unit | M10 (8/20) | -4.36 ppm/C per mV | 0.684 mV | 2.98 |
| summing copies | M1, M3, M2 (8/20) | +4.96, -0.76, +4.40 ppm/C per mV | 0.684 mV | 4.56 |
| bias copies | ctat M1, nl M1 (8/20) | at most 0.01 ppm/C per mV | 0.684 mV | 0.00 |
| trim replica | M7, M9, M8, MPR, MPL (8/20) | at most 0.01 ppm/C per mV | 0.684 mV | 0.00 |
| summing cascodes | M4, M6 (8/1), M5 (32/4) | +1.29, +1.29, +1.15 ppm/C per mV | 3.195, 0.757 mV | 5.90 |
| generator cascodes | MCA, MCB, M19, M23, nl M11 (8/1) | -0.23, +0.68, -1.33, -1.33, -0.94 ppm/C per mV | 3.195 mV | 7.09 |
| CTAT amplifier | pair, fold sources, cascodes, sinks | at most 0.41 ppm/C per mV | 0.55 to 1.62 mV | 0.56 |
| nonlinear diode | M8 (80/1) | +0.10 ppm/C per mV | 0.368 mV | 0.04 |
| pcas bias | MPC (8/20), MNB, MNS (nfet 2/4), MPD (1/3) | +0.62, -1.32, +1.37, -0.54 ppm/C per mV | 0.684, 1.213, 1.213, 4.640 mV | 3.44 |
| R1 against R4 | 10 units | -15.1 ppm/C per % | 0.172 % | 2.59 |
| R2 against R4 | 65 units | +8.39 ppm/C per % | 0.067 % | 0.56 |
| R3 against R4 | 109 units | +4.51 ppm/C per % | 0.052 % | 0.23 |
| pnp | Q1 | -0.35 ppm/C per % of IS | 1.69 % | 0.60 |
| subthreshold pair | M4 against M3 | +0.54 ppm/C per mV | 0.394 mV | 0.21 |
| trimmed input error drift | A - B | -5.52 mV of VREF per mV, slope sigma 0.460 uV/C | | 2.55 |
| predicted sigma of the slope | | | | 12.11 |
| 30 samples | | | | 13.74 |

The table is from `python3 scripts/sensitivity.py --run RUN/spec/dc/tt --samples
RUN/spec/dc/tt_sample_* -j 2 --out OUT --reuse` on the 30-sample run above, which is what `make
sensitivity` runs. A 30-sample sigma lies within 0.80 to 1.34 of the true value (95%), so the
prediction and the samples agree. At the point estimate they leave about 6.5 ppm/C for
contributors that the table does not list.

- The bias of pcas is new in the table and gives 3.44 ppm/C. MPD, a 1/3 diode with a 4.64 mV
  sigma, takes 2.51 ppm/C of it, and MNB and MNS 1.6 ppm/C each. pcas sets the VDS of every unit
  at the knee, so its error reaches the weights the way a cascode's does. The nfet 2/4 pairs
  were drawn at 0.5 uA, where MNB and MNS carry about one unit current.
- The kit draws only VT for these devices. A VT error on a PTAT unit mostly moves VREF
  (-2.2 mV per mV on the K3 copy M3) and hardly tilts it, because the copy's relative current
  error shrinks as gm/ID falls with temperature while the PTAT current rises. On the CTAT and
  nonlinear copies the two effects add, and 1 mV tilts the slope by 4.4 to 5.0 ppm/C. The
  12.5 ppm/C per % of the PTAT weight holds for a ratio error, such as R1 (-15.1 ppm/C per %).
- The cascodes are the largest group. Every unit of the mirrors sits at the edge of saturation
  (at tt the K1 copy has VDS 0.262 V against a Vdsat of 0.254 V, and the PTAT units 0.266 V against
  0.272 V), so the 3.2 mV sigma of an 8/1 cascode reaches its unit's current.

### Headroom for the units (tried, not in the circuit)

MPD at W=1 L=6 instead of L=3, in the sheet and in the drawn core, puts pcas about 0.14 V
lower, so the units leave the edge of saturation. In the drawn row MPD kept its source strip
where it was and grew to the right, and the nwell, its tap ring and C1's straps moved 3 um
right, inside the leaf's old outline (13849 um2). `signoff run signoff/eurvane_ptat.toml`
ended SIGNOFF PASS (DRC clean, LVS match), with dvgs 65.79 mV at tt against 66.31 mV before and
pcas at 848, 586 and 1109 mV at tt, ss_cold and ff_hot.

On the whole circuit at tt the summing copies then had VDS 0.381 V at 27 C (sumtop 1.419 V,
pcas 0.854 V), and 0.270 V at ss_cold at -40 C and 1.62 V. A scratch copy of the sheets gave
Vdsat 0.251 V at tt and 0.199 V at ss_cold for the copies, and the amplifier's tail cascode keeps
0.168 V against 0.058 V at ss_cold, which is the least margin left. pcas therefore cannot go much
lower without a change in the amplifier.

With the old weights the copies no longer lose current at the knee, and the nominal slope moved
from +6.0 to -28.0 ppm/C on a scratch copy. The weights testbench on the drawn design, with MPD
at 1/6 and the old units (`signoff sim signoff/eurvane.toml weights --corner tt --samples 0`),
gave VREF 1.00536, 1.00309 and 0.99872 V at -40, 27 and 125 C. Its table, fitted with R3 held at
109 units, asked for R2 of 68.5 units and R4 of 62 (3.23 ppm/C predicted), and in whole units
R2 69 and R4 62 (6.52 ppm/C predicted, VREF(27 C) 0.095% low). R1 stayed at 10 units.

The clean-clone CI run of that design (commit baef9a4, `bash .ci/run` with an empty HOME, 22.1
minutes and 148 CPU minutes on 8 cores) met every row but two that the circuit had met
before, and the change was taken out again (the design is attempt 6 of the TC table):
- trim_range_low: -15.78 mV at ss_cold and ss_hot against at most -16 mV (-16.12 mV before).
  The step at ss fell to 0.514 mV, so the range from code 0 to 63 shrank by about 2%.
- trim_step_temperature_cold: 0.9695 at ff_hot against at least 0.97 (0.9747 before).
Both come from the lower pcas, which also biases the amplifier's cascodes and the DAC's replica
cascodes. Over the 30 mismatch samples at tt the same run gave a box TC of 2.2 to 24.1 ppm/C
(tc_samples met at 25), a sigma of the slope of 8.68 ppm/C against 14 to 15 before, and a
trimmed-error drift of at most 0.176 mV. The headroom is therefore the first fix to bring back,
with the amplifier's and the DAC's cascodes given a bias of their own.

Old against new on the drawn design, from the runs named below the table. The before column holds the figures of The array in the top
level at tt and of attempt 6 at the other corners (Temperature coefficient: attempts so far), and
its supply rejection at ss_cold is from the CI run of commit 36ac997.

| Figure | MPD 1/3, the design | MPD 1/6, R2 69, R4 62, taken out | Testbench |
|---|---|---|---|
| TC at tt | 8.948 ppm/C | 6.609 ppm/C | dc |
| TC at ss_cold, ss_hot | 23.1 ppm/C | 7.294 ppm/C | dc |
| TC at ff_hot | 12.2 ppm/C | 21.474 ppm/C | dc |
| TC at fs_hot | 5.3 ppm/C | 1.629 ppm/C | dc |
| slope at tt | -5.68 ppm/C (schematics) | +6.946 ppm/C | dc |
| VREF after the search at tt | 0.99425 V | 0.99310 V | dc |
| VREF(125 C) - VREF(95 C), tt, ss, ff_hot, fs_hot | -0.191, -0.688, +0.486, +0.010 mV | -0.198, -0.719, +0.577, +0.010 mV | dc |
| Supply rejection at tt | 52.296 dB | 66.167 dB | dc |
| Supply rejection at ss_cold, ss_hot, ff_hot, fs_hot | 49.2 dB at ss_cold | 63.59, 64.40, 56.30, 59.09 dB | dc |
| Searched code | 34 | 34 at every corner | dc |
| Phase margin, PTAT and CTAT, least | 61.17 (ss_hot), 64.46 (tt, ss_cold) degrees | 61.50 (ss_hot), 58.05 (ss_cold) degrees | stability |
| Phase margin, nonlinear, least | not listed | 80.98 degrees (ff_hot) | stability |
| CTAT start-up | 2.87 us at tt, 4.02 us at ss_hot | 2.88 us at tt, 3.95 us at ss_hot | loop_start |
| Nonlinear start-up | not listed | 2.96 to 9.94 us, nl_start 1 at every corner | loop_start |
| Model error, model TC | 0.542 mV, 5.899 ppm/C | 0.498 mV, 10.435 ppm/C | model |
| Trim step, ratio cold, ratio hot | 0.54282 mV, 0.9838, 1.0008 | 0.53354 mV, 0.9774, 1.0045 | trim_sweep |
| Trim range at tt | not listed | -16.28, +16.13 mV | trim_sweep |
| VREF, settling, supply current (10 us ramp) | 0.99776 V, 70.91 us, 26.724 uA | 0.99722 V, 71.02 us, 26.462 uA | powerup |
| VREF, settling, supply current (100 us ramp) | 0.99989 V, 71.55 us, 26.235 uA | 0.99795 V, 71.77 us, 25.905 uA | powerup |
| DAC reference at the first trial bit (10 us, 100 us ramp) | 0.022%, 0.015% | 0.021%, 0.0155% | powerup |

- At ss the curve is now within 1.2 mV from -40 to 125 C, where before it fell 3.8 mV. At ff_hot
  it rises monotonically by 3.5 mV (slope +22.8 ppm/C), which the tt fit does not reach. That is
  above the plan's 15 ppm/C at every corner, though inside the 50 ppm/C limit.
- The CTAT margin falls to 58.05 degrees at ss_cold (61.06 at tt), under the plan's 60 degrees
  and above the 50 of the limit. Every operating point stays in its windows (op_misses 0).
- The stability and loop start benches print every loop's operating point, and the dc and
  powerup runs were read at their first operating point (pcas, sumtop) and along the VREF
  waveform of the 10 us power-up (search over by 87 us, flat at 0.99722 V after).
- On the scratch copy with MPD at 1/6 and the old weights, the sensitivity run gave 1.01 ppm/C
  for the summing cascodes and 0.99 ppm/C for the generator cascodes (5.90 and 7.09 in the table
  above), while the R2 drivers (3.47), the nonlinear unit (3.93) and the summing copies (6.29)
  grew a little, since the units follow their gates more closely. `make sensitivity` was not
  run on this design. Its 30 samples are in the CI run named above.
- Runs: `signoff sim signoff/eurvane.toml BENCH --corner CORNER --samples 0 -j 1 --out DIR` with
  dc at tt, ss_cold, ss_hot, ff_hot and fs_hot, loop_start and stability at the same five,
  powerup, model and trim_sweep at tt, on the drawn leaves. The dc rows tc_tt and hot_rise
  are tt rows, so `signoff sim` reports them missed at the other corners.

### Sizing to the lines

The trimmed input error alone takes 2.78 ppm/C of a 4 ppm/C budget, which leaves 2.9 ppm/C for
every other line. R1 at 10 units takes 2.56 ppm/C of that, so it must grow. Two parallel strings
of 20 units keep its value and its head share, and with it its temperature coefficient, in four
times the area (1.28 ppm/C). `xschem/gen_res.py` types series strings only, so this waits for a
string count in the resistor generator.

With the headroom above, the CTAT and nonlinear units (M18, M22, the K1 copy M1 and the
replica M7 on pg_ctat, M10, the K2 copy M2 and the replica M8 on pg_nl) must reach about a
quarter of their present sigma. L cannot grow beyond 20 um in pfet_01v8_lvt (the last model bin
ends at 20.2 um), so a unit becomes a series stack of equal devices with W grown in step, which
keeps its Vdsat. Three devices of W=24 L=20 give a third (nine times the gate area) and four of
W=32 L=20 a quarter (16 times). The PTAT units need no change for the slope.

A first trial of these sizes was run on scratch sheets that are not in this commit: MPD at 1/6,
the CTAT and nonlinear units as stacks of three W=24 L=20 devices (M18, M22, the K1 copy M1 and
the replica M7 on pg_ctat, M10, the K2 copy M2 and the replica M8 on pg_nl), and no refit.
The stability testbench (`signoff sim signoff/eurvane.toml loop_start stability --corner
tt,ss_cold,ff_hot,ss_hot,fs_hot --schematic -j 2`) kept every loop above 59 degrees and every
operating-point window. The loop start testbench shows what the larger gates cost:
- With C2 in place, the CTAT loop settles in 4.6 to 7.6 us at tt, ss_cold and ff_hot, against the
  5 us of row ctat_start. The driver gates alone now carry about 40 pF, so C2 (10 pF) was taken
  out. This gives 4.7 to 6.8 us over the five corners, still above 5 us at four of them.
- A second kick unit beside M26 changes nothing. The kick lets go as before, and the rest of the
  approach is the amplifier's own 0.5 uA slewing the gates. Three times the fold and tail
  currents, with the same devices widened, brought the CTAT margin down to 20 to 38 degrees.
  The CTAT amplifier needs more output current without more bandwidth, which is not done yet.
- The nonlinear loop itself settles in 2.8 to 9.5 us (row nl_start holds), but 30 us after the
  release VREF is still 1.6 to 14.5 mV low, because pg_nl, now about 35 pF, is only pulled down
  by the R3 current through M9. pg_nl needs a kick of its own.
- On the power-up testbench at tt with the 10 us ramp (`signoff sim signoff/eurvane.toml powerup
  --corner tt --at tramp=10u --schematic`, without C2) the DAC reference is 0.578% from its held
  value when the first trial bit is set, against 0.022% with the present units. Row
  search_reference holds there, and the other corners were not run.

### Stacked units in the array (second trial, not in the circuit)

The units on pg_ctat (ctat M18 and M22, sum M1 and M7) and on pg_nl (nl M10, sum M2 and
M8) are each a stack of three pfet_01v8_lvt W=24 L=20 in series, for a third of the
sigma of a W=8 L=20 unit at the same Vdsat. The PTAT units stay single W=8 L=20 devices.
This trial was made on the array with MPD at 1/3, before the headroom change. The list puts the K1 and K2 copies in the centre column, with the R2 drivers mirrored
about the centre beside them, so the drivers' centroid lies on the centre, K1's is a
sixth of a row from it and K2's a third of a column from nl M10's.

- The array has 28 weight devices and 40 dummies in two rows of 15 inside the ring, and
  is 398.6 x 175.8 um (70070 um2) against 211.7 x 74.0 um (15669 um2). The dummies are
  W=24 and every channel carries the 14 inner nets of the stacks besides the gates and
  drains. `signoff run signoff/eurvane_mirror.toml` ends SIGNOFF PASS: 0 DRC errors, an
  LVS match of 43 devices and 29 nets, a worst copy error of 0.00005% at tt, 0.00024% at
  ss_cold and 0.0019% at ff_hot, and the planted wrong gate caught. A stack carries
  940 nA at tt against 964 nA for a single unit on the same gate voltage.
- The gate area on pg_ctat grows nine times (640 to 5760 um2, from about 5 to at most
  48 pF beside C2's 10 pF), so the CTAT loop's unity gain falls from 295 to 106 kHz at
  tt and from 209 to 82 kHz at ss_hot, and its phase margin rises by 2 to 5 degrees. The CTAT
  start-up takes 6.5 to 8.7 us at the five corners against 2.7 to 4.0 us, and row
  ctat_start (5 us) fails at every corner.
- The ss_hot deck of that run, rerun with its waveforms written out, shows why. The kick
  slews pg_ctat from 1.62 to 1.00 V in 4 us, lets go at two thirds of the R2 current,
  and pg_ctat overshoots by 10 mV (6% of the current), which the amplifier takes back
  in another 4 us. With M26 at 1/4 instead of 0.42/8 in a copy of the same netlist the
  slew takes 1.5 us, but the current overshoots to 2.4 times its value and is still
  2.3 times it after 30 us, since the amplifier moves pg_ctat by only about 10 mV/us.
  A kick that lands near the final gate voltage instead of one that lets go on r2top
  is needed, and none was tried.
- The nonlinear start-up is unchanged (nl_start within 0.01% at every corner, 5.7 us at
  tt).
- The K1 slip fault now lists sum M1 at W=18 in its stack.

| Figure | single units | stacked | Testbench |
|---|---|---|---|
| VREF after the search | 0.99425 V | 0.99448 V | dc |
| VREF before the search | 1.0002 V | 1.00046 V | dc |
| TC | 8.948 ppm/C | 8.209 ppm/C | dc |
| VREF(125 C) - VREF(95 C) | -0.191 mV | -0.192 mV | dc |
| Supply rejection | 52.296 dB | 52.376 dB | dc |
| Searched code | 34 | 34 | dc |
| Phase margins, least of five corners | PTAT 61.17, CTAT 64.46, NL 81.04 degrees | PTAT 61.21, CTAT 68.80, NL 80.98 degrees | stability |
| CTAT start-up, five corners | 2.66 to 4.02 us | 6.52 to 8.67 us | loop_start |
| Nonlinear start-up, five corners | 3.0 to 9.9 us | 3.0 to 9.9 us | loop_start |
| VREF, settling, supply current (10 us ramp) | 0.99776 V, 70.91 us, 26.724 uA | 0.99799 V, 71.00 us, 26.724 uA | powerup |
| VREF, settling, supply current (100 us ramp) | 0.99989 V, 71.55 us, 26.235 uA | 1.0001 V, 71.77 us, 26.236 uA | powerup |
| Box TC of 30 samples | | 4.52 to 39.45 ppm/C, one above 25 | dc, samples |
| Sigma and mean of the slope, 30 samples | | 12.52 and -0.49 ppm/C | dc, samples |
| Spread of VREF after the search, 30 samples | | 0.335% (sigma/mean) | dc, samples |
| Worst residual, worst trimmed-error drift, 30 samples | | 0.276 mV, 0.177 mV | dc, samples |

- The slope is the least-squares slope of each sample's VREF over the 13 temperatures
  from -40 to 125 C, in ppm/C of its value at 27 C, computed from the samples' points by
  hand, since the dc measurement had no slope figure then. The worst sample by box TC (16, code 35)
  has a slope of -33.4 ppm/C, and the next three have 25.2, -15.6 and -14.9 ppm/C.
- The single-unit array was not run over samples then, so the sample rows have no entry in
  its column. The nearest figures come from other circuits: 15.0 ppm/C of slope sigma and a box
  TC of 13.1 to 44.8 ppm/C in the clean-clone CI run of commit 49efbc7, before the
  hot-end fix, and
  14.19 ppm/C on the schematics of the weights sensitivity run. The sensitivity table
  predicted 11.67 ppm/C for the single units, and with the lines of the R2 drivers, the nonlinear unit
  and the K1 and K2 copies cut to a third, 10.2 ppm/C, because the cascodes (5.89 and
  7.10 ppm/C) stay. A 30-sample sigma lies within 0.80 to 1.34 of the true one, so 12.52
  cannot tell the two apart. The stacks pay off only once the units have their headroom.
- Runs: `signoff sim signoff/eurvane.toml loop_start stability -j 2` at all five corners,
  `dc --corner tt --samples 30 -j 2` (which also runs the nominal point) and `powerup
  --corner tt -j 2`. The single-unit column is from the runs of The array in the top level, on the circuit of attempt 6 (MPD at 1/3).

### Bias nodes when the search begins

Larger units load pg_ctat and pg_nl, so the power-up testbench now prints how far the DAC
reference current (iref, the trim replica's three cascodes and the PTAT unit in eurvane_trim)
is from its held value when the first trial bit is set (`iref_start_error_pct`, row
search_reference, at most 1%). The held value is the mean over the third to the first
microsecond before CAL falls, when the core has been held for the whole search. The reference is
read as the mean over the microsecond before the first trial bit, because the hold switch kicks
it by about 3% for a few hundred nanoseconds where CAL rises. The circuit of this commit gives
0.015% (100 us ramp) and 0.022% (10 us ramp) at tt on the drawn core (`signoff sim
signoff/eurvane.toml powerup --corner tt -j 2`). The other corners were not run.

## Controller and cosimulation

- vlnggen names its library after the first `.v` argument, so with `.sv` sources it
  writes a bare `.so`, and it exits 0 when Verilator fails. The Makefile renames the
  library and checks that it was written.
- When d_cosim cannot load its library ngspice still exits 0 with the controller's
  outputs low. The power-up measurement fails a run whose CAL_DONE is not high.
- The kit sets delvto on every device for the corner and for mismatch, so the power-up
  bench adds its 10 mV input shift to the value it reads instead of replacing it.
- `>` inside `.control` is an output redirection, so comparisons use `gt`.

## Testbenches

- ngspice's `reset` reloads the deck's own temperature and drops earlier `save` lines, so
  the decks set the temperature and save device currents after every `reset`.
- A controller that never runs leaves TRIM at 000000, which the dc testbench could read
  as a searched code. Its measurement now fails when CAL_DONE is low after the search.
- A vector stays in the plot of the run that made it. When the dc testbench's mid-scale
  run was moved after the search, the held runs took the searched code from a vector of
  the search's plot, got nothing, and ran at code 32. The latch read-back of every held
  run caught it, and the code is now kept in a variable.

## Temperature coefficient: attempts so far

The fit's valley is flat. VEB and VGS8 both fall with temperature and their bows are
small against their slopes, so a small change in the measured bows moves the fitted
R2 and R3 far along the valley while the predicted TC hardly changes. Each attempt below
names its resistor units (R1 R2 R3 R4, res_high_po W=1 L=20) and the dc testbench figure.

| Attempt | R1 R2 R3 R4 | Terms taken from | tc at tt | Other corners |
|---|---|---|---|---|
| 1 | 10 84.5 96 62.5 | block testbench, ideal PTAT bias | 28 ppm/C (scratch, blocks joined) | not run |
| 2 | 10 84.5 86 61.5 | whole circuit, node voltages | 64.2 ppm/C | not run |
| 3 | 10 58 127 60.5 | whole circuit, summing copy currents, R3 held at 127 | 42.8 ppm/C | not run |
| 4 | 10 65 109 61 | between attempts 2 and 3, by conductance | 21.6 ppm/C | 30.6 (ss_cold, ss_hot), 31.4 (ff_hot) |
| 5 | 10 65 109 61 | as attempt 4, with K2 on its own long cascode (see Supply rejection) | 17.3 ppm/C | 23.9 (ss_cold, ss_hot), 26.2 (ff_hot) |
| 6 | 10 65 109 61 | as attempt 5, with node B's leakage balanced on A (see Hot-end leakage) | 8.99 ppm/C | 23.1 (ss_cold, ss_hot), 12.2 (ff_hot), 5.3 (fs_hot) |
| 7 | 10 69 109 62 | weights testbench with MPD at 1/6, R3 held, whole units (taken out, see Headroom for the units) | 6.61 ppm/C | 7.29 (ss_cold, ss_hot), 21.5 (ff_hot), 1.63 (fs_hot) |

Attempt 6 is the design (`signoff sim signoff/eurvane.toml dc --samples 0`, all five corners, drawn leaves). It meets the stretch limit of 12 ppm/C at tt. At ss its curve falls 3.8 mV from -40 to 125 C, and the leakage that lifted the hot end had halved its box figure before (17.3 ppm/C in attempt 5). Attempt 7 met the plan's 8 ppm/C at tt and ss but shrank the trim range and was taken out (see Headroom for the units).

- The first ff_hot figure (55.9 ppm/C) came from a testbench fault. In the dc testbench
  `reset` reloads the deck's own temperature, so a `set temp=27` placed before
  `alterparam` and `reset` was lost and the search ran at the corner's temperature. At
  125 C the ff amplifier has a systematic offset of 2.0 mV and the search chose code 28;
  at 27 C it has 0.1 mV and the search keeps code 32. The deck now sets the temperature
  after every `reset`, and ff_hot gives 31.4 ppm/C with attempt 4.

## Hot-end leakage

With attempt 5, VREF at tt (code 34 held, 1.8 V, extracted core) rose 0.34, 0.84 and
2.48 mV from its 27 C value at 95, 110 and 125 C, and 1.94 to 2.66 mV from 95 to 125 C at
the ss, ff and fs corners. With the junction areas of eurvane_ptat set to zero the rise was
0.11, 0.05 and 0.01 mV (scratch decks built from the dc testbench's run folder, temperature
points only). Node B carries the drains of M3 and s3 its sources. Their junctions leak to
the substrate, so the core's mirror carries VR1/R1 plus that leakage, and M3's lower
current raises VR1 as well. Every copy of pg_ptat copies both.

The fix balances the leakage on the other side of the pair. Eight nfet_01v8 60/1.5 in one
finger each sit beside the centroid array in eurvane_ptat, with their drains and gates on
port JD and their sources on port JS, and the top level ties both ports to A. No channel
current flows, and their diffusion leaks from A. A smaller current in M4 lowers VR1, which
cancels the rise. The count was set on the drawn geometry (extracted core plus added cells,
scratch decks, code 34):

| 60/1.5 cells on A | tt | ss | ff | fs |
|---|---|---|---|---|
| none (attempt 5) | +2.14 | +1.94 | +2.50 | +2.66 |
| 7 | +0.10 | -0.36 | +0.74 | +0.35 |
| 8 | -0.19 | -0.69 | +0.49 | +0.01 |

Values are VREF(125 C) - VREF(95 C) in mV, at 1.8 V (tt), 1.62 V (ss, fs) and 1.98 V (ff).
The dc testbench now prints this figure as hot_rise_mv at every corner, with the own row
hot_rise (within 0.3 mV) at tt. With eight cells and the arrays it gives -0.191 mV at tt,
-0.685 at ss, +0.490 at ff_hot and +0.010 at fs_hot (`signoff sim signoff/eurvane.toml dc
--samples 0` on the circuit of commit cdf6290).
The balance does not hold exactly over the corners, because the gain from M4's current to
VR1 changes with the inversion level of the pair.

Contributions at tt, code 34, 1.8 V, from the design as built (`make hot_end`, which
reruns the temperature points of the dc testbench's run folder at tt, extracted and
schematic, with the searched code held). Each entry is the change of VREF(T) - VREF(27 C)
that a leaf's junctions make, found by setting that leaf's junction areas to zero:

| Junctions of | 95 C sch / ext | 110 C sch / ext | 125 C sch / ext |
|---|---|---|---|
| eurvane_ptat (with the junction cells) | -0.009 / -0.009 | -0.030 / -0.030 | -0.102 / -0.102 |
| eurvane_ptat_amp | +0.002 / +0.002 | +0.008 / +0.009 | +0.027 / +0.027 |
| eurvane_nl | +0.005 / +0.007 | +0.019 / +0.024 | +0.060 / +0.075 |
| eurvane_ctat | -0.002 / -0.002 | -0.005 / -0.004 | -0.014 / -0.014 |
| eurvane_sum | +0.006 / +0.006 | +0.023 / +0.023 | +0.074 / +0.075 |
| eurvane_trim | 0.000 / 0.000 | +0.002 / +0.002 | +0.007 / +0.007 |
| eurvane_startup | 0.000 / 0.000 | 0.000 / +0.001 | +0.002 / +0.002 |
| whole circuit, VREF(T) - VREF(27 C) | +0.071 / +0.098 | -0.015 / +0.021 | -0.147 / -0.096 |

All values are in mV. eurvane_res has no junctions. On the same runs (extracted core) the
copies against their references and the cascode bias were:

| | 27 C | 95 C | 110 C | 125 C |
|---|---|---|---|---|
| summing PTAT copy / MPB | -0.33% | +0.29% | +0.41% | +0.53% |
| trim replica (sum M9) / MPB | +0.08% | +0.66% | +0.78% | +0.89% |
| DAC replica (trim MPR) / MPB | -0.18% | -0.18% | -0.18% | -0.18% |
| summing CTAT copy / R2 driver | -0.44% | -0.50% | -0.48% | -0.45% |
| summing nonlinear copy / its reference | -0.23% | -0.06% | -0.04% | -0.02% |
| VDD - pcas | 0.798 V | 0.750 V | 0.739 V | 0.728 V |
| summing copies' VDS | 0.260 V | 0.319 V | 0.331 V | 0.343 V |

The PTAT copy moves 0.86% against MPB over the range, because its VDS grows with
temperature while MPB's stays fixed. That is part of the nominal curve, which the weights
fit, and is left to the resizing of the weights.

Failures met on the way:
- Ten cells of the dummy ring with every terminal on A over-balanced the extracted core
  (-1.28 mV at tt). Magic's extraction counted 343.7 um2 of diffusion on A against
  226.2 um2 drawn (the node record of the `.ext` file), because it gives each finger its
  drain share and also puts the node's whole area on one source terminal when source and
  drain are one net. The junction cells now keep drains and sources on separate ports,
  and the extracted areas equal the drawn ones (139.2 um2 on each of JD and JS).
- Forty W=15 fingers on A made the operating point fail gmin stepping from -40 to 5 C,
  and source stepping then left the trim latches on another code at 5 C in one dc run
  (VREF 1.00004 V, input error -0.96 mV). With twenty fingers or fewer it converged. The
  single-finger 60/1.5 cells converge by gmin stepping at every temperature point.
- The count first came from scratch runs with one device for each four-finger cell,
  which overstated a cell's leakage by about half: ten cells were predicted at -0.17 mV
  and gave +0.77 mV once drawn. BSIM4 takes the gate-side edges of the strips at a lower
  sidewall current, so the count was set on the drawn fingers.
- The sheet's M3 units had a full source strip on each side (139.2 um2 on s3 against
  104.4 um2 drawn), which left the schematic 0.50 mV under-balanced at tt. The sheet now
  gives each unit the drawn one and a half strips.

## Trim step over temperature

- The step per code at the amplifier input falls with temperature: 0.599, 0.513 and
  0.412 mV at -40, 27 and 125 C at tt, and 0.716, 0.611 and 0.490 mV at ff (scratch decks
  built from the dc testbench). Two causes add up. The DAC units (nfet 0.55/20 at about
  9 nA) take about twice their geometric share of the 15/1 diode's current, and that
  excess falls 13% over the range. The input pair's gm rises 16% instead of following
  1/R1, because the model's slope factor grows at cold for every pair size tried (gm UT/Id
  is 0.41, 0.47 and 0.54 at -40, 27 and 125 C for 100/2, and 0.45 to 0.61 for 800/2).
- A trial that stacks four 1/2 devices a DAC unit against a 50/1 diode holds the step
  within about 3% over temperature at tt and ff, but it moves the code at which the
  closed loop falls into a low-current state at -40 C from 56 down to 48, and it relies
  on the threshold difference of two length bins. It was not adopted. Feeding the DAC
  reference partly from a PTAT copy tracks the pair's gm within about 1% by calculation
  and is the next candidate.
- With the trim at high codes the closed loop has a second, low-current state. At 27 C
  code 111111 settles there (A - B of 76 mV, trim_sweep testbench), and at -40 C codes
  from 56 up do. A large positive trim lowers the PTAT current, which lowers the pair's gm
  and raises the same trim's input offset. The mismatch run put the searched codes
  between 22 and 45, so the margin is about 2 sigma of code.

- Revision. The DAC reference is now the DAC unit itself: 20 nfet 0.55/20 diodes fed
  through a divider (19 nfet 2/4 diodes with one more as the output, turned by pfet 2/8
  mirrors) from iref plus exactly one PTAT unit. With iref alone the step fell 8% at
  125 C and with PTAT current alone it rose 19%; the first trial of 2.5 PTAT units
  overshot (+5.6% and -6% at tt). One unit gives cold and hot ratios of 0.984 and 1.000 at
  tt, and 0.975 to 1.017 over the five corners (trim_sweep testbench, `signoff sim
  signoff/eurvane.toml trim_sweep --corner C --samples 0`, on the drawn amplifier).
- The step grows with the code, because the PTAT current falls by about a quarter from
  code 0 to code 63 at -40 C, so code 0 first reached only -15.2 mV at ss -40 C. Four
  fixed units and a half unit (two units in series) move the zero to about code 33.6 and
  the step is 0.543 mV at tt. A nominal part now searches code 34, and code 32 reads
  about -0.93 mV.
- From a start at about 14% of the normal current, code 63 at -40 C collapsed: the iref
  part of the DAC current outgrew the starved tail, the start-up kicked and cleared the
  latches. Eight nfet 2/4 sinks biased from one PTAT unit now limit the divider. In the
  normal state they sit in triode at about 46% load (39 mV across them) and cut iref
  only when the PTAT current collapses. Codes 0 and 63 now reach -16.12 and +15.74 mV at
  ss (both ss corners) and beyond -16.59 and +16.34 mV at the other corners, each started
  from about a tenth of the normal current.
- The trim sweep first flagged a code that was not held with +1e6, which the minimum taken
  over temperature for code 63 hid. The flag now has the sign that fails its row. The
  start state was first the units' threshold plus 0.1 V, only about 6% of the current at
  125 C, where the start-up itself kicks at ff; it is now a third of the normal overdrive.
- The end codes' rows would also have passed if the start state had not been held, since
  the loop then starts in its normal state. The trim sweep now reads the units' VSG at the
  start of each end-code run and fails both rows when it is more than 5 mV from the held
  value. On a scratch copy with the hold switched off every end-code run printed that it
  did not start from the low-current state, and the figures were +1e6 and -1e6 mV.

## Amplifier offset

- The first amplifier's offset was 2.7 mV sigma, mostly from its loads and sinks. The
  input pair is now four pfet_01v8_lvt 30/4 (nf=3) units a side at gm/ID 17, the sinks
  five nfet 2/20 a side at gm/ID 9, and the loads pfet_01v8 8/8 at gm/ID 14. The offset
  testbench gives 0.846 mV sigma over 30 samples at tt (`signoff sim
  signoff/eurvane.toml offset --corner tt`, schematic amplifier). With the pair made ten
  times larger in a scratch run the rest gives 0.39 mV, so the pair gives about 0.75 mV
  and dominates.
- The amp_offset row takes the sigma, not signoff's 3sigma statistic, because that one
  is the mean plus three sigma and would count the designed -0.93 mV zero shift at
  code 32 as offset.
- Over 30 samples at tt the searched codes are 31 to 37 (the first circuit's were 22 to
  45) and the box TC 12.0 to 34.95 ppm/C, worst at sample 11 with code 35 (dc
  testbench, 30 samples, schematic amplifier).

## Supply rejection

- At ss_cold the dc testbench first gave 44.6 dB (2.1 mV over 1.62 to 1.98 V). The K2 copy
  shared the summing node under L=1 cascodes, whose drain-induced barrier lowering let
  that node rise 7.4 mV against VDD, while its reference, the wide-swing pg_nl diode, moved
  2.1 mV. The L=20 units sit at the edge of saturation at ss -40 C (about 0.18 V across
  them), so the 5 mV difference gave 0.59% on K2. K2 now has its own node under a
  W=32 L=4 cascode, in the sum and in the trim replica alike. The root limit is that VDD
  minus pcas is only 0.91 V at ss -40 C.
- Rejection moves with mismatch, so row psrr_samples holds every one of 30 samples at
  ss_cold to 46 dB (testbench psrr_samples). Each sample is searched at -40 C by a binary
  search on the sign of the closed-loop input error at held codes, which keeps the highest
  code whose error is not positive, then takes that code or the one above it, whichever
  error is smaller, as the controller's half step does. Two operating points at 1.62 and
  1.98 V on that code follow. On samples 1 to 4 it kept the same codes as the
  controller's transient search in the dc testbench (34, 32, 32 and 36), with the same
  VREF at both supply ends to 1 uV and the same rejection (`signoff sim
  signoff/eurvane.toml dc --corner ss_cold --samples 4`).
- Before the junction cells and the arrays (the circuit of commit 49efbc7 with the present
  testbenches, `signoff sim signoff/eurvane.toml psrr_samples`) two of the 30 samples
  missed 46 dB: 45.64 and 45.90 dB, with a mean of 50.66 dB and a sigma of 3.97 dB.
- On the present circuit five of the 30 samples miss 46 dB (samples 23 at 44.09, 15 at 44.46, 18 at 45.02, 7 at 45.28, 24 at 45.53 dB), from the CI run of commit cdf6290.
  The 30 samples give 44.09 to 60.24 dB, a mean of 49.14 dB and a sigma of 3.78 dB, so the
  mean less three sigma is 37.8 dB against 46 dB. The row stands in the pending list. MPD at
  1/6 gave 63.6 dB on the nominal part at ss_cold but shrank the trim range (see Headroom for
  the units), and its samples were not run at ss_cold.

  | Sample | dB | Code | Sample | dB | Code | Sample | dB | Code |
  |---|---|---|---|---|---|---|---|---|
  | 1 | 48.07 | 33 | 11 | 48.33 | 34 | 21 | 47.82 | 33 |
  | 2 | 46.89 | 34 | 12 | 60.24 | 33 | 22 | 46.78 | 32 |
  | 3 | 46.88 | 34 | 13 | 48.39 | 33 | 23 | 44.09 | 34 |
  | 4 | 48.22 | 34 | 14 | 46.07 | 32 | 24 | 45.53 | 31 |
  | 5 | 50.22 | 34 | 15 | 44.46 | 33 | 25 | 50.79 | 32 |
  | 6 | 56.86 | 35 | 16 | 52.54 | 35 | 26 | 50.70 | 35 |
  | 7 | 45.28 | 34 | 17 | 53.28 | 34 | 27 | 48.78 | 37 |
  | 8 | 47.42 | 34 | 18 | 45.02 | 33 | 28 | 50.81 | 35 |
  | 9 | 48.52 | 34 | 19 | 51.80 | 32 | 29 | 46.99 | 32 |
  | 10 | 56.48 | 34 | 20 | 48.01 | 31 | 30 | 48.81 | 35 |

## Hot droop at fs

- At the fs crossing VREF falls about 20 mV above 70 C (`make crossings`: 136 ppm/C with high
  resistors, 107 ppm/C with low ones). The PTAT amplifier's diode-side
  load cascode (XMLCP1, XMLCP2) drops into triode: the lvt load and its cascode share a
  single VSG of the lvt load, 0.185 V at fs 125 C, where the kit's fs corner makes
  pfet_01v8_lvt its fastest (its vth shift is +0.155 V there). The load mirror then
  gains 1.075 and gives 5.1 mV of input offset at 125 C. Loads of pfet_01v8 (same 16/2)
  removed it in a scratch run (fs, high resistors: 148 to 34.9 ppm/C), but raised tt
  from 21.6 to 37.0 ppm/C before any refit, so the change waits for a refit of the
  weights and is not in this circuit.

- Revision. The loads are pfet_01v8 8/8 with their cascodes (pfet 8/1) biased from their
  own starved pfet 1/8 diode (lcas) instead of pcas. The cascode threshold cancels
  against the diode's, which leaves 0.34 V across the loads at fs 125 C 1.62 V against
  0.12 V needed, and 0.60 V across the diode-side cascode against 0.08 V. The dc
  testbench at fs_hot gives 16.7 ppm/C (188 ppm/C with the first amplifier), code 34,
  VREF at 27 C 1.0043 V and 56.6 dB, on the drawn amplifier.

- With the revised amplifier the six crossings of `make crossings` all hold (dc
  testbench on the drawn core, searched at each crossing's temperature): TC 16.5 to
  34.4 ppm/C (fs with low resistors the worst), VREF at 27 C 0.9735 to 1.0157 V (sf with
  high resistors the lowest) and rejection 50.1 dB or more. Every crossing searched
  code 34.

## Noise

- The first .noise estimate at tt was 5.3 mVrms from 0.1 to 10 Hz, with its largest
  contributions from the CTAT amplifier. Its operating point came from ngspice's
  transient fallback after gmin and source stepping failed, and that fallback runs for
  only 10 us. At its end the CTAT loop was still recovering from drivers off: 20 nA a
  driver unit, 477 nA out of ctat_out against 16.6 nA in, VREF at 0.66 V. C2 (10 pF) was
  still being slewed by the amplifier's 0.5 uA, so the loop was moving, not resting. The
  same fallback run for 100 us lands in the normal state (scratch copy of the noise
  testbench).
- Fix: the noise testbench runs the fallback for 50 us (`optran`), and both the noise and
  the stability testbenches read back the operating point they used from device
  currents after the analysis. VREF, the PTAT unit, the R2 drivers, the nonlinear
  current and the M8/M9 balance must lie in fixed windows that the one state meets at
  every corner with margin, or the figures are set to fail (rows noise_op and
  stability_op). On a copy with the 10 us fallback and no start-up, noise_op failed with
  three windows missed.

- In the one state the estimate at tt is 30.3 uVrms from 0.1 to 10 Hz, nearly all flicker
  noise (`signoff sim signoff/eurvane.toml noise --corner tt --samples 0`, drawn PTAT
  generator and amplifier; the ranking is printed by `scripts/noise_contributors.py`).
  The four extracted fingers of M4 (nfet_01v8 W=15 L=1.5, the diode on A) give 11.2 uVrms
  each, 55% of the noise power together. Next come the amplifier's folding sinks
  (nfet 2/20) at 4.4 uVrms each, about 2% of the power each. With the first amplifier's
  nfet 2/4 sinks the same testbench gave 78.3 uVrms, of which the eight sinks gave 86%.
  It is an estimate from .noise, since the circuit is clocked only during calibration
  and ngspice has no periodic noise analysis. Once CAL is low the controller's outputs
  are static, so none of the hold, tie, sense or select switches moves and the DAC runs
  from the latches. The clock then reaches only its receiver buffer, whose supply
  current at 1 MHz lies far outside 0.1 to 10 Hz, so the clocked parts add nothing to
  the estimate.

## Run times

CI is judged by the CPU time of the whole run, and a CI machine may have only two cores,
so the long testbenches were made cheaper without dropping a corner, ramp, mismatch
sample or sweep point. The changes are these:

- ngspice lowers trtol from its default of 7 to 1 for the whole circuit once XSPICE
  devices are in it (the controller's d_cosim model and its bridges). The decks with the
  controller (dc, decision, powerup, pgood_fall) restore 7 with `set xtrtol=7`. Most
  time points fall on the 1 MHz clock's edges and on the regrowth of the step after
  each edge, 75 points a microsecond of idle clock with trtol at 1 and 48 with 7. The
  dc testbench's 80 us search at tt takes 5303 points instead of 9624, and ends on the
  same code, VREF and input error to a few nV.
- These decks and the model testbench's block and transistor decks use KLU
  (`.options klu`). It solves this circuit's operating point, which always goes through
  gmin stepping, about twice as fast as the default solver, and a transient step about a
  fifth faster, with the same time points. It stays out of the noise testbench, where
  it breaks .noise.
- A held-code run starts from an operating point with the latch storage nodes set by
  `.ic`. VREF and the input error did not move by 0.1 uV between that operating point
  and the end of the 2 us transient that followed it (tt at -40, 27 and 125 C, and at
  1.62 and 1.98 V), so the held runs of the dc and decision testbenches now stop at 0.4 us,
  before the first clock edge. Each reads back the code that the latches hold at its
  end. The dc measurement fails when that is not the code it set, and the decision
  testbench fails its centring row.
- The dc and decision testbenches start with a run at the deck's own temperature (the
  search, or the first centring run) and read the corner temperature from it, which
  drops the 1 us run that did only that. The dc testbench saves only the vectors that
  it reads.

A larger maximum step for the search (0.5 us instead of the 0.1 us that tstep sets)
took only 1.5% of its points away, so it was not kept.

The figures did not move, except that of one power-up run (table below). Old figures are
from the decks of commit 49efbc7, new ones from the present decks, each by `signoff sim
signoff/eurvane.toml BENCH --corner C --samples 0`.

| Testbench, corner | Old | New |
|---|---|---|
| dc, tt | code 34, residual 0.1158 mV, VREF27 0.994119 V, 15.131 ppm/C, 52.296 dB | same, every VREF point equal to 1 uV, input error to 1 nV |
| dc, ss_cold | code 34, residual 0.10467 mV, VREF27 0.99874 V, 17.270 ppm/C, 49.188 dB | same |
| dc, ff_hot | code 34, residual 0.10428 mV, VREF27 0.99070 V, 25.810 ppm/C, 55.592 dB | same |
| decision, tt | code error 0, centre 0.040588 LSB, LSB 0.53611 mV | same |
| model, tt | code 34, error 0.471 mV, 13.875 ppm/C | same |
| pgood_fall, tt | shift 0.001 mV, latch error 0, CAL_DONE 1 | same |
| powerup, tt, 100 us | 0.99974 V, 71.124 us, 26.233 uA, code 15 | 0.99974 V, 71.123 us, 26.233 uA, code 15 |
| powerup, tt, 10 us | 0.99764 V, 70.645 us, 26.723 uA, code 50 | 1.00042 V, 70.733 us, 26.857 uA, code 49 |
| powerup, ss_cold, 10 and 100 us | 1.0057 and 1.0076 V, 70.493 and 71.374 us, 21.164 and 20.659 uA | 1.0057 and 1.0076 V, 70.495 and 71.374 us, 21.164 and 20.659 uA |
| powerup, ff_hot, 10 and 100 us | 0.9976 and 0.9981 V, 70.547 and 70.872 us, 35.589 and 35.024 uA | 0.9976 and 0.9981 V, 70.543 and 70.873 us, 35.586 and 35.020 uA |

The tt run with the 10 us ramp finds code 49 instead of 50. The trim latches do not
come out of that ramp cleared to 100000. Before the search they hold 011111 in the old
deck, 100000 with the same deck and a 100 ns maximum step, 011111 with trtol 2, 010000
with trtol 7, and 000100 with trtol 7 and a 100 ns step (scratch copies of the run
folder, first 20 us). The search then starts from VREF at 1.05 or 1.09 V, and its
bit-1 decision at code 50 is close to even: the amplifier output moves by 60 to 80 mV/us
during that decision, down in the old deck and up in the new one. With the 100 us ramp
at every corner, and with both ramps at ss_cold and ff_hot, the latches hold 100000
before the search, and the runs of both decks that were compared agree. With the
10 us ramp the new deck also leaves 011111 at ss_hot and fs_hot. Whether the kick clears
the latches on a fast ramp is therefore not settled by this testbench, and it stays
open. Note also that with the 300 nA shift neither code is the nearest one at tt:
held-code operating points give an input error of -1.03, -0.52 and -0.02 mV at codes
49, 50 and 51.

CPU times (user and system time of `signoff sim signoff/eurvane.toml BENCH -j 1`, at
the rows' own corners and samples, including the extraction of the four drawn leaves)
were measured on the 8-core machine while other simulations shared it. A run is one
ngspice thread, so its wall time from its folder's files is about its CPU time.

| Testbench | Runs | CPU a run | CPU of the bench | Budget |
|---|---|---|---|---|
| dc, corners | 5 | 53 to 76 s | 5.3 min | 10 min |
| dc, mismatch samples at tt | 30 | 74 s on average, 110 s at most | 36.9 min | 45 min |
| powerup, both ramps | 10 | 131 to 210 s | 28.5 min | 30 min |
| psrr_samples, at ss_cold | 30 | 18 s | 8.9 min | 10 min |
| model | 5 | about 60 s | 5.0 min | 7 min |
| decision | 5 | 41 to 62 s | 4.2 min | 7 min |
| trim_sweep | 5 | about 46 s | 3.8 min | 4 min |
| pgood_fall | 1 | 156 s | 2.6 min | 4 min |
| flow (`-j 2`) | 1 | 93 s on two cores | 1.5 min | 3 min |
| stability, loop_start | 5 each | about 9 s | 1.5 min | 2 min |
| noise, offset, pair, calbench, reset | 1, 30, 30, 1, 1 | 24, 4.5, 0.35, 7.4 and 1.1 s | 3.0 min | 3 min |

The benches add up to about 101 CPU minutes. The faults rerun their rows at every
corner (model 5.0 min, loop_start 0.7 min, calbench and three `make build`s about
1 min), about 7 minutes by these times. The four drawn leaves' own configurations
and the whole `.ci/run` were not run here. Before these changes single runs took 157 to
193 s (dc), 277 to 536 s (powerup), 129 s (decision at tt), 107 s (model at tt) and
478 s (pgood_fall), by the same command on the old decks.

## One state per loop

- Swept with each loop broken at all five corners, the CTAT loop (pg_ctat swept with the
  other loops in their normal state) and the nonlinear loop (g8 swept) each cross once,
  so neither has a second DC state. The CTAT loop's "second state" was a slow recovery:
  from drivers off it leaves only as fast as the amplifier's 0.5 uA slews C2, 19.2 us at
  tt and more than 30 us at ss_cold (loop_start testbench on a copy without the fix).
- Fix: a start-up inside eurvane_ctat. M24 (pfet_01v8_lvt 1/20 on pg_ptat) pulls a kick
  node up, M25 (nfet_01v8_lvt 4/1, gate on r2top) holds it low once R2 carries current,
  and M26 (nfet_01v8 0.42/8, gate on kick) pulls ctat_out down with 3.4 to 7.4 uA. In the
  normal state kick sits below 2 mV and M26 leaks at most 3.4 pA. The loop_start
  testbench now gives a settle time of 2.4 to 3.4 us at the five corners against 9.2 to
  over 30 us without the start-up.
- A strong 1/4 M26 with a 2/1 standard-threshold sense let go too late, and pg_ctat
  overshot by 0.3 V (9.4 us to settle). A long, current-limited M26 and a low-threshold
  sense fixed it. With M26 at 0.42/20 the operating point did not converge at ss_hot by
  any method; 0.42/8 converges at all five corners.
- The nonlinear loop's 1 uA bias charges C3 and it recovers in 3 to 10 us from M9 off
  without help, so it has no start-up. Row nl_start checks that it ends within 1%.
- The planted fault `tests/faults/ctat_startup_slip.patch` puts M25's gate on the emitter
  instead of r2top. Row ctat_start then reads 9.2 to 30 us at the five corners against
  its 5 us limit.

## Search decision

- The first controller gave each bit four clock cycles. Half an LSB drives the amplifier
  output (about 60 fF) at about 0.15 V/us, and after a decision that left it at a rail
  it needs about 6 us to reach the sense inverter's trip point, so a bit could be kept
  on the wrong side. With the decision testbench (input centred at code 37, half an LSB
  from both boundaries) the four-cycle controller found code 38 at tt, on a scratch copy
  of the project with the old controller (`benches/decision.sp`).
- Fix: the controller asserts ZERO for the first two cycles of each bit, which shorts
  the sense inverter's input to its output through MZN and MZP in the amplifier, so OUT
  starts every bit at the trip point. A bit now takes five cycles and CAL_DONE rises
  about 68 us after PGOOD. The decision testbench gives code 37 at tt, with the centring
  shift leaving 0.006 LSB (`signoff sim signoff/eurvane.toml decision --corner tt --samples 0`).
- The dc testbench searched at 27 C at every corner, which hid the amplifier's
  systematic offset at 125 C. It now reads the corner's temperature before the search
  and sets it again after every `reset`, since `reset` reloads the deck's own.

## Subthreshold pair

- The first pair (one M4 unit against eight M3 units) had a sigma of VGS difference of
  0.46 mV by the model's constants, and a 30-sample estimate scatters by about 13%. M4 is
  now two units and M3 sixteen, each nfet_01v8 W=30 L=1.5 nf=2. The pair testbench gives
  0.370 mV on the schematic and 0.303 mV on the extracted leaf over 30 samples at tt
  (`signoff sim signoff/eurvane.toml pair --corner tt`). The extracted figure is lower
  because the drawn centroid splits each unit into several extracted devices, each with
  its own mismatch draw.
- The pair testbench first read the mirrors' leakage as the drain current of a named
  mirror device. Extraction renumbers devices, so on the drawn leaf the name did not
  exist and the run failed. It now reads the leakage from the supply current less the
  testbench's two bias currents (13 pA at tt).

## Drawn leaves

- eurvane_res, eurvane_nl and eurvane_ptat are drawn by Magic scripts in `layout/`, each
  with its own analog configuration (0 DRC errors and an LVS match in each). Their
  estimated wire loads were removed from the sheets.
- The nonlinear diode M8 is drawn as eight W=10 fingers, and the centroid cells of the
  pair as four-finger W=15 devices, which LVS matches against the sheet's units.
- The PTAT leaf's dummies were first one wide device. They are now sixteen W=60 nf=4
  devices, one in each cell of the dummy ring.
- The PTAT amplifier is drawn in six rows, each in its own tap ring. The input pair is
  placed P N N P P N N P in the tail's own well with a dummy unit at each end, the
  folding sinks as a checkerboard over two rows, the loads as MLP1 MLN1 MLN2 MLP2 with
  their cascodes in the same order, and the tail units side by side in one row. Its
  area is 15347 um2 and its extracted wiring adds 1.56 pF in all (384 fF on tail, mostly
  the tail well's junction, against the 10 fF estimate).
- In the amplifier's script Tcl's `$w / 2` is integer division, so for W = 1 the gate
  pad's met1 extension landed on the source and drain strips of the 1/0.15 switches,
  and LVS shorted VDD to A, B, drive, CAL and CALB. The script now divides by 2.0.
- The lower gate pad of the 0.15 um devices alone broke the met1 minimum area (0.067
  um2). The pad is extended to 0.29 x 0.38 um.
- The amplifier's own gain testbench first used an unlimited servo on A, which settled
  with A at -6.2 V, where MSA conducts from its drain side and ties both inputs
  together. The servo is limited to 0.2 V with a tanh.
- The power-up, PGOOD-fall and decision testbenches first shifted the input error by
  adding to the delvto of the amplifier's input devices. The drawn amplifier's devices
  are renumbered by extraction (each 30/4 nf=3 unit becomes three W=10 devices), so the
  testbenches now draw a current from the folding node trim_n, as a DAC unit does. The
  decision testbench measures 31.8 mV per uA at tt, so 300 nA is about 9 mV, and the power-up runs at tt search codes 50 and 15 with +300 and -300 nA. The trim
  sweep reads the PTAT unit threshold from the DAC's own PTAT unit in eurvane_trim,
  which is not drawn.
- R1 to R4 are one leaf, eurvane_res, of 245 res_high_po W=1 L=20 units in five rows of
  49, with a dummy at each row end. `xschem/gen_res.py` types out both its sheet and the
  placement that `layout/eurvane_res.tcl` draws, from the unit counts and unit size in the
  Makefile. R1's ten units take every other place in the middle of the centre row. R2, R3
  and R4 are spread over every row in pairs mirrored about the centre, so the centroid of
  each string lies within 0.04 of a column of the array's centre. A string runs along a row,
  comes back along the next, and changes rows over a met3 riser at the array's edge. Every
  row sits in its own tap ring, whose long sides are the VSS rails.
- The array is 14347 um2. Its own configuration gives 0 DRC errors, an LVS match, R3/R1 of
  10.900 and R2/R4 of 1.0656 at tt, ss_cold and ff_hot, and R1 of 68.76 kOhm at tt, each
  string carrying its current in the core (`signoff run signoff/eurvane_res.toml`).
- signoff's LVS merges series resistors, so it compares the total length of each string.
  Two planted layout faults are caught by LVS: a met3 strap that shorts the first R1 unit
  (`tests/faults/eurvane_res_layout_short.patch`) and the first R3 unit of the bottom row
  wired into the R4 string (`tests/faults/eurvane_res_wrong_string.patch`).
- With the array drawn, the dc testbench at tt gives the figures it gave with R2 and R4 in
  the sheets of eurvane_ctat and eurvane_sum: VREF 0.99412 V, 15.131 ppm/C, 52.296 dB and
  code 34 (`signoff sim signoff/eurvane.toml dc --corner tt --samples 0`). The model
  testbench at tt gives 0.471 mV and 13.875 ppm/C, the same as before.
- The array's wiring adds about 580 fF over the inner nodes of the four strings. It lowers
  the CTAT loop's phase margin by 2.4 to 3.0 degrees at every corner, to 64.4 degrees at
  tt and ss_cold, and the CTAT start-up at tt takes 2.78 us instead of 2.48 us (stability
  and loop_start testbenches, `signoff sim signoff/eurvane.toml BENCH`).
- Every pfet unit that sets a weight is drawn in one leaf, eurvane_mirror.
  `xschem/gen_mirror.py` types out the leaf's sheet, the placement that
  `layout/eurvane_mirror.tcl` draws and the unit counts that the mirror testbench reads.
  Its inputs are in the Makefile: the unit size, the rows, the width of the dummy ring,
  and each device's gate, drain and unit count. A device may also carry its own width,
  which the sheet and the layout both follow, and a stack depth, which makes each of its
  units that many devices of that width in series (`ctat.M18:pg_ctat:drives:1:24:3`).
  pfet_01v8_lvt has no model bin beyond L = 20.2 um, so a stack is how a unit grows
  past 8/20 at the same Vdsat.
- Each device of a stack takes one place. The placement runs on places, so a stack of
  three is one place near the centre and a pair mirrored about it. The stack's devices
  then take their places from the outside in, so that a reference and its copies have
  the same order from VDD. The stacks' inner nets get met3 tracks and risers right of
  the drains like any other net, without pins. The dummies take the widest width in
  the list, every row is spaced for it, and a tap strip runs over each row as well as
  under it, because a W=24 unit otherwise has diffusion more than 15 um from a tap.
- Units of a device go in pairs of places mirrored about the array's centre, so the
  centroid of a device with an even count lies on the centre. Odd units take the places
  nearest the centre, column by column and in the order of the list, and the array then
  has an odd number of columns so that the places left for the pairs stay mirrored. A
  weight's reference is listed just before its copy, so the two sit side by side.
- Today every device is one W=8 L=20 unit, 14 units in two rows of seven. MPB sits under
  sum M3 in the centre column, ctat M18 under sum M1 and nl M10 under sum M2, and the two
  R2 drivers (M18, M22) are mirrored about the centre. A ring of 22 dummies with gate,
  drain and source on VDD surrounds them, all in one nwell with its tap ring and a tap
  strip between rows.
- Each row has a channel above it with one met3 track for each net that its units reach.
  Gate tracks end on met2 risers left of the array and drain tracks on risers right of
  it, each riser with its pin, and the VDD tracks end on the tap ring.
- The array is 211.7 x 74.0 um (15669 um2). Its own configuration gives 0 DRC errors, an
  LVS match of 36 devices and 15 ports, and a worst copy error of 0.00005% at tt, 0.00024%
  at ss_cold and 0.00068% at ff_hot against a limit of 0.1% (`signoff run
  signoff/eurvane_mirror.toml`). The testbench holds every drain 0.5 V under VDD and drives
  one gate at a time 0.8 V under VDD, which gives 964 nA a unit at tt, 210 nA at ss_cold
  and 2176 nA at ff_hot. With the idle gates on VDD, their units leaked 0.044% of a unit
  into sumtop and reptop at ff_hot. The idle gates now sit 0.3 V above VDD.
- The planted fault puts the gate of sum M3 on pg_ctat
  (`tests/faults/eurvane_mirror_wrong_gate.patch`), and LVS catches it.

### The array in the top level

The top level places eurvane_mirror between the generators and the summing cascodes. The
units left the other leaves, and each drain that they fed became a port of its leaf:

| Leaf | Units moved | New ports | Ports dropped |
|---|---|---|---|
| eurvane_ptat | MPA, MPB | da, db | |
| eurvane_ctat | M1, M18, M22 | q1s, drives | pg_ctat |
| eurvane_nl | M1, M10 | m8s, nls | pg_ptat |
| eurvane_sum | M1, M2, M3, M7, M8, M9 | sumtop, sumnl, reptop, repnl | pg_ptat, pg_ctat, pg_nl |
| eurvane_trim | MPR | rs | |

- The cascodes and every other device stay where they were. A port was dropped where no
  device of the leaf used it any more, so eurvane_sum now holds only the cascodes and
  its wire loads.
- The drawn eurvane_ptat and eurvane_nl lost the units and their wiring, and da, db,
  m8s and nls are met3 pins on the cascodes' source tracks. Their nwells and tap rings
  were kept as drawn, so neither outline shrank (13849 and 5290 um2). Each leaf's own
  configuration ends SIGNOFF PASS with its figures unchanged (dvgs 66.308 mV and VGS8
  448.35 mV at tt), because the leaf testbenches now put plain units with the array's
  junctions where the moved units were. eurvane_mirror ends SIGNOFF PASS too.
- The whole-circuit configuration lists eurvane_mirror with its layout key, so the
  array is simulated from its extraction. Extraction renumbers the array's devices, and
  K1 and K3 share sumtop inside it. The model and weights testbenches therefore run a
  second array with only pg_ctat on and its sumtop held at the real one, which gives K1,
  and take K3 as the rest of sumtop. The stability and noise testbenches read the units'
  currents through their cascodes and VREF through M4.
- The planted K1 slip is now a width of 6 on sum.M1 in the device list
  (`tests/faults/sum_ctat_copy_small.patch`), with the sheet and placement regenerated.
  On a copy of the project with the patch, the model testbench at tt gives a TC of
  203.4 ppm/C, so row model_tc fails as before.

Old against new at tt, from the runs below with the array and on commit e3f5b8c (units in
their leaves) built the same way:

| Figure | units in their leaves | with the array | Testbench |
|---|---|---|---|
| VREF after the search | 0.99412 V | 0.99425 V | dc |
| TC | 8.986 ppm/C | 8.948 ppm/C | dc |
| VREF(125 C) - VREF(95 C) | -0.194 mV | -0.191 mV | dc |
| Supply rejection | 52.296 dB | 52.296 dB | dc |
| Searched code | 34 | 34 | dc |
| Model error, model TC | 0.544 mV, 5.906 ppm/C | 0.542 mV, 5.899 ppm/C | model |
| Trim step, ratio cold, ratio hot | 0.54273 mV, 0.9838, 1.0008 | 0.54282 mV, 0.9838, 1.0008 | trim_sweep |
| VREF, settling, supply current (10 us ramp) | 0.99763 V, 70.90 us, 26.723 uA | 0.99776 V, 70.91 us, 26.724 uA | powerup |
| VREF, settling, supply current (100 us ramp) | 0.99974 V, 71.53 us, 26.233 uA | 0.99989 V, 71.55 us, 26.235 uA | powerup |
| Noise, 0.1 to 10 Hz | 30.30 uVrms | 30.30 uVrms | noise |
| Pair sigma, 30 samples | 0.347 mV | 0.351 mV | pair |
| Amplifier offset sigma, 30 samples | 0.744 mV | 0.628 mV | offset |
| Amplifier offset sigma, 30 samples of seed 7 | 0.773 mV | 0.823 mV | offset |

- Phase margins move by 0.1 degree or less at every corner (PTAT 61.17 degrees at
  ss_hot, CTAT 64.46 at tt and ss_cold), and every operating point of the stability
  testbench stays in its windows. The CTAT start-up takes 0.06 to 0.12 us longer at
  every corner (2.87 us at tt, 4.02 us at ss_hot against 3.90), from the array's gate
  and drain tracks. The nonlinear start-up is unchanged.
- VREF is 0.13 mV higher everywhere. The same run with the array taken from its
  schematic gives the same 0.99425 V, so it is not the array's wiring. Before, the PTAT
  references (MPA, MPB) came from the extracted core and had no source and drain
  resistance, while the summing copies came from the sheets with nrd and nrs of 0.036
  squares, which take 0.022% off a unit's current at 1 uA. All units now sit in one cell
  and match.
- The weights testbench, which reads K1 through the second array, gives the same VEB
  within 6 uV from -40 to 125 C, and VGS8 and VR1 0.02% higher, the same shift.
- The offset samples differ because moving devices changes the order of the mismatch
  draws. Over both seeds the sigma is 0.73 mV with the array and 0.76 mV with the units in their leaves.
- Runs: `signoff sim signoff/eurvane.toml BENCH --corner CORNER --out DIR` on one or two
  workers, with `--samples 0` for dc and weights and `--samples 30` (and `--seed 7`) for
  pair and offset. dc, powerup, model, trim_sweep, noise, weights, pair and offset ran at
  tt, and stability and loop_start at all five corners. The leaf figures come from
  `signoff run signoff/eurvane_ptat.toml`, `signoff/eurvane_nl.toml` and
  `signoff/eurvane_mirror.toml`.

## Model

The model (`model/eurvane.va`) is VREF = w_ctat VEB + w_nl VGS8 + w_ptat VR1, with
VR1 = dVGS(I) - error and each weight a quadratic in temperature. The model testbench
(`scripts/model_bench.py`) fits it at each corner to one block deck and compares it with
the whole circuit on the code that the model's own search keeps.

- With the weights from the unit counts (61/130, 61/109 and 61/10) the model was 3.4 mV
  high at 27 C and 5.9 mV off at worst at tt, even with the circuit's own VEB, VGS8 and
  VR1 put into it (scratch deck in the bench's run folder). The summing copies run at
  VDS 0.262 V against a Vdsat of 0.254 V, so each copies its generator 0.2 to 0.5% low,
  and at 125 C node B leaks about 11 nA of the unit current, 0.9%, which never reaches R1.
- A summing block fed one input at a time gave w_ctat 1.6% high, because the shared
  cascode of K1 and K3 then carries half its current and the copies' VDS moves. Reference
  stages that copied each generator's output current onto a unit under its cascode gave
  0.3 to 0.5% high, since their drains did not sit where the generators' do.
- Fix: the block deck runs the summing mirror on the generators' own gates (PTAT core at
  code 32, CTAT and nonlinear generators on its bias), and each weight is the copy's
  share of VREF over its own voltage. The error at tt fell to 0.41 mV on code 32. Note
  that the comparison then tests the model's equations and fits, and the trim path, more
  than it tests the blocks apart.
- On code 34, the code a nominal part searches, the model was 1.65 mV off at tt. From code
  16 to 48 the input error moves 17.4 mV but VR1 only 14.3 mV, because the pair is in
  moderate inversion and its VGS difference rises by 3.0 mV as the current falls. The
  model now solves VR1 = dVGS(I) - error with dVGS falling 13.9 mV per neper of current
  (fitted per temperature from two PTAT cores at codes 16 and 48), and the error fell to
  0.45 mV.
- Latches set by .nodeset did not keep their code through `op`: both cores at codes 16
  and 48 settled with every storage node high. Latches held open (LATCH high) on tied
  TRIM bits kept the code, but sent every point of the temperature sweep through gmin
  stepping, and the block deck took 111 to 132 s a corner in the CI run of commit b7918c6.
  The step cores now take their code through the DAC's search select (CAL of the trim
  block high, the amplifier's own CAL low), with the half-step cell on in both, and the
  block deck takes about 40 s. Saving every node of the sweep also doubled its time, so
  only the needed vectors are saved, and the pnp and M8 at two biases run in a small deck
  of their own at 27 C.
- A single res_high_po of the length of R4 (W=1 L=1220) in place of 61 units has 60
  fewer heads, so it fed the step cores' DAC 4% more reference current and gave a step of
  0.565 mV against 0.543 mV in the whole circuit. The step cores now run from 61 units.
- In the CI run of commit b7918c6 the planted slip of the summing mirror (K1 at half a
  unit) was not caught: the model's sweep of every code was held to the VREF window of
  the one operating state, its far codes left it, and the model testbench gave no figure.
  The window now applies to the transistors and the searched curve only, and the slip is
  three quarters of a unit, which leaves the transistors' VREF at 0.91 V, inside the
  window, and the model's TC at 214 ppm/C at tt.
- The summing copies of a block deck need the kit's buffer and inverter cells of the
  controller interface. A command testbench gets only the cells listed in its `cell`
  key, so they are listed there.

## Controller testbench, reset test and flow

- The reset test drives PGOOD from unknown to low at 1 ns. Declared low at time 0 it
  gives the edge-sensitive asynchronous resets no edge, and TRIM read unknown after the
  first rising edge in Icarus.
- TRIM resets synchronously, so it is unknown from power-on until the first clock edge.
  CAL is low then and the DAC runs from the latches, so only the read-back pins see it.
  The reset test samples from the first edge on.
- With a CAL that PGOOD does not reset (scratch mutant of the RTL), the calbench first
  stopped with no samples instead of counting a failure. A check window with no sample
  now counts as a failed check.
- The second power-up of the calbench first browned out 25 us (5 tau_loop) after
  CAL_DONE, while the model's VREF was still moving. It now waits 80 us.
- OpenROAD 26Q2 times in scenes and `report_worst_slack` has no corner option, so the
  flow script times each corner in its own session with that corner's Liberty alone.
  This also keeps clock latencies of two corners from mixing.
- A clean detailed route leaves an empty DRC report, which cannot be told from one never
  written. The violation count is taken only when the router's log ends its last
  iteration with the same count.

## Leaf sheets

- The first redrawn nonlinear sheet netlisted m8s and nls as net1 and net2, because short
  internal wires had no label. Every wire island now carries a label, and the netlist of
  every sheet holds the same devices on the same nets as before the redraw (compared
  line by line, sorted, in a scratch script).
- Labels at the middle of a source-to-drain wire fell on the pcas bus and would have
  shorted pcas to four nets. The buses were moved.
- `xschem --png` writes nothing without an X server and still exits 0. The sheets were
  looked at as PNGs under Xvfb, and none is committed.

## Margins

We aimed at 6 dB of margin on every gating row. From the CI run of commit 36ac997, these
rows have less:

- psrr: 49.2 dB at ss_cold against 46 dB, 3.2 dB over the limit (2.7 dB with the first
  circuit). The root limit is the 0.91 V between VDD and pcas at ss -40 C 1.62 V, which
  leaves the L=20 mirror units at the edge of saturation (see Supply rejection).
  Over 30 mismatch samples at ss_cold (row psrr_samples, not in that CI run) two samples
  miss the limit, the worst at 45.64 dB.
- tc: 25.8 ppm/C at ff_hot against 50, 5.7 dB. The ff curve has its minimum near 0 C and
  rises by 4.2 mV to 125 C, 1.8 mV of it above 95 C, a slope and a hot upturn that the
  weights fitted at tt leave at that corner.
- tc_samples: the worst of 30 samples is 44.8 ppm/C against 50 (sample 4). The CI run of
  commit c723f8f gave 49.3 ppm/C on its sample 4 with other draws: the redrawn sheets list
  their devices in another order, so each sample draws its mismatch onto other devices.
  The slope of such samples comes from mismatch that the trim does not reach, the summing
  weights and the subthreshold pair, while their trimmed input error drifts 0.24 mV at
  most (row trim_drift). Larger summing units would be the next step.
- trim_range at ss: -16.12 and +15.74 mV against -16 and +15.5 mV.
- trim_step_temperature at ff_hot: 0.975 against 0.97 at -40 C.
- decision_centre, decision and latch rows are exact-code rows with no margin in dB.
- vref27 at the sf crossing with high resistors: 0.9735 V against 0.97 V (`make crossings`,
  outside the locked corners).
