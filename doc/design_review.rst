Design review
=============

The plan was reviewed before any circuit was drawn, and the architecture was changed for each finding below.
A second reading of the plan raised three more cases, listed after the table, and a review of the changed plan
raised findings 9 to 13. The last column names the bench or row that covers each case. The rows named here are
in ``signoff/trimosc.toml``, and those still unmet are in ``signoff/pending`` with their best figures.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Make-before-break steering joins the finished capacitor (0.3 V) to the held one. The next ramp then starts
       near 23 mV, 7.6% short, and the residue follows the switch resistance over supply, which costs 3 to 6%/V
       against 1%/V.
     - serious
     - The phase generator swaps the comparator inputs, opens the finished steering switch, closes the next one
       while it is held, closes the finished reset, and releases the next reset at least 50 ns after that.
     - ``phase_delay`` prints the overlap of every switch pair and the reset hold (rows ``phase_overlap`` and
       ``phase_reset_hold``). ``line`` prints each ramp's start voltage at 1.08 and 1.32 V (row
       ``ramp_start_shift``), and the ``line_sensitivity`` row.
   * - 2
     - A DAC sinking from the ramp node starts every ramp without headroom, loads the node with 127 drains
       whose capacitance jumps at the 63-to-64 carry, and adds nanoamperes of off-current at fast, 70 C.
     - serious
     - The DAC works at the ramp mirror's input, a diode node at fixed voltage, with sign-magnitude units
       steered between that node and a dump node. The ramp node carries one cascoded drain at every code.
     - ``dac`` prints the thirteen source currents at the ramp mirror's input, the DNL and the 63-to-64 step
       (rows ``dac_step_63_64`` and ``dac_dnl``). ``core_leak`` prints the ramp-node leakage at fast, 70 C.
       The ``span_*`` and ``function*`` rows.
   * - 3
     - A model that uses the drawn 2 pF misses the 20 to 80 fF of switches, comparator input and wiring,
       which do not follow the cap_cmim corner, and so misses 0.3% at typical.
     - serious
     - The model uses the charge to threshold Q_th, measured by a core ramp bench at codes 32 and 96.
     - ``model`` takes C_eff, and so Q_th, from its core bench on the drawn core at the ramp currents of codes
       32 and 96, and compares the model with the transistors (rows ``model_error_tt`` and ``model_error``).
       C_eff reads 2.066 pF at typical, 3.3% above the drawn 2 pF.
   * - 4
     - A slew-limited comparator edge meeting a Schmitt threshold that moves with VDD costs 21 to 29 ns a
       period, or 0.4 to 0.6%/V, against the 0.24% that the line row leaves over the supply range.
     - serious
     - t_d may change by at most 15 ns between 1.08 and 1.32 V at every corner (8 ns in the comparator and
       7 ns in the phase generator). The comparator's second stage is read by an NMOS threshold
       stage and a current-starved inverter, whose trips do not move with supply.
     - ``comp_delay`` and ``phase_delay`` print t_d at 1.08 and 1.32 V (rows ``comp_td_shift`` and
       ``phase_td_shift``), also at the corner crossings (``make crossings``). ``period`` prints the
       comparator's delay in the whole circuit on the drawn core (row ``comp_td_core``, over its 300 ns and on
       the pending list), and the ``line_sensitivity`` row judges the result.
   * - 5
     - With the keep rule count <= 1027, a model 0.25% low near code 56 still meets its own row but makes the
       search return a code that runs +0.62 to +0.69% fast on transistors.
     - serious
     - The bit is kept when the count is at most 1026, and the model's own target is 0.2% at every code.
     - The transistor search applies this rule (``function_tt`` and ``function``), and its unit tests replay
       it. ``rtl/trimosc_trim.sv`` keeps a bit at a count of at most 1026, ``logic_bench`` checks it with
       windows of exactly 1026 and 1027 edges, and the planted fault ``tests/faults/keep_rule_below_1026.patch`` must fail
       that bench. ``model_trim`` runs the logic on the model and the transistors at its code (row
       ``freq_at_model_code``).
   * - 6
     - The reset switch of the ramping capacitor sits at Vgs = 0 with up to 0.3 V across it and can leak 0.1
       to 0.4 nA at fast, 70 C. With the resistor's own coefficient, the drift lands near -1.1 to -1.8%.
     - serious
     - The reset switches are three minimum-length devices in series (a longer device leaks more in this
       kit), as are the input swap switches, and the net leakage on the ramp and Vref nodes must stay under
       40 pA at fast, 70 C.
     - ``core_leak`` at the fast corner (rows ``leak_ramp`` and ``leak_vref``), and on the extracted core at
       every corner in ``signoff/trimosc_core.toml``. The ``drift`` row on the extracted core. ``make
       crossings`` runs ``core_leak`` at the corner crossings, where ff, bcs and 70 C on a 1.08 V supply misses
       the budget (on the pending list).
   * - 7
     - With the oscillator stopped no window closes, every trial is kept, and the search reports code 127 as
       done. An oscillator that stops mid-search reuses its last count.
     - serious
     - A window-closed toggle from the oscillator domain gates the read. A 16-cycle time-out, a count under 256,
       or a result of 0 or 127 asserts error and keeps the fuse code.
     - ``logic_bench`` cases ``osc_stopped_low``, ``osc_stopped_high``, ``osc_stops_mid_search``,
       ``too_fast_for_span``, ``too_slow_for_span`` and ``count_below_256`` (row ``trim_logic_bench``), and
       ``reset_test`` (row ``trim_logic_reset``).
   * - 8
     - With 127 unit instances in the DAC and a 1 ns step, a full transient takes about 750 s, so CI would
       take hours.
     - serious
     - Each DAC bit is one device whose width is its weight, codes are stepped within one transient, and the
       search alters and resumes one transient. Every deck states its maximum step and reltol.
     - The CPU time of every bench and the CI run's wall time are in the README.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 30 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - At code 64 no DAC unit reaches the mirror input, so a start-up bench at that code cannot see the DAC's
       bias lines settle. A slow part trimmed near code 93 would stay more than 1% long until they do.
     - The start-up bench runs at the corner's trimmed code and at codes 0 and 127, reports the slowest, and
       takes the first edge after which every period stays within 1% of the settled one.
     - ``startup`` row, measured by ``scripts/clockmeas.py`` on the three runs.
   * - 2
     - Below code 64 the low bits steer PMOS push units and above it NMOS pull units, thirteen sources in all.
       A model with a base and seven bit currents agrees at codes 0, 64 and 127 and still misses 0.6% at
       code 32 when push and pull units differ by 3%.
     - The model takes the six pull currents, the six push currents and the extra push unit separately,
       selected by the MSB, and is also compared with the transistors at codes 32 and 96.
     - ``model`` takes the thirteen currents from its bias and DAC bench, with a curvature for each side of
       code 64, and compares the model at codes 32 and 96 as well (rows ``model_code32_tt``,
       ``model_code96_tt``, ``model_code32`` and ``model_code96``).
   * - 3
     - A kick on Vref from the input swap has the same sign in both half-periods, so it adds to the period
       instead of cancelling. An overlap in the swap joins Vref to the grounded capacitor.
     - The input swap is break-before-make, and the kick left at each decision is budgeted as a direct period
       error of at most 0.1%.
     - ``phase_delay`` prints the overlap of the swap pair (row ``phase_overlap``). ``period`` prints the kick
       and the Vref shift at the decisions as a period error (row ``vref_kick``).

Findings of the review of the changed plan
------------------------------------------

After the first cut, the DAC, model and run-time sections of the plan were rewritten and reviewed once more,
working by hand from the first cut's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The first cut's benches take about 10,000 CPU-s. The model, the extracted core, the logic and its flow
       add to that, beyond the 150 CPU-minutes that a 2-core machine allows.
     - serious
     - Each whole-circuit bench stops once the edges that it measures are in, and measures two periods from
       130 us, where the period has settled to 0.01%. Codes are stepped within one transient. Supplies and
       temperatures are not, because the bias needs 100 us to settle after a supply step.
     - The CPU time of every bench and the CI run's wall time in the README.
   * - 10
     - A model that reads 0.3% high at every code meets a 0.3% row at codes 32 and 96, and the search on it
       returns a code that runs at -0.65% on transistors.
     - serious
     - The model's own rows are 0.2% at typical at all five compared codes and at the code that the model's
       search finds.
     - ``model`` rows ``model_code0_tt`` to ``model_code127_tt`` hold the model within 0.2% at typical at the
       five codes, and ``model_trim`` row ``model_trim_own`` at the code that the search finds.
   * - 11
     - A window of fixed length catches floor(x) or floor(x)+1 edges depending on phase, so an oracle that
       computes the count from the model's frequency fails a correct design most of the time.
     - serious
     - The logic bench counts the clk_osc edges in each window itself, with directed cases of exactly 1026
       and 1027 edges.
     - ``logic_bench`` counts the clk_osc edges inside every window itself and checks each decision against
       that count, with the cases ``count_1026`` and ``count_1027``.
   * - 12
     - Every compared point of the model lies where that corner's parameters were measured, so a supply or
       temperature term of the wrong sign reaches no compared figure.
     - serious
     - The model bench also runs the transistor top at code 64 at the other end of the corner's supply and
       temperature ranges.
     - ``model`` rows ``model_supply_end_tt``, ``model_temp_end_tt``, ``model_supply_end`` and
       ``model_temp_end``.
   * - 13
     - A DNL row of 1 LSB keeps the DAC monotonic but not the trimmed accuracy. A sample with a +0.8 LSB
       step just above its trim code makes the search return about -0.72%.
     - serious
     - Every mismatch sample must keep its DNL between -1 and +0.5 LSB at typical.
     - ``dac`` on 16 samples at typical (rows ``dac_dnl_high_mismatch`` and ``dac_dnl_low_mismatch``), and
       ``make mismatch-trim``, whose result is in the README.

Beside these findings, the self-biased reference's loop is shown stable at every corner by ``bias_loop`` (row
``bias_loop_gain``, peak loop gain at most 0.8), and its recovery from disturbed states by ``bias_states``
(rows ``bias_states``, ``bias_states_ramp`` and ``bias_dip``).

Findings of the review of the built macro
-----------------------------------------

Once every part of the specification was built, the netlists, the extracted core, the run folders of a
clean-clone CI run, the trim logic and its synthesised netlist, the model and the documents were read again.
Each finding below was shown in a netlist, a run folder or a run.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The comparator's delay in the whole circuit doubles on the drawn core (463, 475 and 342 ns at tt, slow
       and fast), because stage1, stage2, the buffer and the drive node share one long wiring channel, so t_d
       is 558 to 600 ns against 450 ns.
     - serious
     - The buffer stage is removed and the starved inverter is fed from stage2. The tail takes the buffer's
       current, and stage2's NMOS is drawn between the mirror's inner halves. t_d is now 399 to 410 ns. The
       slow corner's comparator delay (339 ns against 300 ns) and the fast corner's supply shift (12.9 ns
       against 8 ns) stay on the pending list, with their attempts in the failures page.
     - ``period`` (row ``comp_td_core``), ``comp_delay`` (rows ``comp_td`` and ``comp_td_shift``), ``model``
       (rows ``model_td`` and ``model_td_shift``); drift, line and trim before and after in the README.
   * - 15
     - After a short supply dip the start-up leg's sense node and the DAC's kick node were thought to stay
       charged, so the reference would restart only by leakage.
     - serious
     - Real dips showed both nodes following the supply down through XS1 and XMKICKL, so both re-arm as at
       power-up. The row now uses real dips in place of states set by hand.
     - ``bias_states`` with six dips from the corner's supply to 0.3, 0.5 and 0.7 V for 2 and 20 us at every
       corner (row ``bias_dip``).
   * - 16
     - At ff, bcs, 70 C and 1.08 V the ramp node's net leakage is +74.4 pA against 40 pA, because the on
       switches' gate current, which cancels the reset stacks at 1.32 V, falls with the supply.
     - moderate
     - Narrower capacitor-side swap switches, gate-only devices on Vref that follow the same supply change,
       and off PMOS sources from VDD that centre both nodes. A replica in the full ratio of 2 would have put
       Vref outside its own ±40 pA.
     - ``make crossings`` (``core_leak`` at fast_hot_low), and the ``leak_ramp`` and ``leak_vref`` rows on the
       extracted core.
   * - 17
     - The edge count was in the input cone of 37 reference-clock flops, with only a clock group over the
       crossing. A start three cycles into the last close wait began a second search and cleared result. At
       the corners the search kept the last code under the rule, not the nearest.
     - serious
     - Verdict flops load once after the synchronised close toggle, and the state machine reads only them
       (the count now reaches 9 flops). The crossings are held to one clk_osc period of data path. start is
       armed only once it has been seen low while idle. An eighth window measures the found code's other
       neighbour and keeps the nearer one.
     - ``logic_bench`` (34 cases, with the late start, the eighth window's orders, ties and code 127),
       ``reset_test``, ``flow``, ``trim`` and ``model_trim``, and ``flow/counter_cone.py`` with its test.
   * - 18
     - The model's supply and temperature terms at typical were measured at one end of each range only, the
       model bench's derived figures had no test, and the jitter bench no longer ran.
     - moderate
     - Both ends of each range are measured at every corner, and the model is compared at 1.32 V and 0 C at
       typical, where no block bench measured. The model warns once outside its measured range. The derived
       figures and the drift and line picks have known-answer tests. The jitter estimate uses .noise with the
       comparator's inputs tied and Vref less the ramp current as one difference.
     - ``model`` (row ``model_unmeasured_tt``), ``tests/test_model_bench.py``, ``tests/test_clockmeas.py``,
       ``jitter`` (rows ``jitter`` and ``jitter_corners``).
   * - –
     - Line sensitivity 1.22%/V at ``ff_high_rc``, where the trim lands on pull-side code 98, because the pull
       units' drains and the mirror's output followed VDD.
     - serious
     - Pull units cascoded, mirror self-cascoded.
     - ``line`` row at ``ff_high_rc`` in ``make crossings``.
   * - –
     - The datasheet gave one search's outcome as the trimmed range, no start-up conditions, and old model
       parameters for system simulation.
     - minor
     - The search's bound, the ramp and edge criterion, and the source of present parameters stated.
     - Datasheet.

Lesser points of the same review were taken as follows. The power bench now averages from 130 us, and the idle
logic's current has its own row (``logic_idle_current``, on the pending list). Drift and line print the code that
each corner used, and the README gives it. ``make mismatch-trim`` was run again at b20c04e. The
README and the datasheet name the run behind every figure.
