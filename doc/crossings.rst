Corner crossings
================

The sign-off corners move process, resistor, capacitor, supply and temperature together: slow is ss with
wcs R and C at 1.08 V and 0 C, and fast is ff with bcs R and C at 1.32 V and 70 C. A block can still fail
where these move apart, so each block bench is run once more, outside CI, at the crossings below. You run
them with ``make crossings``, which calls ``signoff sim`` once for each bench and crossing on
``crossings/trimosc_crossings.toml``, two simulations at a time. That configuration lies outside
``signoff/``, so CI does not run it. It holds the block rows of the sign-off configuration with their own
limits, and the logs go to ``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - R and C
     - Supply
     - Temperature
   * - ``slow_cold``
     - ss
     - wcs
     - 1.08 V
     - 0 C
   * - ``fast_hot_low``
     - ff
     - bcs
     - 1.08 V
     - 70 C
   * - ``ss_low_rc``
     - ss
     - bcs
     - 1.08 V
     - 0 C
   * - ``ff_high_rc``
     - ff
     - wcs
     - 1.32 V
     - 70 C
   * - ``sf``
     - sf
     - typical
     - 1.2 V
     - 27 C
   * - ``fs``
     - fs
     - typical
     - 1.2 V
     - 27 C

Every block bench runs at all six crossings, and the whole-circuit ``span`` bench runs at the two passive
crossings (``ss_low_rc`` and ``ff_high_rc``), where R·C moves against the transistors. The ``line`` bench
runs at ``ff_high_rc`` at code 100, which the trim search finds there (``signoff sim
crossings/trimosc_crossings.toml trim --corner ff_high_rc``), because slow passives bring the fast transistors
to a code on the DAC's pull side, which no sign-off corner reaches. Note that
``comp_delay`` sweeps 1.08, 1.2 and 1.32 V itself, and ``phase_delay`` runs its delay copies at 1.08 and
1.32 V, so the corner's supply changes neither bench's rows. Their figures at ``fast_hot_low`` and
``ff_high_rc`` differ only through the kit's R and C.


Results on the drawn core
-------------------------

The table below is from ``make crossings`` at commit b20c04e, with the core simulated as its extracted layout,
the comparator redrawn without its buffer stage and the Vref replica in place. The run took about 45 minutes of
wall time on a loaded machine, two simulations at a time. The DAC, span and line rows come from ``signoff sim
crossings/trimosc_crossings.toml dac span --corner`` with all six crossings and ``line --corner ff_high_rc`` at
9788a9a, after the DAC's pull path was cascoded. The other benches do not simulate the DAC.

.. list-table:: Every block, from make crossings at b20c04e and the DAC, span and line rows at 9788a9a
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_low_rc
     - ff_high_rc
     - sf
     - fs
   * - Reference start-up (``bias_startup``)
     - at most 100 us
     - 29.8 us
     - 3.1 us
     - 9.5 us
     - 34.9 us
     - 42.2 us
     - 26.1 us
   * - Comparator delay (``comp_td``)
     - at most 300 ns
     - 233 ns
     - 205 ns
     - 233 ns
     - 205 ns
     - 210 ns
     - 180 ns
   * - Comparator delay change (``comp_td_shift``)
     - at most 8 ns
     - 2.23 ns
     - 12.86 ns
     - 2.23 ns
     - 12.83 ns
     - 5.62 ns
     - 6.25 ns
   * - Phase delay at 1.32 V (``phase_td``)
     - at most 150 ns
     - 86 ns
     - 73 ns
     - 64 ns
     - 98 ns
     - 73 ns
     - 85 ns
   * - Phase delay change (``phase_td_shift``)
     - at most 7 ns
     - 3.68 ns
     - 2.05 ns
     - 3.33 ns
     - 2.44 ns
     - 1.37 ns
     - 3.59 ns
   * - Switch overlap (``phase_overlap``)
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
   * - Reset hold (``phase_reset_hold``)
     - at least 50 ns
     - 79 ns
     - 66 ns
     - 57 ns
     - 91 ns
     - 67 ns
     - 78 ns
   * - DAC 63-to-64 step
     - stretch, 0.5 to 1.5 LSB
     - 1.00
     - 0.99
     - 1.00
     - 0.95
     - 0.98
     - 1.00
   * - DAC DNL
     - stretch, 0.5 LSB
     - 0.004
     - 0.069
     - 0.004
     - 0.113
     - 0.024
     - 0.010
   * - Ramp node leakage (``leak_ramp``)
     - within ±40 pA
     - -0.6 pA
     - +24.5 pA
     - -0.6 pA
     - -15.7 pA
     - -5.5 pA
     - -4.8 pA
   * - Vref leakage (``leak_vref``)
     - within ±40 pA
     - -0.4 pA
     - +20.8 pA
     - -0.4 pA
     - -24.5 pA
     - -3.0 pA
     - -7.8 pA
   * - Code 0 (``span_code0``)
     - at most 29.5 kHz
     -
     -
     - 27.63 kHz
     - 18.48 kHz
     -
     -
   * - Code 127 (``span_code127``)
     - at least 36.0 kHz
     -
     -
     - 54.27 kHz
     - 36.58 kHz
     -
     -
   * - Line sensitivity at the trimmed code (``line_sensitivity``)
     - at most 1%/V
     -
     -
     -
     - 0.54%/V
     -
     -

One row misses. ``comp_td_shift`` reads 12.86 ns at ``fast_hot_low`` and 12.83 ns at ``ff_high_rc``, as at the
fast corner, because the comparator bench sweeps its own supply. It is on the pending list with its attempts.
The ramp node's leakage at ``fast_hot_low``, which read +74.4 pA in the run at 2e21dac, now reads +24.5 pA, and
Vref +20.8 pA. Code 127 at ``ff_high_rc`` keeps 1.6% of margin.

The line row at ``ff_high_rc`` read 1.22%/V at code 98, the code that the search found there, before the DAC's pull
units and turnaround mirror were cascoded (``line`` and ``trim`` at that crossing on 2d607fb). The cascode moved
the pull side's current, so the search now finds code 100. The DAC's largest DNL at ``ff_high_rc`` grew from 0.037
to 0.113 LSB and code 127 there fell from 37.00 to 36.58 kHz.

The run at 2e21dac, before the comparator's redraw and the replica, gave the same figures for the bias, the phase
generator and the DAC. Its comparator delay was 283 ns at ``slow_cold`` and its delay change 8.2 ns at
``fast_hot_low`` and ``ff_high_rc``.

The sections below keep the first run, at commit e7c069b, on the schematic core with estimated wire loads and the
reference before its cascode. That run took about 21 CPU-minutes and 13 minutes of wall time, and each of its
tables names it.

Bias
----

.. list-table:: Bias, from make crossings at e7c069b
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_low_rc
     - ff_high_rc
     - sf
     - fs
   * - Reference start-up (``bias_startup``)
     - at most 100 us
     - 33.6 us
     - 9.1 us
     - 17.6 us
     - 29.7 us
     - 41.2 us
     - 9.4 us
   * - I_thr
     -
     - 63.8 nA
     - 114.3 nA
     - 79.0 nA
     - 99.6 nA
     - 79.4 nA
     - 80.1 nA
   * - I_thr/I_ramp change, 1.08 to 1.32 V
     -
     - 0.0005%
     - 0.0000%
     - 0.0000%
     - -0.0001%
     - -0.0002%
     - -0.0001%

The reference starts at every crossing, and the mirror ratio stays flat over the supply.

DAC
---

.. list-table:: DAC, from make crossings at e7c069b
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_low_rc
     - ff_high_rc
     - sf
     - fs
   * - 63-to-64 step (``dac_step_63_64``)
     - stretch, 0.5 to 1.5 LSB
     - 1.00
     - 1.02
     - 1.00
     - 1.02
     - 1.00
     - 1.00
   * - DNL (``dac_dnl``)
     - stretch, 0.5 LSB
     - 0.019
     - 0.022
     - 0.019
     - 0.037
     - 0.030
     - 0.028
   * - Code 0 against code 64
     -
     - 0.663
     - 0.662
     - 0.663
     - 0.661
     - 0.663
     - 0.664
   * - Code 127 against code 64
     -
     - 1.332
     - 1.334
     - 1.332
     - 1.339
     - 1.336
     - 1.335
   * - Settling after a 10 us supply ramp
     -
     - 77 us
     - 96 us
     - 77 us
     - 96 us
     - 85 us
     - 83 us

The DAC bench runs on its fixed bias fixture, so R and C change nothing at ss (``slow_cold`` and
``ss_low_rc`` give the same figures).

Comparator
----------

.. list-table:: Comparator, from make crossings at e7c069b
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_low_rc
     - ff_high_rc
     - sf
     - fs
   * - Delay t_d (``comp_td``)
     - at most 300 ns
     - 289.8 ns
     - 261.1 ns
     - 289.8 ns
     - 261.1 ns
     - 262.9 ns
     - 224.4 ns
   * - Delay change, 1.08 to 1.32 V (``comp_td_shift``)
     - at most 8 ns
     - 1.6 ns
     - 6.9 ns
     - 1.7 ns
     - 6.8 ns
     - 1.0 ns
     - 1.1 ns

Phase generator
---------------

.. list-table:: Phase generator, from make crossings at e7c069b
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_low_rc
     - ff_high_rc
     - sf
     - fs
   * - Delay to the next ramp at 1.32 V (``phase_td``)
     - at most 150 ns
     - 86.0 ns
     - 72.6 ns
     - 64.2 ns
     - 97.8 ns
     - 73.5 ns
     - 84.9 ns
   * - Delay change, 1.08 to 1.32 V (``phase_td_shift``)
     - at most 7 ns
     - 3.7 ns
     - 2.1 ns
     - 3.3 ns
     - 2.4 ns
     - 1.4 ns
     - 3.6 ns
   * - Overlap of any switch pair (``phase_overlap``)
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
   * - Reset hold after the steering switch closes (``phase_reset_hold``)
     - at least 50 ns
     - 79.0 ns
     - 65.6 ns
     - 57.3 ns
     - 90.7 ns
     - 66.5 ns
     - 77.9 ns

The reset hold is shortest at ``ss_low_rc``, because the hold follows the rppd and cap_cmim of the delay
leg, which are both low there.

Core leakage
------------

.. list-table:: Core leakage, from make crossings at e7c069b
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - ss_low_rc
     - ff_high_rc
     - sf
     - fs
   * - Net leakage on the ramping capacitor (``leak_ramp``)
     - within ±40 pA
     - -1.8 pA
     - **+72.3 pA**
     - -1.8 pA
     - -9.0 pA
     - -7.6 pA
     - -15.2 pA
   * - Net leakage on Vref (``leak_vref``)
     - within ±40 pA
     - -0.2 pA
     - 31.6 pA
     - -0.2 pA
     - 11.2 pA
     - -1.2 pA
     - -2.5 pA

Whole circuit
-------------

.. list-table:: Whole circuit, from make crossings at e7c069b
   :header-rows: 1

   * - Figure
     - Limit
     - ss_low_rc
     - ff_high_rc
   * - Frequency at code 0 (``span_code0``)
     - at most 29.5 kHz
     - 28.19 kHz
     - 18.72 kHz
   * - Frequency at code 127 (``span_code127``)
     - at least 36.0 kHz
     - 55.68 kHz
     - 37.61 kHz

Code 0 at ``ss_low_rc`` lies 4.5% below its limit, and code 127 at ``ff_high_rc`` 4.5% above its limit.

Failures
--------

Only ``leak_ramp`` at ``fast_hot_low`` misses its row. The ramp node draws a net +72.3 pA out at ff, 70 C and
1.08 V, against -9.2 pA at the fast corner's 1.32 V. The off reset and steering stacks leak out of the
node, and the gate leakage of the on steering and swap switches, whose gates sit at VDD, flows into it.
At 1.32 V the two nearly cancel. At 1.08 V the gate leakage falls and the off-current remains. With the
two switch gates driven at 1.32 V while the supply is at 1.08 V, the node reads -8.8 pA, and with the
supply at 1.32 V and the gates at 1.08 V it reads +71.9 pA. These two points come from an operating-point
deck made from this run's ``core_leak`` deck, which is not kept. Vref moves the same way (31.6 pA against
11.2 pA) and still holds. The change of about 80 pA over the supply range is 0.2% of the ramp current, and
it is already part of the fast corner's ``line_sensitivity`` figure, because the line bench sweeps the
supply at ff and 70 C.

The case was on the pending list as ``crossing_leak_ramp`` until the core was changed. The capacitor-side swap
switches are now 0.15u wide, which halves the ramp node's change over the supply, gate-only devices on Vref
follow the same change, and off PMOS sources from VDD centre both nodes. The run at b20c04e above reads +24.5 pA
on the ramp node and +20.8 pA on Vref at ``fast_hot_low``.
