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
     - DAC code, full-swing CMOS levels; code 64 is the untrimmed middle. Drive it from the always-on
       domain: a domain that is switched off drops it to code 0 (22.3 kHz at typical, ``span`` in the named run at
       9788a9a) or leaves it floating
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

Min and max are the worst of the three corners, typ is the typical corner. A row that names the corners in
brackets gives one figure for each corner instead, in that order. The corners are typical (tt, 1.2 V, 27 C),
slow (ss, wcs resistor and capacitor, 1.08 V, 0 C) and fast (ff, bcs resistor and capacitor, 1.32 V, 70 C).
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
   * - Frequency after trim, error from 32.768 kHz: bound of the search (see Trimming)
     - −0.43%
     - ±0.37%
     - +0.43%
     - half a DAC step (``model``) plus one count
   * - Error at the code that one search found (slow, typical, fast)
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
   * - Start-up: from the start of a 10 us supply ramp to the first rising edge after which every period
       lies within 1% of the settled period
     - 84.3 us
     - 106.2 us
     - 110.5 us
     - extracted, ``startup``
   * - Period jitter, rms, estimate from .noise at code 64
     -
     - 26.5 ns
     - 32.2 ns
     - schematic, ``jitter``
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

The trimmed error's min and max are the bound that the Trimming section derives, not a measured spread. The row
below it gives where one search landed at each corner. At fast the two codes nearest 32.768 kHz lie on either
side of it at nearly equal distance, so a window that counts one edge more or less can keep the other code, and a
part at fast may trim below 32.768 kHz as well as above it.

The start-up figures are the slowest of three runs at each corner, at the code that the bench estimates for the
trim, at code 0 and at code 127. Code 0 was the slowest at every corner. At the estimated code (61 at typical, 98
at slow, 26 at fast) the part starts in 36.4 us at typical, 56.4 us at slow and 47.7 us at fast (``startup``,
named run at 9788a9a). The whole circuit was run with the 10 us ramp only. For the slower ramps that Operating
conditions allow, the reference alone comes within 5% of its final current 42.6 us at typical (29.8 us at slow,
18.8 us at fast) of the supply passing 1.08 V, the worse of a 10 us and a 1 ms ramp (``bias_startup``). The
oscillator's start-up on a 1 ms ramp was not simulated.

The jitter is the rms period jitter from .noise of the comparator, the reset switches' kT/C and Vref less the ramp
current, on the blocks' schematics at code 64, because ngspice's devices are silent in a transient. It is about
0.09% of the period at typical.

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
at slow and ±0.43% at fast, before drift and supply change. The bound takes the nominal DAC step. Mismatch widens
single steps: the ``dac`` bench's 16 mismatch samples at typical (named run at 9788a9a) reach a DNL of +0.40 LSB,
which adds about 0.11% to the bound where such a step straddles 32.768 kHz.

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
signoff/trimosc.toml model --corner C`` leaves ``model.params`` in its run folder). For system
simulation, take the files from a model bench run on the present design, such as the named run at 9788a9a.
The files ``tests/cases/model_params_*.txt`` are the logic bench's inputs, copied from model bench runs at 5d77be3
and f9f38df, before the comparator's redraw. They do not describe the present macro: on the typical copy the model
gives 33.12 kHz at code 64 (``benches/model_sweep_tb.sv`` in Icarus at 1.2 V and 27 C), where the transistors run
at 33.36 kHz (``model`` at typical, named run at 9788a9a). The model is compared with the transistors at codes 0,
32, 64, 96 and 127.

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
points are the transistors with the extracted core, all from the named run at 9788a9a. Frequency against code
shows the model's sweep of all 128 codes beside the whole circuit at codes 0, 32, 64, 96 and 127. Frequency against
temperature and against supply are at the code that the drift and line benches estimate for the trim (61 at
typical, 98 at slow, 26 at fast; the search finds 99 at slow), at the corner's supply and temperature
respectively, with the points of ``drift`` and ``line``. The start-up waveform is ``startup`` at typical and the
estimated code, with the 10 us supply ramp drawn as applied. ``make plots RUN=build/signoff/trimosc`` draws the
four plots from a run folder.

Limitations
-----------

Figures in this section come from the named run at 9788a9a (``signoff run signoff/trimosc.toml -j 6``) and
the bench named beside them, unless another run is named.

- Only the core is drawn. The bias, the DAC, the phase generator and the trim logic are simulated as schematics
  or synthesised netlists with estimated wire loads, and the logic's netlist leaves out the buffers that the flow
  adds. LVS of the trim logic is not run, because the stock flow's LVS step fails as installed.
- The comparator's delay in the whole circuit is 338 ns at slow (297 ns at typical), over its 300 ns share of the
  delay from a crossing to the next ramp, because its first stage still carries 4.6 fF of wiring. That delay,
  t_d, is 410 ns at slow and 399 ns at typical, within its 450 ns budget, and the model carries it (``period``
  and ``model``, named run at 9788a9a).
- The comparator's delay changes by 12.9 ns from 1.08 to 1.32 V at fast, against its 8 ns share, because its
  second stage swings to VDD (``comp_delay``). The whole circuit's line sensitivity at fast is 0.18%/V.
- The idle trim logic draws 72 nA at typical against its 40 nA share of the power budget (``power``). The supply
  power holds at 0.585 uW.
- The drift is not compensated. Over 0 to 70 C it stays between −0.55% and +0.30% of the 27 C frequency at the
  three corners (``drift``), and a part used at one temperature extreme keeps that offset.
- The start-up time is stated for a 10 us ramp from 0 V. After six supply dips to 0.3, 0.5 and 0.7 V the reference
  and the ramp current return within 5% of working within 65.8 us (``bias_dip``, the slowest dip, at typical). A
  reference knocked off with the supply up and its start-up sense node still charged restarts only by leakage; no
  supply dip in that bench reaches that state.
- The trimmed accuracy under mismatch was last run at b20c04e, before the DAC's pull cascode (``make
  mismatch-trim``, 16 samples at typical, −0.22% to +0.29%).
