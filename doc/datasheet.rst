cowrtc_trimosc datasheet
========================

cowrtc_trimosc is a 32.768 kHz relaxation oscillator for the real-time clock of a low-power microcontroller on
IHP SG13G2. It needs no crystal. Two matched 2 pF capacitors ramp in turn from a mirrored bias current against a
threshold of about 0.3 V, set by the same current through an rppd resistor, so the period follows R·C. The
comparator's inputs are swapped every half-period, so its offset cancels over a period. A 7-bit current DAC trims
the ramp current, and the trim logic finds the code for the fuses in one binary search against a tester's 32.768
kHz reference. The macro draws 0.59 uW at 1.2 V with the trim logic idle.

.. image:: layout_core.png
   :width: 45%

The image shows the drawn core: the capacitor array with its dummies, the threshold resistor's 48 legs, and the
comparator and switch rows.

Pins
----

The analog macro and the trim logic are two blocks. The macro's trim pins are driven by the logic's ``code``
output, which carries the fuse code in normal use.

.. list-table:: Analog macro (``trimosc``)
   :header-rows: 1
   :widths: 14 10 8 68

   * - Pin
     - Direction
     - Width
     - Function
   * - VDD, VSS
     - supply
     - 1 each
     - 1.08 to 1.32 V
   * - trim
     - in
     - 7
     - DAC code, full-swing CMOS levels; code 64 is the untrimmed middle
   * - clk_out
     - out
     - 1
     - 32.768 kHz once trimmed, about 50% duty cycle, drives one standard-cell input

.. list-table:: Trim logic (``trimosc_trim``)
   :header-rows: 1
   :widths: 14 10 8 68

   * - Pin
     - Direction
     - Width
     - Function
   * - clk_ref
     - in
     - 1
     - tester's 32.768 kHz reference, needed only during a search
   * - clk_osc
     - in
     - 1
     - the macro's clk_out
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - start
     - in
     - 1
     - a rising edge starts a search
   * - fuse_code
     - in
     - 7
     - code read from the fuses
   * - code
     - out
     - 7
     - to the macro's trim pins: the trial code while busy, the result once done, else fuse_code
   * - result
     - out
     - 7
     - found code, to be written to the fuses
   * - busy, done, error
     - out
     - 1 each
     - search running, result valid, search failed

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Supply ramp at power-up
     - 10 us
     -
     - 1 ms
   * - clk_out load
     -
     - one standard-cell input
     -

Electrical characteristics
--------------------------

Min and max are the worst of the three corners, typ is the typical corner. The corners are typical (tt, 1.2 V,
27 C), slow (ss, wcs resistor and capacitor, 1.08 V, 0 C) and fast (ff, bcs resistor and capacitor, 1.32 V, 70 C).
"Extracted" figures come from the whole circuit with the drawn core as its extracted layout and the other blocks
as schematics with estimated wire loads. Each figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Source
   * - Frequency after trim, error from 32.768 kHz
     - +0.17%
     - +0.27%
     - +0.33%
     - extracted, ``trim``
   * - Trim code found (fast, typical, slow)
     - 26
     - 61
     - 99
     - extracted, ``trim``
   * - Frequency at code 64, untrimmed
     - 27.86 kHz
     - 33.37 kHz
     - 40.98 kHz
     - extracted, ``period``
   * - Frequency at code 0
     - 18.68 kHz
     - 22.32 kHz
     - 27.33 kHz
     - extracted, ``span``
   * - Frequency at code 127
     - 36.74 kHz
     - 44.03 kHz
     - 53.98 kHz
     - extracted, ``span``
   * - Untrimmed spread at code 64, sigma over mean
     -
     - 0.84%
     -
     - extracted, ``period``, 16 mismatch samples
   * - Drift over 0 to 70 C from the 27 C value
     - −0.55%
     - −0.40%
     - +0.30%
     - extracted, ``drift``
   * - Line sensitivity, 1.08 to 1.32 V
     -
     - 0.03%/V
     - 0.18%/V
     - extracted, ``line``
   * - Supply power, trim logic idle
     -
     - 0.585 uW
     -
     - extracted, ``power``
   * - Start-up from the supply ramp to the first valid edge
     - 84.3 us
     - 106.2 us
     - 110.5 us
     - extracted, ``startup``
   * - Model error against the transistors, codes 0 to 127
     -
     - 0.050%
     - 0.293%
     - model and extracted, ``model``
   * - Frequency at the model's trim code
     -
     - +0.262%
     -
     - model and extracted, ``model_trim``

Every figure in the table comes from ``signoff run signoff/trimosc.toml -j 6`` at commit 9788a9a, outside CI,
and the bench named beside it. A typical part draws about 488 nA. The drift's min and max are the largest signed
changes at any corner, at the slow corner's 70 C and 0 C points. At the crossing of ff transistors with wcs
passives at 70 C, where the search finds code 100, the line sensitivity is 0.54%/V (the page Corner crossings).

Trimming
--------

Every part must be trimmed once in production, because the untrimmed frequency at code 64 ranges from about
27.9 kHz at the slow corner to 41.0 kHz at the fast one, with a further 0.8% (one sigma) from mismatch.

1. Hold start low, release rst_n and run clk_osc from the macro's clk_out.
2. Apply the tester's 32.768 kHz reference to clk_ref.
3. Raise start. busy is asserted, and the logic drives its trial codes onto the trim pins.
4. Wait for busy to fall, about 0.25 s. done or error is then asserted.
5. If done, write result to the fuses. If error, the part has failed its trim.

For each of the seven bits from the MSB down, the logic loads the trial code, waits 8 reference cycles for the
oscillator to settle, and counts rising clk_osc edges over a window of 1024 reference cycles (31.25 ms). A count
of 1024 means 32.768 kHz, so each count is worth 0.1% of frequency. The bit is kept when the count is at most
1026. The seven bits end at a code c, and an eighth window counts whichever of c and c + 1 the seventh window did
not. The logic keeps the code whose count lies nearer to 1024, and c on a tie. A window step takes 1037 to 1039
reference cycles, so the search takes about 8310 cycles, or 254 ms.

The resolution of the trim is one DAC step, which is finer at the slow corner than at the fast one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean step, codes 0 to 127
     - Share of 32.768 kHz
     - DAC step over the ramp current for 32.768 kHz
   * - slow
     - 142 Hz
     - 0.43%
     - 0.442%
   * - typical
     - 171 Hz
     - 0.52%
     - 0.533%
   * - fast
     - 210 Hz
     - 0.64%
     - 0.656%

The mean step comes from the frequencies at codes 0 and 127 (``span``), and the DAC step from the model bench's
bias and DAC bench (``model``), both in the named run at 9788a9a. One count of the trim window (0.1%) is finer than any
step, so the search resolves every code.

The found code lies within half a DAC step plus one count (0.1%) of 32.768 kHz: about ±0.37% at typical, ±0.32%
at slow and ±0.43% at fast, before drift and supply change.

error is asserted, and code keeps fuse_code, when any of the following happens:

- a window does not close within 16 reference cycles of its end (clk_osc stopped or the crossing stuck),
- a count is below 256 (an oscillator slower than a quarter of the target),
- the seven bits end at code 0 or code 127, or the eighth window picks code 127 (the oscillator lies outside the
  DAC's span).

Using the model
---------------

``model/trimosc_model.sv`` is a timed real-number model of the macro for system simulation. Each half-period
lasts Q_th(V, T)/I_ramp(code, V, T) + t_d, where I_ramp is the base current plus the DAC sources that the code
selects, and clk_out toggles at its end. A code change takes effect at the next half-period. The supply and
temperature are real inputs, and the corner is chosen by the parameter file, which you pass as the ``PARAMS``
parameter or as the ``+trimosc_params=FILE`` plusarg. Below 0.8 V the model holds clk_out low.

The parameter files are written by the model bench from block simulations at each corner (``signoff sim
signoff/trimosc.toml model --corner C`` leaves ``trimosc_model.params`` in its run folder). Copies from a named
run are kept in ``tests/cases/``. The model is compared with the transistors at codes 0, 32, 64, 96 and 127.

The table gives the model's error, (model − transistors)/transistors, from the named run at 9788a9a (``model`` at
each corner).
The supply end is the far end of the corner's supply range (1.08 V at typical and fast, 1.32 V at slow), and the
temperature end the far end of its temperature range (70 C at typical and slow, 0 C at fast), both at code 64.
Every corner's parameters are measured at both ends of each range, so these points were measured by the block
benches. At typical the model is also compared at 1.32 V and 0 C, which no block bench measured, where its two
shifts add: it reads +0.016% there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 32
     - Code 64
     - Code 96
     - Code 127
     - Supply end
     - Temperature end
   * - typical
     - −0.017%
     - +0.020%
     - +0.010%
     - +0.046%
     - +0.050%
     - +0.002%
     - −0.001%
   * - slow
     - +0.017%
     - +0.031%
     - +0.026%
     - +0.068%
     - +0.044%
     - +0.034%
     - −0.014%
   * - fast
     - −0.023%
     - +0.030%
     - −0.021%
     - +0.029%
     - +0.293%
     - −0.028%
     - +0.005%

The limits are 0.3% at typical and 1% at the other corners over codes 0, 64 and 127, and the project holds the
model within 0.2% at every code at typical. The main parameters at typical are C_eff = 2.069 pF (the drawn 2 pF
with its switches, wiring and comparator input), Vref = 297 mV, I_thr = 79.2 nA, a base ramp current of 42.05 nA at
code 64 and t_d = 399 ns at code 32.

The model's trim bench (``model_trim``, named run at 9788a9a) runs the trim logic on the model at typical with full
windows. It finds code 61, where the transistors run at +0.262% from 32.768 kHz and the model reads +0.003% from
the transistors.

Using the trim logic
--------------------

``rtl/trimosc_trim.sv`` is synthesisable SystemVerilog for the kit's standard cells. clk_osc runs free, and the
window enable reaches its edge counter through a two-flop synchroniser and a clock gate. The count is compared
in the reference domain only in the cycle after a window-closed toggle has crossed back, and the results load
verdict flops that the state machine reads, so the count reaches no other reference-clock flop. Hold every
crossing to one clk_osc period of data path with no hold check, as ``flow/constraint.sdc`` does (OpenSTA's
``set_max_delay -ignore_clock_latency``, its form of ``-datapath_only``). A start is taken only after start has
been seen low while the logic idles. The logic idles with clk_ref stopped.

The logic has 533 cells after synthesis and 594 after placement, clock-tree buffers and repair, on 7945 um²
of cell area. The stock OpenROAD flow routes it with no violation and times it at the slow and fast corners with
a 5% derate, clk_ref at 32.768 kHz and clk_osc at 60 kHz (``flow``, CI run 4). Idle, with clk_ref stopped and clk_osc
running, it draws 72 nA from the supply at typical (``power`` bench, CI run 4).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst setup slack, slow and fast
     - 10561.1 ns
   * - Worst hold slack, slow and fast
     - 0.114 ns
   * - Detailed-route violations
     - 0

The logic's own testbench (``logic_bench``) runs the search on the model at each corner's parameters and at 4%
either side, with directed windows of exactly 1026 and 1027 edges, and with a stopped, stopping, too fast and too
slow oscillator, a reset inside a window and start pulsed while busy. It counts the edges in each window itself
and checks every decision against that count. ``doc/trim_logic.rst`` describes its cases.

Curves
------

.. image:: freq_code.png
   :width: 48%
.. image:: startup.png
   :width: 48%
.. image:: freq_temp.png
   :width: 48%
.. image:: freq_supply.png
   :width: 48%

The lines are the model, run in Icarus on the parameters that the model bench wrote at each corner, and the
points are the transistors with the extracted core, all from CI run 3, before the comparator's redraw. They were
not drawn again from CI run 4, whose frequencies lie 0.6 to 0.9% higher. Frequency against code shows the model's
sweep of all 128 codes beside the whole circuit at codes 0, 32, 64, 96 and 127. Frequency against temperature and
against supply are at each corner's trimmed code, at the corner's supply and temperature respectively, with the
points of ``drift`` and ``line``. The start-up waveform is ``startup`` at typical and the trimmed code, with the
10 us supply ramp drawn as applied. ``make plots RUN=build/signoff/trimosc`` draws the four plots from a run
folder.

Limitations
-----------

- Only the core is drawn. The bias, the DAC, the phase generator and the trim logic are simulated as schematics
  or synthesised netlists with estimated wire loads, and the logic's netlist leaves out the buffers that the flow
  adds. LVS of the trim logic is not run, because the stock flow's LVS step fails as installed.
- The comparator is slower on the drawn core than its share of the delay budget allows (463 ns in the whole
  circuit at typical against 300 ns), so the delay from a crossing to the next ramp is about 560 ns at typical and
  600 ns at slow against 450 ns. The model carries this delay, and the line sensitivity stays within its limit.
- The drift is not compensated. It stays within ±0.5% over 0 to 70 C at every corner, but a part used at one
  temperature extreme keeps that offset.
- A short supply dip can leave the start-up circuit disarmed. The reference then recovers by leakage alone and
  had not recovered within the bench's 200 us at typical and slow (74.5 us at fast), so the start-up time is
  stated for a supply ramp from 0 V only.
- At the crossing of the fast process with a 1.08 V supply at 70 C, the leakage on the ramping capacitor is
  about 74 pA, above its 40 pA budget and about 0.2% of the ramp current (the page Corner crossings).
- The period jitter is not characterised. ngspice's devices are silent in a transient, and the .noise estimate of
  the comparator's trip no longer converges on the present bias.
- The trimmed accuracy under mismatch was last run on the schematic core, before the reference's cascode
  (``make mismatch-trim``, 16 samples, -0.24% to +0.28%).
