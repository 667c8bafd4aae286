# cowrtc_trimosc

cowrtc_trimosc is a trimmed 32.768 kHz relaxation oscillator hard macro on IHP SG13G2. It gives a low-power
microcontroller a real-time clock without a crystal. Two matched 2 pF cap_cmim capacitors ramp in alternate
half-periods from a mirrored bias current against a threshold of about 0.3 V, set by the same current through an
rppd resistor, so the period follows R·C. The comparator's inputs are swapped every half-period, so its offset
lengthens one half-period, shortens the other and cancels over a full period. A 7-bit current DAC trims the ramp
current, and a binary search on a tester's 32.768 kHz reference finds the code that goes to the fuses.

```
                         trim[6:0]
                             |
                        +----v----+
                        |   dac   |
                        +--^---+--+
                  i_dacref |   | trim current into ramp_in
  +------------------------+---v-----+                 +-----------------------+  comp_out  +--------------+
  | bias                 ramp mirror |--- ramp ------->| core                  |----------->| phase        |--> clk_out
  |  subthreshold reference          |--- i_thr ------>|  C1, C2, R, filter,   |            |  Schmitt,    |
  |  start-up leg, cascode bias      |--- i_comp ----->|  switches, comparator |<-----------|  non-overlap |
  +----------------------------------+                 +-----------------------+  controls  +--------------+
```

## Results

Every figure below is from the schematic with estimated wire loads, from one `signoff run
signoff/trimosc.toml` made by `.ci/run` on a clean clone at commit 869f573 and repeated with the same figures at 29a9d20 and at b072943. All three runs ended SIGNOFF OPEN: every
row that failed is on the pending list, because the model and the trim logic are not built yet. Nothing here is
signed off. Corners are typical (tt, 1.2 V, 27 C), slow (ss, wcs resistor and capacitor, 1.08 V, 0 C) and fast
(ff, bcs, 1.32 V, 70 C).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Frequency after the trim search on transistors | within ±0.6% | +0.10% (code 57) | -0.10% (code 94) | -0.35% (code 22) |
| Frequency at code 64, untrimmed | | 34.03 kHz | 28.31 kHz | 41.86 kHz |
| Frequency at code 0 | at most 29.5 kHz | 22.74 kHz | 18.96 kHz | 27.84 kHz |
| Frequency at code 127 | at least 36.0 kHz | 45.24 kHz | 37.54 kHz | 55.76 kHz |
| Drift over 0 to 70 C at the trimmed code | within ±1.5% | -0.52% | -0.58% | -0.40% |
| Line sensitivity, 1.08 to 1.32 V, at the trimmed code | at most 1%/V | 0.35%/V | 0.73%/V | 0.31%/V |
| Power, logic idle | at most 0.8 uW | 0.503 uW | | |
| Start-up to the first valid edge, slowest of trimmed, 0 and 127 | under 500 us | 79.9 us | 108.6 us | 64.3 us |
| Reference start-up, worse of 10 us and 1 ms ramps | at most 100 us | 41.2 us | 33.6 us | 1.8 us |
| Untrimmed spread, 16 mismatch samples | stretch | 0.74% sigma/mean | | |
| Comparator offset, raw and after chopping, 16 samples | stretch | 6.06 mV and 0.22 mV sigma | | |
| Period jitter, estimate from .noise | stretch | 39.7 ns rms | | |
| Model against transistors | 0.3% tt, 1% corners | not built | | |

The blocks are also held to their shares of the architecture's budgets in the same run.

| Block row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Comparator delay t_d | at most 300 ns | 240 ns | 290 ns | 261 ns |
| Comparator delay change, 1.08 to 1.32 V | at most 8 ns | 0.9 ns | 1.6 ns | 6.9 ns |
| Comparator current | at most 150 nA | 145 nA | | |
| Phase generator delay to the next ramp at 1.32 V | at most 150 ns | 79 ns | 86 ns | 73 ns |
| Phase generator delay change, 1.08 to 1.32 V | at most 7 ns | 2.5 ns | 3.7 ns | 2.1 ns |
| Overlap of any switch pair | 0 ns | 0 ns | 0 ns | 0 ns |
| Reset hold after the steering switch closes | at least 50 ns | 72 ns | 79 ns | 66 ns |
| Phase generator current | at most 30 nA | 27.3 nA | | |
| Net leakage on the ramping capacitor and on Vref | within ±40 pA | | | -9.2 pA and 11.2 pA |
| Vref at the decisions against its mean | within ±0.1% | 0.026% | 0.026% | 0.016% |
| Ramp start shift, 1.08 to 1.32 V | stretch, 0.3 mV | 0.16 mV | 0.19 mV | 0.15 mV |
| DAC 63-to-64 step | stretch, 0.5 to 1.5 LSB | 1.00 | 1.00 | 1.02 |
| DAC DNL | stretch, 0.5 LSB | 0.030 | 0.019 | 0.037 |

The rows below were added after that run. Their figures come from `signoff sim signoff/trimosc.toml BENCH
--corner C --samples 0` at each corner, and from `--samples 16` (and again with `--seed 2`) at typical for the
mismatch rows. They have not been through a whole `signoff run` yet.

| Block row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Peak loop gain of the reference's core loop | at most 0.8 | 0.485 at 79 kHz | 0.499 at 79 kHz | 0.455 at 89 kHz |
| Loop gain at 1 Hz | | 0.406 | 0.411 | 0.386 |
| Recovery of I_thr from a disturbed state, slowest | at most 100 us | 74.8 us | 75.0 us | 67.5 us |
| Recovery of the ramp current from the same states | at most 100 us | 73.8 us | 74.0 us | 66.0 us |
| Recovery after a supply dip, arming nodes charged | at most 100 us | over 200 us | over 200 us | 74.5 us |
| DAC DNL, 16 mismatch samples, largest and smallest | at most +0.5, at least -1 LSB | +0.375, -0.407 (seed 2: +0.380, -0.403) | | |

The loop bench cuts the core loop at the gate of XM2 in a copy of the bias netlist that it types out itself,
and reads the loop gain with Middlebrook's double injection at the operating point. It starts that operating
point from the node voltages of a settled 200 us transient and prints nothing unless its I_thr agrees with the
transient within 1%.

The CPU time of each bench at typical, on one thread, was taken from `signoff sim signoff/trimosc.toml BENCH
--corner tt --samples 0` at commit f760296, before the reset hold delay was shortened. The first full transient
(the period bench, 330 us from the supply ramp) takes 99 s, against the 40 s that the architecture allows for about
250 us. The tolerances that the runs need to converge (reltol 1e-4, abstol 1e-14, chgtol 1e-17) cost most of
it, and this budget is on the pending list. The whole CI run took 23 minutes on 8 cores.

| Bench | CPU time | Bench | CPU time |
|---|---|---|---|
| period (also power) | 99 s | comp_delay | 126 s |
| span | 127 s | dac | 20 s |
| trim | 384 s | phase_delay | 7 s |
| drift | 391 s | core_leak | 1 s |
| line | 369 s | bias_startup | 3 s |
| startup | 556 s | jitter (at 869f573) | 21 s |
| bias_loop | 3 s | bias_states | 21 s |

## Drawn core

The core (the two timing capacitors, the Vref filter, the threshold resistor, the switches and the comparator) is
drawn by `layout/trimosc_core.py` from the PDK's own PCells, and `make layout` writes it to
`build/gds/trimosc_core.gds`. It measures 177 x 156 um.

![Drawn core](doc/layout_core.png)

The capacitors are 1 pF cap_cmim units of 25.8 x 25.8 um in one orientation. C1 and C2 (two units each) form a
common-centroid square inside a ring of dummy units whose plates are tied to VSS, and the two Vref filter units
take two corners of that ring. Every unit has the same top-plate stub, and the lanes of C1 and C2 are mirror
images of each other. The threshold resistor is 48 rppd legs of 0.5 x 153.48 um with a dummy leg at each end,
placed beside the array. The comparator is drawn as a PMOS row and an NMOS row facing one shared wiring channel,
with its input pair and its mirror drawn ABBA between dummies, and the switches form one row of series stacks
whose C1 half mirrors its C2 half.

Two schematic changes came with the drawing. The resistor string went from 16 legs of 461 um to 48 legs of
153.48 um, which changes its resistance by -0.002% at 27 C and by less than 0.008% over 0 to 70 C (a direct
ngspice comparison of both strings at typical, run outside the sign-off). The input pair and the mirror are now two
half-width devices each, which moved the comparator delay at typical from 239.5 ns to 249.8 ns and its supply
shift from 0.94 ns to 0.38 ns (`signoff sim signoff/trimosc.toml comp_delay --corner tt` before and after).

`signoff run signoff/trimosc_core.toml` ends in SIGNOFF PASS: no DRC violation, an LVS match of 105 devices and
12 ports, and the core's leakage rows on the extracted netlist at all three corners.

| Row on the extracted core | Limit | tt | slow | fast |
|---|---|---|---|---|
| Net leakage on the ramping capacitor | within ±40 pA | -8.7 pA | -1.6 pA | -3.7 pA |
| Net leakage on Vref | within ±40 pA | -1.5 pA | -0.2 pA | 12.7 pA |

The whole-circuit benches of `signoff/trimosc.toml` now simulate this extracted core. The runs below were made
with `signoff sim signoff/trimosc.toml BENCH --corner C --samples 0` on the drawing as committed, against the
schematic without its former wire loads (`--schematic`).

| Figure | Extracted core | Schematic |
|---|---|---|
| Frequency at code 64, tt | 33.13 kHz | 34.32 kHz |
| Trip beyond Vref after chopping, tt | 9.38 mV | 4.74 mV |
| Vref at the decisions against its mean, tt (limit ±0.1%) | 0.085% | 0.027% |
| Frequency at code 127, slow (limit at least 36.0 kHz) | 36.47 kHz | |

The extracted core runs 3.5% slow at typical. About half of it is the wiring and plate-edge capacitance on C1 and
C2 (36 fF each), and the rest is the comparator's longer delay. Code 127 at the slow corner keeps only 1.3% of
margin over its row.

## Known limitations

- The results table above is from the schematic with estimated wire loads. Drift, line, trim and start-up have
  not been run on the extracted core yet.
- The timed real-number model, the trim logic and its flow are not built, so their rows are open.
- At the crossing of ff, bcs R and C and 70 C with a 1.08 V supply, the ramp node's net leakage is +72.3 pA
  against its 40 pA budget. Every other block row holds at every crossing, as the page Corner crossings records.
- The DAC bench sweeps its codes with one DC operating point each, on a fixed bias fixture at ramp_in and
  i_dacref, because the DC operating point of the self-biased reference with the DAC is not unique. The
  whole-circuit benches take every current from transients instead.
- A short supply dip that leaves the start-up sense node or the DAC kick node charged is not recovered within
  100 us at tt and slow (the `bias_dip` row, on the pending list).
- The jitter bench steers its operating point with nodesets taken from a settled transient at typical, which is
  where its row is judged, and integrates each noise from half the clock frequency upwards. It is an estimate.
- The phase generator bench's operating point converges only through ngspice's transient fallback. Its input is
  held low for the first microsecond, which settles the Schmitt trigger before the first measured edge.

## Trim procedure

The tester feeds its 32.768 kHz reference while the trim code is searched from the MSB down. For each bit the
trial code is loaded, the oscillator settles for 8 reference cycles, and its rising edges are counted over 1024
reference cycles (31.25 ms, 0.1% a count). The bit is kept when the count is at most 1026. The seven steps take
about 0.22 s, and the found code goes to the fuses and the trim pins. The trim logic itself is not built yet; the
``trim`` bench makes the same seven decisions on the transistor circuit in one transient.

## Using it

You need the `signoff` command, which the project uses for its sign-off and which must be installed on the
machine (`signoff help`), ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows that `signoff/pending` lists.

| Command | What it does |
|---|---|
| `make run` | simulates the oscillator at typical, runs the seven-step trim search on the transistors and prints the code and frequency |
| `make test` | runs the unit tests of the measurement scripts, `make rules`, then `signoff run` on every configuration in `signoff/` |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core, `build/gds/trimosc_core.gds`, and fails while it is missing |
| `make crossings` | runs every block bench once at the corner crossings, outside CI (about 21 CPU-minutes), and records its logs in `build/crossings/` |
| `make pending` | prints the rows and parts that are not met or not built yet |
| `make layout` | draws the core into `build/gds/trimosc_core.gds` (needs `$PYTHON_EXE` with the klayout module); `make test` runs it first |
| `make layout-png` | draws the core and plots it to `doc/layout_core.png` |

Both commands install what they need (pytest) on a fresh machine.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block and the top level `trimosc`; the bias and DAC netlists are typed out by the script of the same name beside them, and the others are edited by hand |
| `benches/` | ngspice decks, one per figure group |
| `scripts/` | the trim search and bias loop command benches and the clock measurements, with tests in `tests/` |
| `layout/check_rules.py` | the project's own measurement of LU.b and the wide-metal spacing rules on a GDS, with tests in `tests/` |
| `crossings/` | the configuration of the corner crossings and the script that `make crossings` runs |
| `tests/faults/` | the planted circuit fault, a patch that the sign-off applies to a copy |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the design failures met so far and the results at the corner crossings |

| `scripts/` | the trim search command bench and the clock measurements, with tests in `tests/` |
| `layout/` | the core's KLayout script and its plot script |
| `tests/faults/` | the planted circuit and layout faults, patches that the sign-off applies to a copy |
| `signoff/` | the sign-off configurations (the whole oscillator, and the drawn core alone), the locked limits and the pending list |
| `doc/` | the design review table, the design failures met so far and the core's layout plot, which `make layout-png` writes |

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| trim6 to trim0 | in | trim code from the fuses or the trim logic, trim6 the MSB |
| clk_out | out | 32.768 kHz clock after trim, low in phase A (C1 ramps) |
