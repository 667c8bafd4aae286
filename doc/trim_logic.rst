Trim logic
==========

The trim logic (``rtl/trimosc_trim.sv``) finds the trim code by a binary search on the tester's 32.768 kHz
reference. A rising edge on ``start`` loads the trial code 64. Each step waits 8 reference cycles for the
oscillator to settle, opens a window of 1024 reference cycles and counts the oscillator's rising edges in
it. The trial bit is kept when the count is at most 1026, and the next lower bit is then tried.

The seven bits give a code c whose count is the last at or under 1026, which is not always the code
nearest to 32.768 kHz. An eighth window therefore compares c with c + 1. The seventh trial is one of the
two (c when its bit was kept, c + 1 when it was cleared), so the eighth window counts the other one. Each
count less 1024 is taken as an offset, clipped to -32 and +31, and c + 1 is chosen when the two offsets add
up to less than zero. While the count rises with the code, this picks the code whose count is nearer to
1024. A tie (the two counts add up to exactly 2048) keeps c. The logic then asserts ``done`` and drives the
chosen code on ``result`` and ``code``.

A window catches one count more or less than its true edge count depending on phase, so the sum of two
counts can be 2 away from the true sum, and the choice can miss only between two codes whose errors differ
by less than 0.2%. The chosen code therefore lies within half an LSB plus 0.1% of target: about ±0.36% at
typical (LSB 0.51%), ±0.33% at slow (0.45%) and ±0.44% at fast (0.68%).

A step takes 1037 to 1039 reference cycles (8 to settle, 1024 in the window, and 5 to 7 for the close to
come back). A search takes about 8310 reference cycles, or 254 ms, from ``start`` to ``done``, against about
221 ms for the seven windows alone. The model's trim bench (``signoff sim signoff/trimosc.toml model_trim
--corner tt --samples 0``) saw ``done`` 8305 cycles after a 4-cycle ``start`` pulse fell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``clk_ref``
     - in
     - 1
     - tester's reference clock
   * - ``clk_osc``
     - in
     - 1
     - ``clk_out`` of the oscillator
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``start``
     - in
     - 1
     - starts a search on its rising edge, once it has been low while idle
   * - ``fuse_code``
     - in
     - 7
     - code read from the fuses
   * - ``code``
     - out
     - 7
     - code to the DAC: the trial code while ``busy``, ``result`` once ``done``, else ``fuse_code``
   * - ``result``
     - out
     - 7
     - found code, for the fuses
   * - ``busy``, ``done``, ``error``
     - out
     - 1 each
     - search running, result valid, search failed

The search asserts ``error`` and leaves ``fuse_code`` on ``code`` when a window does not close within 16
reference cycles, when a count is below 256, or when the result would be code 0 or 127. When the seven
bits end at code 0 or 127, the eighth window is not run, because code 128 does not exist and code 0 means
the part is too fast for the span. When the eighth window chooses code 127 (from c = 126), the search ends
in error as well. A new ``start`` clears ``done`` and ``error``.

``start`` is taken only after the logic has seen it low (through its synchroniser) while idle. A ``start``
that rises during a search, even in its last close wait, therefore never begins a second search, and the
result stays until ``start`` falls and rises again. A ``start`` that rises in the last reference cycle of a
search meets the synchroniser's uncertainty and can begin a new one.

Clock domains
-------------

The sequence runs on ``clk_ref`` and the edge counter on ``clk_osc``. The window enable and ``busy`` each
pass two flops on ``clk_osc``. The synchronised ``busy`` drives the kit's latch clock gate
(``sg13g2_lgcp_1``) on the 12-bit saturating counter, so the counter's clock stops outside a search.

When the synchronised window falls, the oscillator domain toggles a flag that passes two flops on
``clk_ref``. The count is compared only in the reference cycle that sees that toggle, and the verdicts
(count at most 1026, count below 256, the clipped offset of the seventh window and the eighth window's
choice) are loaded into flops, which the sequence reads one cycle later. The count holds from the toggle
until the next window opens. These 9 verdict flops (``keep_flag``, ``low_flag``, ``probe_nearer`` and the
six bits of ``seventh_offset``) are the only ``clk_ref`` flops that the counter's bits reach in the
synthesised netlist. You can list them with ``python3 flow/counter_cone.py build/logic/trimosc_trim.json``
after ``make logic-netlist``.

``flow/constraint.sdc`` holds every crossing to one ``clk_osc`` period of data path with
``set_max_delay -ignore_clock_latency`` (OpenSTA's counterpart of ``-datapath_only``) and removes the hold
checks between the two clocks. The verdict flops load at least one period of each clock after the count's
last change.

Each trial load clears the window's synchroniser in the oscillator domain for four reference cycles. An
oscillator that stopped inside a window would otherwise leave that window open and join it to the next
one. The clear is released while the window enable is low, so its release cannot catch a changing input.

The reset is applied and released asynchronously without a reset synchroniser. After the release every
flop keeps its reset value at the next clock edge, except the first flop of the start synchroniser, which
tolerates a late edge anyway. The start synchroniser resets to ones and the start arming flop to zero, so
a ``start`` held high through reset is not taken as a rising edge.

Logic bench
-----------

The bench (``benches/trim_logic_tb.sv``, run by ``scripts/logic_bench.py``) drives the logic with the
timed model and counts the oscillator's edges in every window itself, from the ``code`` port's load cycle
and the 8 and 1024 cycle rule. A fixed window catches either of two counts depending on phase, so every
keep or clear decision is checked against the bench's own count. The eighth window's choice is checked
against the distance of the bench's two counts from 1024 (the nearer code, the lower one on a tie), which
agrees with the logic's clipped offsets while the counts rise with the code and lie within 32 of 1024. The
bench also checks that the trial code holds through each window, that a decision comes within 17 cycles,
and that an error comes at exactly 16 cycles when the oscillator has stopped. You run it with ``signoff sim signoff/trimosc.toml logic_bench --corner tt --samples 0``. It
prints each case and its verdict, then ``failures`` (the missed checks of every case).

The model's cases take the parameter set of each corner from ``tests/cases/`` and write a copy into the
run folder, scaled in frequency where the case asks. Each set is the ``model.params`` that a named run of the
model bench wrote at that corner, and its first line names the run.

.. list-table::
   :header-rows: 1

   * - Case
     - Oscillator
     - Expected
   * - ``tt``, ``slow``, ``fast``
     - model at the corner's parameters
     - done, every decision by the keep rule
   * - ``*_minus_4pct``, ``*_plus_4pct``
     - the same at 0.96 and 1.04 times the frequency
     - done, every decision by the keep rule
   * - ``count_1026``
     - ideal, 1026 edges at code 96 and one more per code
     - done at 96, the window of exactly 1026 edges kept
   * - ``count_1027``
     - ideal, 1027 edges at code 32 and one more per code
     - done at 31, the window of exactly 1027 edges cleared
   * - ``upper_nearer_odd``, ``upper_nearer_even``
     - ideal, 1020 edges at code 61 (or 60) and 7 more per code
     - done at 62 (or 61), the upper code nearer
   * - ``lower_nearer_odd``, ``lower_nearer_even``
     - ideal, 1022 edges at code 61 (or 60) and 7 more per code
     - done at 61 (or 60), the lower code nearer
   * - ``tie_odd``, ``tie_even``
     - ideal, 1021 edges at code 61 (or 60) and 6 more per code
     - done at 61 (or 60), the tie kept at the lower code
   * - ``nearer_is_127``
     - ideal, 1020 edges at code 126 and 7 more per code
     - error after the eighth window
   * - ``osc_stopped_low``, ``osc_stopped_high``
     - stopped low (model without supply), held high
     - error 16 cycles after the first window
   * - ``osc_stops_mid_search``
     - model stopped halfway through the third window, then restarted between the next search's clear and
       its first window
     - error at the third step, then done
   * - ``osc_stops_in_eighth``
     - the same, stopped in the eighth window
     - error at the eighth step, then done
   * - ``too_fast_for_span``, ``too_slow_for_span``
     - model at 1.6 and 0.7 times the frequency
     - error with the keep rule at code 0 and 127
   * - ``count_below_256``
     - model at 0.23 times the frequency, about 240 edges
     - error after the first window
   * - ``reset_in_window``
     - model, reset inside the second window
     - idle outputs in reset, then a whole search done
   * - ``start_while_busy``
     - model, ``start`` pulsed in a settling, a window and a close wait
     - one search done, then a second search done
   * - ``start_in_last_close``, ``start_two_before_end``
     - ideal, ``start`` raised 3 and 4 cycles after the last window closes (3 and 2 cycles before the
       end), held for 10 and 3 cycles
     - one search done, outputs held for 40 cycles after ``start`` falls, then a new ``start`` taken
   * - ``start_held_over_end``
     - ideal, ``start`` raised in the last window and held 100 cycles past the end
     - the same

At commit c7a6307 every case passed (``failures = 0``) in 165 s of wall time on two threads, on a shared
machine. The same cases took 332 CPU-seconds when the script was run alone under ``/usr/bin/time`` there.

Reset test
----------

The reset test (``benches/trim_reset_tb.sv``, run by ``scripts/reset_test.py``) prints
``unknown_outputs``, the number of outputs that are unknown or floating at any sample after reset is
asserted, summed over three phases. Outputs are sampled four times a reference cycle and on every change.
``code`` follows ``fuse_code``, so it is judged only once ``fuse_code`` is driven.

.. list-table::
   :header-rows: 1

   * - Phase
     - Inputs before and during reset
   * - unknown inputs at power-up
     - every input unknown, reset asserted with the clocks still unknown, then the clocks started
   * - floating inputs after a search
     - every input floating after a finished search, reset asserted with the clocks stopped
   * - reset inside a window
     - reset asserted inside the second window, with ``start`` and ``clk_osc`` unknown while it is held

Each phase then releases reset between clock edges and runs a whole search on an ideal oscillator, which
must end in ``done``. At commit c7a6307 it printed ``unknown_outputs = 0``.

Planted fault
-------------

``tests/faults/keep_rule_below_1026.patch`` writes the keep rule as a count below 1026. The sign-off
applies it to a copy and expects the row on ``logic_bench.failures`` to fail. On a copy at commit c7a6307
the bench printed ``failures = 6``, with misses in ``count_1026`` (the window of 1026 edges cleared, and
the result 95 instead of 96), in ``count_1027`` (result 30 instead of 31) and in ``fast_minus_4pct``, whose
seventh window held 1026 edges.
