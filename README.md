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

Every figure below comes from `signoff run signoff/trimosc.toml -j 6` at commit 9788a9a, outside CI, except
where a row names another run. It failed only on the three rows of the pending list (the comparator's delay at
slow and its supply shift at fast, and the idle logic's current). It was stopped during its planted faults, after
the reference's start-up fault and the logic's keep-rule fault had been caught, so the DAC's fault was not judged
in it.
`signoff/trimosc_core.toml`, whose drawn core that commit did not change, ended SIGNOFF PASS in CI run 4 at
2a22661. Nothing here is
signed off yet. Corners are typical (tt, 1.2 V, 27 C), slow (ss, wcs resistor and capacitor, 1.08 V, 0 C) and
fast (ff, bcs, 1.32 V, 70 C).

The core (C1, C2, the Vref filter, the threshold resistor, the switches and the comparator) is simulated as its
extracted layout, with capacitance only. The bias, the DAC and the phase generator are still schematics with
estimated wire loads between the blocks.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Frequency after the trim search on transistors | within ±0.6% | +0.27% (code 61) | +0.17% (code 99) | +0.33% (code 26) |
| Frequency at code 64, untrimmed | | 33.37 kHz | 27.86 kHz | 40.98 kHz |
| Frequency at code 0 | at most 29.5 kHz | 22.32 kHz | 18.68 kHz | 27.33 kHz |
| Frequency at code 127 | at least 36.0 kHz | 44.03 kHz | 36.74 kHz | 53.98 kHz |
| Drift over 0 to 70 C at the trimmed code | within ±1.5% | -0.40% (code 61) | -0.55% (code 98) | +0.07% (code 26) |
| Line sensitivity, 1.08 to 1.32 V, at the trimmed code | at most 1%/V | 0.03%/V (code 61) | 0.04%/V (code 98) | 0.18%/V (code 26) |
| Line sensitivity at ff transistors, wcs R and C, 70 C (crossing) | at most 1%/V | | | 0.54%/V (code 100) |
| Power, trim logic idle on transistors | at most 0.8 uW | 0.585 uW | | |
| Start-up from the start of a 10 us ramp to the first valid edge, slowest of trimmed, 0 and 127 | under 500 us | 106.2 us | 110.5 us | 84.3 us |
| Reference start-up, worse of 10 us and 1 ms ramps | at most 100 us | 42.6 us | 29.8 us | 18.8 us |
| Code 0 and code 127, 16 mismatch samples | as above | 21.96 to 22.82 kHz and 43.00 to 45.02 kHz | | |
| Untrimmed spread, 16 mismatch samples | stretch | 0.84% sigma/mean | | |
| Comparator offset, raw and after chopping, 16 samples | stretch | 3.55 mV and 0.31 mV sigma | | |
| Period jitter, estimate from .noise | stretch | 26.5 ns rms | 32.2 ns rms | 29.1 ns rms |
| Model against transistors, codes 0, 64 and 127 | 0.3% tt, 1% corners | 0.050% | 0.044% | 0.293% |
| Frequency at the code that the trim logic finds on the model | within ±0.6% | +0.26% (code 61) | | |
| Trim logic bench failures, reset test unknown outputs | 0 and 0 | 0 and 0 | | |
| Trim logic worst setup and hold slack, slow and fast, route violations | at least 0 ns, 0 | 10561 ns, 0.114 ns, 0 | | |

Drift and line run at a code that they estimate from a run at code 64 and the DAC's linear law, given in
brackets. At typical and fast it equals the code that the trim search found, and at slow it lies one step below.
The line row at the crossing of ff transistors with wcs passives holds the code that the trim search finds there
(`signoff sim crossings/trimosc_crossings.toml line --corner ff_high_rc` and `trim` at 9788a9a, outside CI).

The blocks are also held to their shares of the architecture's budgets in the same run.

| Block row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Comparator delay t_d, comparator bench (schematic) | at most 300 ns | 195 ns | 233 ns | 205 ns |
| Comparator delay in the whole circuit, drawn core | at most 300 ns | 297 ns | 338 ns (pending) | 177 ns |
| Comparator delay change, 1.08 to 1.32 V | at most 8 ns | 6.0 ns | 2.2 ns | 12.9 ns (pending) |
| Comparator current | at most 150 nA | 145 nA | | |
| t_d from the model's core bench, drawn core | at most 450 ns | 399 ns | 410 ns | 304 ns |
| t_d change over the supply range | at most 15 ns | 4.4 ns | 5.7 ns | 2.7 ns |
| Phase generator delay to the next ramp at 1.32 V | at most 150 ns | 79 ns | 86 ns | 73 ns |
| Phase generator delay change, 1.08 to 1.32 V | at most 7 ns | 2.5 ns | 3.7 ns | 2.1 ns |
| Overlap of any switch pair | 0 ns | 0 ns | 0 ns | 0 ns |
| Reset hold after the steering switch closes | at least 50 ns | 72 ns | 79 ns | 66 ns |
| Phase generator current | at most 30 nA | 27.3 nA | | |
| Idle trim logic current | at most 40 nA | 72.4 nA (pending) | | |
| Net leakage on the ramping capacitor and on Vref, drawn core | within ±40 pA | -4.4 and -4.6 pA | -0.6 and -0.4 pA | -15.8 and -24.5 pA |
| Vref at the decisions against its mean | within ±0.1% | 0.040% | 0.031% | 0.043% |
| Peak loop gain of the reference's core loop | at most 0.8 | 0.474 | 0.481 | 0.445 |
| Recovery of I_thr and of the ramp current from a disturbed state | at most 100 us | 75.7 and 74.7 us | 72.8 and 72.3 us | 68.8 and 67.8 us |
| Recovery after six supply dips, the slowest | at most 100 us | 65.8 us | 38.9 us | 60.8 us |
| Model at 1.32 V and 0 C, where no block bench measured | within ±0.2% | +0.016% | | |
| DAC DNL, 16 mismatch samples, largest and smallest | at most +0.5, at least -1 LSB | +0.399 and -0.411 | | |
| Ramp start shift, 1.08 to 1.32 V | stretch, 0.3 mV | 0.13 mV | 0.15 mV | 0.12 mV |
| DAC 63-to-64 step | stretch, 0.5 to 1.5 LSB | 0.99 | 1.00 | 0.95 |
| DAC DNL | stretch, 0.5 LSB | 0.010 | 0.004 | 0.113 |

The leakage at tt and slow comes from `signoff/trimosc_core.toml` in CI run 4, and at fast from the named run,
which gives the same figures as CI run 4 there.

The loop bench cuts the core loop at the gate of XM2 in a copy of the bias netlist that it types out itself,
and reads the loop gain with Middlebrook's double injection at the operating point. It starts that operating
point from the node voltages of a settled 200 us transient and prints nothing unless its I_thr agrees with the
transient within 1%.

### Before and after the comparator's redraw

The comparator was redrawn and the Vref replica added in this change. The table puts the figures of the whole
circuit on the drawn core from CI run 3 at 7e42063 (before) beside those of CI run 4 (after). Both runs simulate
the extracted core. Drift, line and trim ran at the codes in brackets, which drift and line estimate from a run
at code 64 and the DAC's linear law, and which the trim bench finds by its search. The codes that drift and line
used at tt and slow in CI run 3 were not recorded.

| Figure | Run | tt | slow | fast |
|---|---|---|---|---|
| Comparator delay in the whole circuit | before | 463 ns | 475 ns | 342 ns |
| | after | 298 ns | 339 ns | 178 ns |
| t_d, crossing to the next ramp (model bench) | before | 558 ns | 600 ns | 394 ns |
| | after | 399 ns | 410 ns | 304 ns |
| Frequency at code 64 | before | 33.12 kHz | 27.65 kHz | 40.77 kHz |
| | after | 33.41 kHz | 27.89 kHz | 41.01 kHz |
| Drift over 0 to 70 C at the trimmed code | before | -0.22% | -0.40% | -0.09% (27) |
| | after | -0.45% (60) | -0.57% (98) | +0.10% (26) |
| Line sensitivity at the trimmed code | before | 0.14%/V | 0.59%/V | 0.23%/V (27) |
| | after | 0.11%/V (60) | 0.62%/V (98) | 0.07%/V (26) |
| Frequency after the trim search | before | +0.05% (62) | -0.04% (100) | -0.12% (26) |
| | after | -0.15% (60) | +0.11% (98) | +0.35% (26) |

The shorter delay moved every frequency up by 0.6 to 0.9% and gave code 127 at slow 2.6% of margin over its row
(1.4% before). Drift grew at typical and slow, because the comparator's delay, which falls as the part warms,
no longer offsets as much of the rppd resistor's temperature coefficient. It stays within ±0.75% at every
corner. The trim bench's errors moved with the codes that the search lands on, and each lies within half a DAC
step plus 0.1% of 32.768 kHz. Line sensitivity fell at typical and fast and rose slightly at slow.

### Trimmed error under mismatch

`make mismatch-trim` runs the trim search on 16 fixed-seed mismatch samples at typical. Its run at b20c04e, on
the drawn core with the redrawn comparator and the eight-window search, found codes 57 to 63 (sigma 1.8 codes)
and trimmed errors from -0.22% to +0.29% (sigma 0.15%), against ±0.6%. The nominal part found code 60 at -0.15%.
That run predates the DAC's pull cascode, which moved the nominal part to code 61 at +0.27%, and was not repeated.
It took 182 CPU-minutes (64 minutes on three threads) on a machine that ran other simulations beside it. The run
at 7cb3021, on the schematic core before the reference's cascode and with seven windows, had found codes 55 to 58
and errors from -0.24% to +0.28% (sigma 0.20%).

### Trim logic layout

The trim logic is placed and routed by the kit's stock OpenROAD flow (`make flow`, or the `flow` bench), which
repairs and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate on
every delay. clk_ref is timed at 32.768 kHz and clk_osc at 60 kHz, above the fastest oscillator (54.5 kHz at code
127 at the fast corner). Every crossing between the two clocks is held to one clk_osc period of data path with
no hold check (`set_max_delay -ignore_clock_latency`, because the installed OpenSTA has no `-datapath_only`). The
crossings pass a two-flop synchroniser, except the edge count, which is compared only after the synchronised
close toggle and reaches nine verdict flops and no other clk_ref flop (`flow/counter_cone.py` lists them from the
synthesised netlist). The slacks are taken from the finished layout with its extracted wiring. The figures below
come from `signoff sim signoff/trimosc.toml flow --corner tt --samples 0` on the trim logic of commit c7a6307.

| Figure | Limit | slow | fast |
|---|---|---|---|
| Worst setup slack | at least 0 ns | 10561.1 ns | 10562.3 ns |
| Worst hold slack | at least 0 ns | 0.271 ns | 0.114 ns |
| Detailed-route violations | 0 | 0 | |
| Cells without fill (from synthesis) | | 594 (533) | |
| Cell area without fill (from synthesis) | | 7945 um2 (7241 um2) | |

The worst setup path is now rst_n into the reset recovery of the clk_osc flops, which the clock group used to
cut, and the longest crossing path (edge_count[11] to a verdict flop) takes 2.2 ns of its 16667 ns. The flow adds
61 cells to the synthesised netlist: the clock trees, hold buffers and port buffers. Its `make lvs` fails as
installed, so the logic's layout is not compared with its netlist.

### Power with the trim logic

The power bench runs two parts in one deck, both on transistors at typical. The first is the oscillator top at
code 64 from its supply ramp, whose supply power is averaged over one period from 130 us, as in the period bench.
The second is the trim logic alone, as its synthesised netlist of the kit's cells (`spice/trimosc_trim.spice`),
started from its operating point with rst_n low, released at 1 us and then idle, with clk_osc driven at the
period that the first part measured (2 ns edges through 1 kOhm), clk_ref and start held low and fuse_code at 64.
Its supply current is averaged over one clock period after one rising edge. The bench prints no power unless
busy, done and error are low and the trim pins read the fuse code. The two parts were one transient before, and
every one of the logic's cells was then evaluated at every step of the oscillator's ramps. The logic's clock
pins add about 10 fF to clk_out (0.5 nW), which the first part leaves out.

| Figure | Limit | tt |
|---|---|---|
| Power, oscillator and idle trim logic | at most 0.8 uW | 0.585 uW |
| Power of the oscillator | | 0.498 uW |
| Idle trim logic (row `logic_idle_current`) | 40 nA | 0.087 uW (72.4 nA) |

The figures come from the named run at 9788a9a. The logic
draws 72.4 nA, more than the 40 nA of its budget, which was estimated from the Liberty leakage of a smaller
netlist. The eighth window and the verdict flops took it from 383 to 533 cells. The row is on the pending list,
and the total holds.

### CPU time

A clean clone at 9788a9a pinned to two cores (`taskset -c 0,1`, empty HOME) was stopped after 57 minutes, in
its drift bench, because it would have ended after this session. Its trim bench took 21 minutes of wall time
and span 37, about twice the idle two-core run at 2d607fb (11.5 and 23.4 minutes of CPU time on two cores), while
the machine ran the named run at 9788a9a on its other six cores. The DAC bench at typical took under a minute
alone on that machine (`signoff sim signoff/trimosc.toml dac --corner tt --samples 0`).

CI run 4 took 54.3 minutes of wall time on eight cores and 335.9 CPU-minutes of user time (`/usr/bin/time`
on `.ci/run`), against 130 CPU-minutes (on the pending list). It was first started on two cores with `taskset -c
0,1` at 5cdc133, beside `make mismatch-trim` and `make crossings`, and stopped after 65 minutes, when span, trim,
model_trim and part of drift and line alone had taken 126 CPU-minutes and the rest would have ended after this
session. The machine ran at about half the speed of CI run 3's: the DAC bench, whose deck and circuit did not
change, took 716 s against 392 s, and a period run of the old deck at 6204505 took 150 s against about 77 s. The
table gives each bench's time in CI run 4, summed over its corners and samples, from the time stamps of its run
folders, with eight simulations at a time. They sum to 19173 s.

| Bench | CPU time | Bench | CPU time |
|---|---|---|---|
| span (3 corners, 16 samples) | 3960 s | model_trim | 222 s |
| period (3 corners, 16 samples) | 2689 s | flow | 236 s |
| model (3 corners) | 2591 s | logic_bench | 177 s |
| trim | 2127 s | bias_states | 141 s |
| startup | 1910 s | phase_delay | 43 s |
| drift | 1638 s | jitter | 22 s |
| line | 1502 s | bias_loop, bias_startup, core_leak, reset_test | 28 s |
| comp_delay | 812 s | | |
| dac (3 corners, 16 samples) | 716 s | | |
| power (oscillator and idle logic as two parts) | 361 s | | |

Each whole-circuit bench stops once the edges that it measures are in. It measures one period from 130 us after
the supply ramp, where the period is within 0.006% of its final value at typical and slow (a 330 us run at each of
them, outside the sign-off), and waits 30 us after each code change. Supply and temperature points each start
from their own supply ramp, because the bias needs about 100 us to settle after a supply step. The whole-circuit
decks use KLU, which took 0.82 of Sparse's CPU time on the period deck at typical with the same frequency (both
solvers run back to back on one deck). Scaled by the DAC bench's ratio, the benches of CI run 4 come to about 175
CPU-minutes on CI run 3's machine, against 168, so measuring one period instead of two and KLU did not pay for
the eighth trim window, the model's added points and the heavier load of eight simulations at a time. Only the
power bench became much cheaper (361 s against 831 s on the faster machine).

## Drawn core

The core (the two timing capacitors, the Vref filter, the threshold resistor, the switches and the comparator) is
drawn by `layout/trimosc_core.py` from the PDK's own PCells, and `make layout` writes it to
`build/gds/trimosc_core.gds`. It measures 191 x 156 um.

![Drawn core](doc/layout_core.png)

The capacitors are 1 pF cap_cmim units of 25.8 x 25.8 um in one orientation. C1 and C2 (two units each) form a
common-centroid square inside a ring of dummy units whose plates are tied to VSS, and the two Vref filter units
take two corners of that ring. Every unit has the same top-plate stub, and the lanes of C1 and C2 are mirror
images of each other. The threshold resistor is 48 rppd legs of 0.5 x 153.48 um with a dummy leg at each end,
placed beside the array. The comparator is drawn as a PMOS row and an NMOS row facing one wiring channel of eight
tracks at 0.7 um pitch, with its input pair and its mirror drawn ABBA between dummies. Stage2's NMOS and stage1's
clamp sit between the mirror's inner halves, so stage1 and stage2 stay short, and stage2's pull-up sits beside
the pair. The switches form one row of series stacks whose C1 half mirrors its C2 half, with the Vref replica's
gate-only devices and the off PMOS sources at its C2 end.

Two schematic changes came with the drawing. The resistor string went from 16 legs of 461 um to 48 legs of
153.48 um, which changes its resistance by -0.002% at 27 C and by less than 0.008% over 0 to 70 C (a direct
ngspice comparison of both strings at typical, run outside the sign-off). The input pair and the mirror are now two
half-width devices each, which moved the comparator delay at typical from 239.5 ns to 249.8 ns and its supply
shift from 0.94 ns to 0.38 ns (`signoff sim signoff/trimosc.toml comp_delay --corner tt` before and after).

`signoff run signoff/trimosc_core.toml` in CI run 4 ended in SIGNOFF PASS: no DRC violation, an LVS match (111
devices and 12 ports in the run at e83b92c), the core's leakage rows on the extracted netlist at all three corners
(in the block table above), and the planted layout fault (an input-pair finger's gate moved onto the other input)
caught by LVS. `make rules` in the same run measured no LU.b or wide-metal spacing violation on the drawn core.

## Known limitations

- The comparator's delay in the whole circuit is 339 ns at slow on the drawn core, over its 300 ns share of t_d,
  because stage1 still carries 4.6 fF of wiring between the comparator's two rows. t_d itself (410 ns at slow)
  is within its 450 ns budget.
- The comparator bench's delay change from 1.08 to 1.32 V is 12.9 ns at fast against its 8 ns share, because
  stage2 now swings to VDD. The whole circuit's line sensitivity at fast is 0.18%/V.
- The idle trim logic draws 72 nA against its 40 nA share of the power budget. The power row holds.
- A reference knocked off with the supply up and the start-up sense node already charged restarts only by
  leakage. No supply dip reaches that state (the `bias_dip` row times six real dips), and the power-down mode
  will need its own hold of that node.
- The DAC bench sweeps its codes with one DC operating point each, on a fixed bias fixture at ramp_in and
  i_dacref. The whole-circuit benches take every current from transients instead.
- The phase generator bench's operating point converges only through ngspice's transient fallback. Its input is
  held low for the first microsecond, which settles the Schmitt trigger before the first measured edge.
- KLU makes the whole-circuit transients faster but the comparator bench's ten-copy deck slower, so only the
  whole-circuit benches use it, and the jitter bench uses Sparse, because KLU gives no noise.

## Trim procedure

The tester feeds its 32.768 kHz reference while the trim code is searched from the MSB down. For each bit the
trial code is loaded, the oscillator settles for 8 reference cycles, and its rising edges are counted over 1024
reference cycles (31.25 ms, 0.1% a count). The bit is kept when the count is at most 1026. The seven bits end at a
code c, and an eighth window counts whichever of c and c + 1 the seventh window did not, so that the code whose
count lies nearer to 1024 is kept (c on a tie). The eight windows take about 8310 reference cycles (254 ms), and
the found code goes to the fuses and the trim pins. It lies within half a DAC step plus 0.1% of 32.768 kHz, about
±0.37% at typical, ±0.32% at slow and ±0.43% at fast. `rtl/trimosc_trim.sv` carries out the search, and
`doc/trim_logic.rst` describes it with its testbench. The ``trim`` bench makes the same eight decisions on the
transistor circuit in one transient. The datasheet, `doc/datasheet.rst`, tells you how to use the macro, the trim
logic and the model.

## Timed model

`model/trimosc_model.sv` is a real-number model of the oscillator for Icarus Verilog (`iverilog -g2012`). Each
half-period lasts Q_th/I_ramp + t_d, and clk_out toggles at its end. The code, supply and temperature are read at
the start of each half-period, so a code change takes effect at the next half-period. The oscillator holds clk_out
low while the supply is below 0.8 V or the code is unknown.

| Port or parameter | Direction | Function |
|---|---|---|
| code[6:0] | in | trim code, as on the trim pins |
| vdd | in, real | supply in volts |
| temp | in, real | temperature in degrees Celsius |
| clk_out | out | the oscillator's clock |
| PARAMS | parameter | parameter file, which the plusarg `+trimosc_params=FILE` overrides |

The parameter file has one `corner NAME VDD TEMP` line and lines `QUANTITY VDD TEMP VALUE` in SI units, one for
each quantity at each simulated supply and temperature. `#` starts a comment. A quantity is interpolated linearly
along the supply through the points at the corner's temperature, and along the temperature through the points at
the corner's supply, and the two shifts from the corner's value add. Beyond the outer points the nearest segment
is extended.

| Quantity | Meaning |
|---|---|
| c_eff | charge to threshold over Vref, the timing capacitor with its switches, wiring and comparator input |
| r_thr | Vref over the threshold current, the threshold resistor as the core sees it |
| i_thr | threshold current |
| i_base | ramp current at code 64 |
| i_push_extra, i_push0 to i_push5 | the extra push unit and the six push bits, used below code 64 |
| i_pull0 to i_pull5 | the six pull bits, used from code 64 up |
| i_push_curve, i_pull_curve | curvature of each side (the side's sum S counts as S - curve·S²), optional |
| td_a, td_b | delay to the next ramp, td_a + td_b·C_eff/I_ramp |

The model bench (`signoff sim signoff/trimosc.toml model --corner C`) writes the file as `model.params` in its run
folder. It takes every value from two block benches at the corner and at both ends of the supply range (at the
corner's temperature) and of the temperature range (at the corner's supply). At typical these are 1.08 and 1.32 V
and 0 and 70 C, and at slow and fast the corner itself is one end of each range. The model prints one warning when
it is asked for a supply or temperature beyond its measured points.

- The bias and the DAC with their next stages' loads give the base current, the thirteen sources and the threshold
  current from operating points at 17 codes. Each operating point starts from the node voltages of a settled 150 us
  transient, because the reference also has a zero-current solution. Codes 0 and 127 give the two curvatures.
- The drawn core and the phase generator run on a copy of the ramp mirror at the ramp currents of codes 32 and 96,
  with the threshold and comparator currents of the bias bench. A twin output of the mirror reads the ramp current.
  Each half-period is split at the reset's release and the crossing of Vref into the ramp (Q_th/I_ramp) and t_d.

The bench then runs the model at codes 0, 32, 64, 96 and 127 and at code 64 at the far end of each range, and the
whole circuit at the same points, the five codes stepped within one transient. At typical it also compares code 64
at 1.32 V and 0 C, where no block bench measured, so that the supply and temperature shifts must add (row
`model_unmeasured_tt`, within 0.2%). The model's trim bench (`model_trim`) runs the trim
logic of `rtl/trimosc_trim.sv` on the model at typical with full 1024-cycle windows of a 32.768 kHz reference,
then simulates the whole circuit at the code that it finds.

## Using it

You need the `signoff` command, which the project uses for its sign-off and which must be installed on the
machine (`signoff help`), ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows that `signoff/pending` lists.

| Command | What it does |
|---|---|
| `make run` | runs the eight-window trim search on the transistors at typical (the trim bench took 2127 CPU-seconds over its three corners in CI run 4), prints each step as the simulation decides it, then the code and frequency |
| `make test` | runs the unit tests of the measurement scripts, `make rules`, then `signoff run` on every configuration in `signoff/` |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core, `build/gds/trimosc_core.gds`, and fails while it is missing |
| `make crossings` | runs every block bench once at the corner crossings, outside CI (about 21 CPU-minutes), and records its logs in `build/crossings/` |
| `make pending` | prints the rows and parts that are not met or not built yet |
| `make layout` | draws the core into `build/gds/trimosc_core.gds` (needs `$PYTHON_EXE` with the klayout module); `make test` runs it first |
| `make layout-png` | draws the core and plots it to `doc/layout_core.png` |
| `make mismatch-trim` | runs the trim search on 16 fixed-seed mismatch samples at typical, outside CI (about 80 CPU-minutes) |
| `make flow` | places and routes the trim logic with the stock OpenROAD flow in `build/flow` and prints its slacks and route violations |
| `make logic-netlist` | synthesises the trim logic and writes it as SPICE of the kit's cells to `build/logic/trimosc_trim.spice`; `make test` runs it first |
| `make logic-netlist-update` | does the same and copies the result over `spice/trimosc_trim.spice`, which you must do and commit after every change to the RTL |

The commands install what they need (pytest and the klayout Python module) on a fresh machine.

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block and the top level `trimosc`; the bias and DAC netlists are typed out by the script of the same name beside them, the trim logic's netlist is written by `flow/logic_spice.py`, and the others are edited by hand |
| `rtl/` | the trim logic |
| `flow/` | the stock flow's configuration and constraints for the trim logic, its run script, the timing script of the routed layout, and the netlist writer |
| `benches/` | ngspice decks, one per figure group, the fixtures that the model bench includes, and the Icarus testbenches of the trim logic and of the model's sweep |
| `scripts/` | the trim search, bias loop, model, model trim and logic command benches, the clock measurements and the datasheet's plot script, with tests in `tests/` |
| `model/` | the timed real-number model and its two Icarus testbenches, one for listed points and one around the trim logic |
| `layout/` | the core's KLayout script, its plot script, and the project's own check of LU.b and the wide-metal spacing rules |
| `crossings/` | the configuration of the corner crossings and the script that `make crossings` runs |
| `tests/faults/` | the planted circuit and layout faults, patches that the sign-off applies to a copy |
| `signoff/` | the sign-off configurations (the whole oscillator, and the drawn core alone), the locked limits and the pending list |
| `doc/` | the design review table, the design failures met so far, the results at the corner crossings and the core's layout plot |

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| trim6 to trim0 | in | trim code from the fuses or the trim logic, trim6 the MSB |
| clk_out | out | 32.768 kHz clock after trim, low in phase A (C1 ramps) |
