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

RESULTS_TABLE

## Using it

You need the `signoff` command, which the project uses for its sign-off and which must be installed on the
machine (`signoff help`), ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows that `signoff/pending` lists.

| Command | What it does |
|---|---|
| `make run` | simulates the oscillator at typical, runs the seven-step trim search on the transistors and prints the code and frequency |
| `make test` | runs the unit tests of the measurement scripts, then `signoff run` on every configuration in `signoff/` |
| `make pending` | prints the rows and parts that are not met or not built yet |

Both commands install what they need (pytest) on a fresh machine.

## Files

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the top level `trimosc` |
| `benches/` | ngspice decks, one per figure group |
| `scripts/` | the trim search command bench and the clock measurements, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met so far |

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| trim6 to trim0 | in | trim code from the fuses or the trim logic, trim6 the MSB |
| clk_out | out | 32.768 kHz clock after trim, low in phase A (C1 ramps) |
