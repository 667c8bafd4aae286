Design failures
===============

Each failure met while the circuit was built is kept here with its cause and its fix, roughly in the order met.
Each entry ends with the run that gave its figures. "Bench" runs are ``signoff sim signoff/trimosc.toml BENCH
--corner C --samples 0`` on the circuit as it stood before the fix. "Development decks" are block
characterisation decks that were run outside the repository while the block was designed, and are not kept.

Trim search pinned to 1.2 V
---------------------------

The command bench of the trim search wrote its own ``.param vdd=1.2`` after the corner header, and the last
definition of a parameter wins in ngspice. Every corner would have been trimmed at 1.2 V. The line was found by
reading the deck before the first run and was removed, so the corner's supply from the header now holds.
No run; found by reading.

Phase generator stopped at its input edge
-----------------------------------------

``phase_delay`` stopped with "timestep too small" on the supply node at the slow and fast corners, at the
instant the Schmitt trigger regenerates. Gear integration with reltol 1e-4, as the kit notes suggest, still
stopped, with or without local decoupling. Trapezoidal integration ran at all three corners at first, but stopped again once a hold
capacitor was changed. The cause is the tolerances, not the method: the default abstol (1 pA) and chgtol
(10 fC) are far above the currents and charges of these nanoampere nodes. Every full-circuit deck, the phase bench and the
jitter bench now use gear with reltol 1e-4, abstol 1e-14 and chgtol 1e-17, which runs them at every corner.
The same run at default tolerances differed in frequency by 0.09%, which is a further reason to keep them.
Runs: bench ``phase_delay`` at slow and fast, and bench ``period`` at tt (the 0.09%).

Thin-oxide gate leakage in the bias mirrors
-------------------------------------------

Thin-oxide gates leak about 0.26 pA/um2 at typical and 1.9 pA/um2 at fast, 70 C. The first bias mirrors, with
hundreds of um2 on each diode node, lost percents of their current to it. A first fix used thick-oxide PMOS, which
the specification's device set does not allow. The mirrors are now thin-oxide at 2.5 nA a 1u x 20u finger, and the
ramp diode carries extra gate area so that both mirrors lose the same fraction (0.22% at typical, 0.43% at fast,
70 C). The ratio I_thr/I_ramp then moves 0.003% from 0 to 70 C. Runs: development decks of the bias block.

Start-up assist clamping ramp_in
--------------------------------

The slew-assist detector on ramp_in had a one-finger sense device. At fast and low codes its sink outweighed the
sense current and the assist clamped ramp_in, so code 0 gave 47.1 nA instead of 41.6 nA. Three-finger sense
devices keep the detector released at every code. Runs: development decks of the bias block with the DAC, at fast.

Binary weights by width alone
-----------------------------

With each DAC weight drawn as one wide finger, bit 0 came out 30% low on the NMOS side and 39% high on the PMOS side
(DNL up to 2.8 LSB), because of the kit's narrow-width shift. Each weight is now one device with one unit-width
finger per unit of weight, so the shift cancels in every ratio. The comparator's tail met the same effect (a 2u
device gave 16% more than two 1u units, a 6 mV offset) and uses repeated unit devices. Runs: development decks of
the DAC and the comparator.

Comparator output slewing into a supply-referred threshold
----------------------------------------------------------

The first comparator's 25 nA second stage slewed its output node to an inverter threshold at VDD/2, which moved
t_d by 15 to 20 ns between 1.08 and 1.32 V. The second stage's levels are now held against VSS by NMOS diodes and
read by an NMOS threshold stage. A push-pull second stage was tried first and gave microsecond delays, because its
drive node had so much gain that it sat at a rail. Runs: development decks of the comparator, and bench
``comp_delay``.

Operating point of the bias and DAC
-----------------------------------

The DC operating point of the self-biased reference with the DAC has more than one solution. At typical it lands
at 130 to 150 nA at codes 64 and 65, and a second operating point in the same deck put Vref at 1.13 V. Benches
therefore take the DAC's currents and every supply current from transients. The DAC bench, which needs one
operating point per code, uses a fixed bias fixture, and the jitter bench sets nodesets from a settled transient at
typical. Runs: development decks of the bias with the DAC, and bench ``jitter`` at tt.

The search was repeated on the present netlists, with the DAC at codes 0, 64, 65 and 127 and the loads of the
``bias_loop`` bench. An operating point started from each of fourteen nodesets (everything off with the start-up
leg armed or disarmed, the core driven high, i_dacref at either rail, ramp_in at either rail, the threshold
master off or low, Vref near the supply, nm high, vcn low, vcp high) landed on the working point at every
corner, with I_thr at 79.78 nA (tt), 63.81 nA (slow) and 118.29 nA (fast). Supply sweeps up from 0 V and down
from the corner's supply agree above 0.2 V, so the circuit has no second operating point in the supply range.
A sweep of a source forcing the gate of XM2, with the loop cut there, crosses the returned voltage once, at
0.174 V. At 0 V the core's own leakage returns 57 mV, so the zero-current state is no DC solution either, only
a state that leakage leaves slowly. The wrong operating points that the earlier cut showed are therefore
not found in the present circuit, and the states that matter are those that a transient can start from.
The ``bias_states`` bench starts from each of them with the supply up. Runs: development decks of the bias
with the DAC (operating points and sweeps), at tt, slow and fast.

Start-up after a supply dip
---------------------------

A short supply dip can stop the core while the start-up sense node su stays charged on its capacitor, and
can leave the DAC bias line at the supply with the kick node charged. Both arming circuits act only once, at
the supply ramp. From the core off with su at the supply, the reference waits for leakage to start the core.
I_thr reaches 95% of its working value after about 127 us at tt and stays off past 200 us at slow, while the fast
corner's leakage starts it in 64 us. From i_dacref at the supply, the 7.13 nA sink slews the line's gate area
alone, and the ramp current settles in 124 to 134 us at tt and 181 to 192 us at slow (codes 127 and 0). The
``bias_dip`` row holds these states to 100 us and is not met. A fix needs a sense for each arming node that
discharges it whenever its line carries no current, and it is not built. Runs: bench ``bias_states`` at tt,
slow and fast, and a 3 ms development run of the disarmed state at tt for the 127 us.

Sweep decks losing their figures
--------------------------------

The drift, line and start-up decks computed figures in one transient's plot and used them after the next
``reset`` and ``run``, where that plot is no longer current, so ngspice reported "temp equals what?" and
missing vectors. Each figure that outlives its run is now kept as a control variable (``set``) right after its
measurement. Runs: benches ``startup``, ``drift`` and ``line`` at tt.

Vref leakage through the input swap
-----------------------------------

In every phase one off swap switch holds Vref (or the comparator input tied to it) against the capacitor held at
ground. With single devices the Vref node lost 129 pA at fast, 70 C, against the 40 pA budget. Each swap switch is
now three minimum devices in series, and ``core_leak`` reads 11 pA there. Runs: bench ``core_leak`` at fast.

Thin-oxide NMOS units in the DAC
--------------------------------

A thin-oxide NMOS conducts about 225 pA at Vgs = 0 at fast, 70 C, so an NMOS pull unit of 0.22 nA cannot have a
working diode there: the pull units came out 1.05 to 5.8 times their weight. A thick-oxide first cut worked, but
is outside the specification's device set. The pull units are now PMOS units on the same reference line as the
push units, and reach ramp_in through one NMOS 1:1 mirror that carries a constant four-unit offset, which an
equal source returns to ramp_in. The pull steps run 1 to 3.6% above the push steps, which the model must take as
separate sources. Runs: development decks of the DAC, and bench ``dac`` for the step figures.

DAC bias line too slow at power-up
----------------------------------

About 4.3 pF of gate area on i_dacref, slewed by 7.13 nA, took 167 us to settle. A start-up pull-down on a
capacitor-held node, released by one unit, brings it to 76 to 95 us. Its first NMOS version leaked 87 pA at fast
and raised the LSB by 1.2%; it is now a PMOS whose gate sits beyond its source when off. Runs: development decks
of the DAC, and bench ``dac`` for the 76 to 95 us.

Comparator clamp at the fast corner
-----------------------------------

The first comparator's stage-one clamp (0.15u/0.5u) conducted 1.2 nA at 20 mV at fast, 70 C, which cut the first
stage's gain to about 4. The output then followed the input ramp slowly and the falling output tripped before the
crossing, so t_d moved 14 ns with supply. A minimum-length clamp, whose threshold is the highest in this kit,
conducts 0.05 nA there, and a current-starved inverter with its trip referred to VSS brings the shift to 6.9 ns.
Runs: bench ``comp_delay`` at fast, and development decks for the clamp currents.

Phase generator over its current budget
---------------------------------------

With a 1290 um rppd leg in each reset hold delay, the phase generator drew 32 nA at typical against its 30 nA
budget. Most of it was the crowbar current of the reader inverter while the delay node fell slowly, not the
charge of the hold capacitors: halving the capacitor and doubling the resistor raised it to 44 nA. A 900 um leg
draws 27 nA and still holds each reset 66 ns or more after its steering switch closes. Runs: bench
``phase_delay`` at tt, slow and fast for each leg length.

Start-up leg latching high
--------------------------

The first start-up leg sensed nc, the node that its own injection raises, so the reference latched in a
high-current state with I_thr near 600 nA. The leg now senses the NMOS master line, which its injection does not
reach. Runs: development decks of the bias block.

Beta multiplier sinks off ratio at fast
---------------------------------------

The NMOS sink ratios were 0.3 to 0.7% off at fast, because the bottom devices had only 60 to 90 mV across them and
the single-finger cascodes did not match the bottom devices' widths. A longer cascode-bias stack and cascodes with
the same finger counts as their bottom devices bring the corner spread of I_thr/I_64 to 0.004%. Runs: development
decks of the bias block.

DAC operating points falling back to a dead supply
--------------------------------------------------

With the default gmin of 1e-12 S, far above the picoampere unit currents, the DAC sweep's operating points failed
at many codes, and ngspice fell back to a solution with the supply at 0 V without an error. The DAC bench sets gmin
to 1e-15 and checks every operating point's supply and ramp_in voltages, printing no figures if one fails.
Runs: bench ``dac`` at tt.

Start-up bench reading a dead reference as settled
--------------------------------------------------

The first start-up bench took settling against the final current. A reference that never starts has a final
current near zero and so settled at once. The bench now reports the run length (200 us or 1300 us) when the
final I_thr is below a quarter of its design value, so the planted start-up fault fails its row. Runs: bench
``bias_startup`` with the start-up leg removed, at tt and slow.

DAC linearity under mismatch
----------------------------

The trim search needs every step of the DAC between 0 and 1.5 LSB, because one LSB is about 0.51% of
frequency near the typical code and a step above 0.79% lets the search return a code below -0.6%. The ``dac``
bench now prints the signed largest and smallest DNL. Over 16 mismatch samples at typical the DNL lies
between -0.407 and +0.375 LSB, with sigmas of about 0.08 LSB, so the present unit (0.5u x 16u, one finger a
unit) meets the rows without a design change. A second draw of 16 samples (seed 2) gave -0.403 to +0.380
LSB. The worst sample leaves 0.125 LSB below +0.5 LSB, about 1.5 sigma of that figure, so a larger unit is
the first lever if the extracted layout adds mismatch. Runs: ``signoff sim signoff/trimosc.toml dac --corner tt --samples 16``,
and the same with ``--seed 2``.

Supply steps within one run
---------------------------

To save CPU time, the line bench first stepped the supply from 1.2 to 1.08 and 1.32 V within one transient and
measured two periods 20 us after each step. The bias then takes about 100 us to settle. After a step from 1.2 to
1.32 V at code 64 and typical, the periods ran 0.13%, 0.07% and 0.02% short of their settled value, against a
settled change of only +0.05%, so the stepped bench read nearly twice the true line sensitivity. The drift bench
at fast, which stepped to 1.32 V before its 27 C figure, read -0.42% where a fresh run gives -0.40%. Each supply
and temperature point now starts from its own supply ramp and is measured over two periods from 130 us, where
the period is within 0.01% of its final value at every corner. Only the code is changed within a run. A code
step settles faster, but not at once: after a step from code 0 to 127 at fast the first period ran 0.13% short
and the third 0.007%, a time constant of about 10 us, so every bench waits 30 us after a code change before it
measures. Runs: development decks at tt with the supply stepped at 200 us and at fast with the code stepped at
200 us, and bench ``drift`` at fast.

Ramp node leakage at the fast corner on a low supply
----------------------------------------------------

At the crossing of ff, bcs R and C and 70 C with a 1.08 V supply, the ramp node lost a net 72.3 pA against its
40 pA budget, where the fast corner at 1.32 V reads -9.2 pA. The off reset and steering stacks leak out of the
node, and the gate leakage of the on steering and swap switches, whose gates are driven to VDD, flows into it.
The two nearly cancel at 1.32 V, and at 1.08 V the gate leakage falls. With only the two switch gates raised to
1.32 V the node reads -8.8 pA again. The core is not changed yet, and the case is on the pending list. Runs:
``make crossings`` at e7c069b, and an operating-point deck made from its ``core_leak`` deck, which is not kept.

Wide lines shielded by their own copy
-------------------------------------

The wide-metal spacing check first measured the space from each metal layer to its wide part with KLayout's
separation check, as the kit's deck does. With shielding on, the wide part's copy of a line shields the
line's own edge, so a 0.21 um gap between two 0.31 um Metal1 lines was not flagged, while the same gap beside
a 0.2 um line was. The check now runs without KLayout's shielding and drops each gap whose space between the
two edges holds metal. Runs: ``tests/test_check_rules.py``, and the same two cases through a short KLayout
DRC script with the statements of the kit's deck, which gave 0 and 1 pairs and is not kept.

Implant gaps between resistor legs
----------------------------------

The first drawing placed the rppd legs at a 1 um pitch as separate PCells. Each leg carries its own pSD, EXTBlock
and SalBlock, and the gaps between them (0.1 to 0.14 um) broke pSD.b, EXTB.b, EXTB.c and Sal.b, with several
hundred markers. The three layers are now drawn as one fill over all 50 legs, which keeps the pitch and leaves the
legs' bodies and contacts as the PCell draws them. Runs: ``signoff run signoff/trimosc_core.toml --only drc`` on
the first drawing.

Comparator slowed by its own wiring
-----------------------------------

The first drawing wired every comparator net on parallel Metal2 tracks in four channels joined by Metal3 risers
at one end of the rows. The extracted core oscillated at 28.92 kHz at typical against 34.03 kHz on the schematic,
and each trip lay 49 mV beyond Vref, because the slow nodes of the output chain coupled to each other along their
tracks (28.6 fF between drive and drive2, 22.1 fF between buffer and drive, 15.0 fF between comp_out and
drive2). The comparator is now drawn as a PMOS row and an NMOS row that face one shared channel, each inverter's
devices above each other, with the tracks packed into that channel and no riser inside the comparator. Buffer,
drive and drive2 now carry 3 to 4 fF in all, and the trip lies 9 to 10 mV beyond Vref (4.7 mV on the schematic).
Runs: bench ``period`` at tt on each extracted drawing.

Comparator delay and line sensitivity on the drawn core
-------------------------------------------------------

The comparator's delay from the crossing to its rising edge is 459.5 ns on the drawn core at typical, against
226.7 ns on the schematic, because the wiring adds 3 to 8 fF on nodes that carry 20 to 75 nA (tail 8.5 fF,
mirror 7.0 fF, stage1 5.7 fF, stage2 4.6 fF). At the slow corner the delay of the two decisions fell by 13.5 ns
and 26 ns between 1.08 and 1.32 V, and the line sensitivity rose from 0.713%/V on the schematic to 1.094%/V,
over its 1%/V row. The comparator alone, on a fixed 25 nA bias and with the extracted loads added, moved by
only 2 to 5 ns. The cause was the reference: every bias current rose by 5.3% from 1.08 to 1.32 V at slow (4.6%
at typical), because the drain of the beta multiplier's M2 followed the supply and DIBL changed its current.
The ratio of the currents, which sets the period, moved by only 0.03%, so the schematic hid it, but the
comparator's delay follows the absolute current. A cascode on M2 (XM2C, gate on the cascode line vcn) brings the
change to 0.58% at slow, 0.53% at typical and 0.86% at fast. The core's resistor was shortened from 3035 um to
2621 um a leg to keep I_thr at 79 nA at typical, and a second start-up injector (XS4) lifts vcn, because XM2C
holds the core off while vcn is at ground. Self-cascoded core devices were tried first and reached only 4.2%.
The line sensitivity on the drawn core is now 0.59%/V at slow, 0.14%/V at typical and 0.23%/V at fast. The
delay itself stays over its 300 ns row and is on the pending list. Runs: benches ``period`` at tt with and
without ``--schematic``, ``line`` at tt, slow and fast before and after the change, development decks at slow
that probed the comparator's nodes at 1.08 and 1.32 V, a development deck of the comparator alone, and a
development deck of the reference with the DAC whose supply ramped from 1.08 to 1.32 V over 400 us.

Vref coupled to the ramping nodes
---------------------------------

With the filter units in the middle row of the capacitor array and their lanes beside the C1 and C2 lanes, the
extracted Vref node coupled 4.2 fF to c1, 3.4 fF to c2, 1.6 fF to ramp and 1.2 fF to inp. Each ramp then lifted
Vref before its decision, and ``vref_trip_error_pct`` read 0.139% at typical against its limit of 0.1%. The filter
units are now two corner units of the dummy ring, which face C1 and C2 only across a corner, the threshold resistor
is placed on the array's far side from the switch lanes, and the Vref track lies at the outer edge of the switch
channel beside VSS, with each comparator input beside only VSS or its own capacitor. Every coupling from Vref to a
ramping node is now below 0.25 fF, and the row reads 0.085% (0.027% on the schematic). Runs: bench ``period`` at
tt on each extracted drawing, and with ``--schematic``.

Comparator supply shift after the split input pair
--------------------------------------------------

The drawn comparator has its input pair and its mirror as two half-width devices a side, drawn ABBA between
dummies. In the comparator bench on the schematic this moved the delay change between 1.08 and 1.32 V at fast
from 6.9 ns to 8.2 ns, over its 8 ns share of the t_d budget, while it fell at typical (0.94 ns to 0.38 ns). The
narrow-width shift of the half-width devices is the likely cause, as it was for the DAC units, but it has not
been separated yet. Full-width halves would remove it and change the drawn comparator, so the row is on the
pending list. The whole circuit's line sensitivity at fast is 0.23%/V on the drawn core. Runs: bench
``comp_delay`` at tt before and after the split, and CI run 1 at c8f853b for the fast corner.

Model's DAC taken as a plain sum
--------------------------------

The first model added its thirteen DAC sources, each measured alone from code 64, and ran 0.30% fast at code 127
while codes 0 to 96 agreed within 0.04%. Operating points of the bias with the DAC showed the cause: at code 127
the ramp current is 0.28% below the sum of the six pull bits, and at code 0 it is 0.036% above the push sum. The
pull units reach ramp_in through one NMOS mirror whose diode moves about 100 mV over the pull range, so its gain
falls as the pulled current grows. The model now bends each side's sum by its own curvature (sum - curve·sum²),
which the model bench fits from codes 0 and 127. The operating points at codes 16 and 112, which the fit does
not use, then agree within 0.004%, and code 127 within 0.03%. Runs: bench ``model`` at tt before and after the
fix, and a copy of its bias deck with codes 0, 16, 112 and 127 added.

Whole-circuit code steps measured too early
-------------------------------------------

The model bench first measured each stepped code 20 us after the step. A deck that stepped from code 96 to
127 and then kept measuring showed the first period 0.023% slow and the later ones equal within 0.001%. A code
measured after a step that was itself unsettled read up to 0.06% slow. The bench now waits 30 us, as the trim
bench does. Runs: a copy of the bench's whole-circuit deck at tt with five periods after the step.

Edge wait restarting the transient
----------------------------------

The model bench's first cut waited for its edges with a loop that called ``run`` on every pass instead of the
first, so each check restarted the transient from time zero. The whole-circuit deck took 8 CPU-minutes before
it was stopped. The loop now runs once and resumes afterwards, as the trim bench's does. Run: bench ``model`` at
tt, stopped.

Synthesis with no clock period
------------------------------

The first flow run synthesised the trim logic with ABC reading a clock period of 0 ps, because the constraint
file gives the periods through Tcl variables that the flow's period reader does not evaluate. ABC then sized for
speed on every path. The configuration now sets ``ABC_CLOCK_PERIOD_IN_PS`` and ``ABC_AREA``. Run: ``flow/run.sh``
by hand before the fix.

Power bench past its time-out
-----------------------------

With the trim logic's cells on transistors, the first power bench ran into signoff's 30-minute limit with the
default sparse solver, because every one of the logic's 383 cells is evaluated at every time step of the
oscillator. KLU saved about 20%, which left 1297 CPU-s at typical (0.570 uW), and the limit was raised to 60
minutes. The bench now measures its power over one period from 100 us instead of two from 130 us, because an
average current needs only 1% settling, and takes 853 CPU-s (0.573 uW). Runs: bench ``power`` at tt before and
after each change.

Supply-dip states that no dip reaches
-------------------------------------

The first ``bias_dip`` row timed recovery from states set by hand with the supply up: the core off with the
start-up sense node charged to VDD, and the DAC line off with its kick node charged. Those states gave over
200 us at tt and slow. A real dip never leaves them, because both arming nodes follow the supply down. The sense
node discharges backwards through XS1, whose gate sits near ground while the supply is low, and the kick node
through XMKICKL in the same way. At the start of every return edge the sense node was within 22 mV of the dipped
supply and the kick node within 50 mV, and the start-up leg injected again (I_thr peaked at 2.9 uA at tt). The
bench now dips the supply itself, from the corner's supply to 0.3, 0.5 and 0.7 V for 2 us at code 0 and for
20 us at code 127, with 100 ns edges through 10 ohm, and times the return to within 5% of working. The slowest
dip, 20 us to 0.3 V at code 127, recovers in 65.6, 39.1 and 60.6 us at tt, slow and fast. Runs: bench
``bias_states`` at each corner before (6204505) and after (0661c06).

The first cut of that bench added the two currents' outside flags, so a point where both were outside counted
twice, and it read 120 us at tt where the slowest dip takes 65.6 us. A code step inside a dip's window also
made that dip read 200 us. The flags are now compared with zero, and each window ends at the code step. Runs:
bench ``bias_states`` at tt on the first cut.

Split power bench stopped on the supply node
--------------------------------------------

The power bench now runs the oscillator and the idle trim logic as two parts of one deck, the logic clocked at
the oscillator's measured period. Its first cut ramped the logic's supply and released reset at 20 us, as the
joined bench had done. It stopped with "timestep too small" on vdd at 55 us, at the logic's second clock edge,
after 6 CPU-minutes. A copy of the logic's part showed why it was slow: every time step of the 383 cells costs
about 0.16 s. The logic's part now starts from its operating point at full supply, releases reset at 1 us and
measures one clock period between falling edges after one rising edge. It passes, and reads 55.9 nA (54.6 nA
in the joined bench). What made the first cut stop was not isolated. Runs: bench ``power`` at tt before and
after, and copies of its logic part run alone with ngspice.

Comparator delay on the drawn core
----------------------------------

The comparator's delay in the whole circuit doubled on the drawn core (463, 475 and 342 ns at tt, slow and fast
against about 227 ns on the schematic), because stage1, stage2, the buffer and the drive node ran down one long
wiring channel. A one-copy comparator bench with the extracted capacitances added priced stage1 at about 18 ns a
femtofarad and stage2 at about 6 ns, with the mirror and the tail nearly free. Three attempts were made.

1. The buffer stage was removed and the starved inverter fed from stage2, with the inn half of the pair driving
   stage1 to keep the output's sense. The delay fell to 378 ns at tt and 407.5 ns at slow.
2. Stage2's NMOS and the clamp were drawn between the mirror's inner halves. The delay fell to 343.8 ns at tt,
   but stage1's wiring only went from 5.77 to 4.62 fF, because it still bridges the 8 um between the rows.
3. The buffer's 18 nA went to the tail (93 nA), stage2's NMOS shrank to 0.3u/0.6u and the channel's pitch to
   0.7 um. The delay is 298.4, 339.1 and 177.6 ns at tt, slow and fast, and t_d is 399, 410 and 304 ns against
   450 ns.

The slow corner still misses 300 ns. Stage1 would need about 2.5 fF, which means drawing the input pair directly
over its mirror. Runs: bench ``period`` at each corner at 6204505 and e83b92c, and a one-copy comparator deck.

Comparator supply shift after the buffer was removed
----------------------------------------------------

Without the buffer, stage2 swings to VDD, so its fall to the starved inverter's VSS-referred trip grows with the
supply, and the comparator bench's delay change from 1.08 to 1.32 V rose from 8.2 to 12.86 ns at fast (the slow
rising ramp, 107 to 120 ns). Putting the two-diode knee clamp back on stage2 held the starved inverter's PMOS on,
which drew 180.7 nA at fast and stopped the comparator switching. A stage2 pull-up of 43 nA brought the shift to
about 7.9 ns but the rising delay at tt to about 351 ns. The shift stays unmet at fast. The whole circuit's line
row reads 0.070 %/V there, and t_d changes by 2.8 ns over the supply range. Runs: bench ``comp_delay`` at each
corner at e83b92c and on the two variants.

Drawn comparator faults
-----------------------

Three layout faults were met while the comparator was redrawn. A clamp whose gate was tied across the mirror's
drop shorted stage1 to the mirror in LVS, and the clamp is now drawn as mirror, stage1, stage1. One PMOS of the
current-source well lay more than 20 um from an NWell tie (DRC rule LU.a), and a second ntap was added. The
stage1 and stage2 tracks met in the channel, and stage2's track now runs below stage1's. Runs: ``signoff run
signoff/trimosc_core.toml`` before each fix.

Vref replica in the ratio of the currents
-----------------------------------------

At ff, bcs, 70 C and 1.08 V the ramp node's net leakage was +74.4 pA against 40 pA, because the gate current of
the on 0.3u swap switches rises from 4.6 to 20.8 pA each between 1.08 and 1.32 V. A replica on Vref in the ratio
I_thr/I_ramp of 2 would have put Vref's own leakage near 150 to 180 pA at that crossing, against its ±40 pA row.
The capacitor-side swap switches are now 0.15u wide (1.0 to 4.0 pA each), which halves the ramp node's change
over the supply. Four gate-only devices on Vref make its change about 1.1 times the ramp node's, the most that
Vref's row allows, and five off 0.15u/2u PMOS devices from VDD (about 15 pA each at ff and 70 C) centre both
nodes. The ramp node reads +24.5 pA and Vref +20.8 pA at the crossing. The ramp node's wiring grew from 3.25 to
6.87 fF, about 0.2% of frequency. Runs: ``signoff sim crossings/trimosc_crossings.toml core_leak --corner
fast_hot_low`` at 6204505 and e83b92c.

Trim logic growth from the eighth window
----------------------------------------

The first cut of the eighth window and the verdict flops took the trim logic from 383 to 572 cells. Taking the
counts' offsets from the low bits of the count, keeping the probe as a multiplexer and dropping the result
register brought it to 533. The idle logic then draws 69.5 nA at typical against its 40 nA share, and the power
row holds at 0.584 uW. Runs: ``make logic-netlist`` and bench ``power`` at tt at 875e23b.

Comparator delay with no crossing
---------------------------------

The period bench took the comparator's delay from C1 crossing Vref to the comparator's edge. With the faster
comparator, 5 of the 16 mismatch samples at typical decide before C1 reaches Vref, because their offset (as low as
-3.9 mV at the decision) exceeds the overdrive that the delay gives, so C1 is reset without ever crossing Vref.
The measurement found nothing, and the sign-off took no figure from those runs, so the spread and offset rows
were not measured in CI run 4. The crossing is now extrapolated along the ramp's last microsecond before the
decision, which gives a delay for every sample. Runs: CI run 4 at 2a22661, and ``signoff sim
signoff/trimosc.toml period --corner tt --samples 16`` at 5fa3fde.

DAC pull path following the supply
-----------------------------------

With ff transistors, wcs passives and 70 C (crossing ``ff_high_rc``) the trim search lands on code 98, on the pull
side, and the line sensitivity there was 1.216%/V against 1%/V. No bench had held a pull-side code on ff devices.
The PMOS pull units and the offset drained into the turnaround mirror's diode at about 0.25 V, so their Vds moved
with the whole supply, and the mirror's output drain sat at ramp_in, which follows VDD while the diode does not.
From 1.08 to 1.32 V, I_ramp/I_thr rose by 0.275% at code 98 and 0.396% at code 127 at that crossing, against
-0.05% at code 0. The pull units and the offset now drain into pull_sum, which a PMOS cascode holds a fixed drop
below VDD, and both sides of the mirror are self-cascodes. The ratio's change at code 98 fell to 0.107%, and the
line sensitivity at the crossing to 0.54%/V at code 100, which the search now finds there.

The first cut gave the cascode's gate to ramp_in. It met the line row, but the units kept only 0.1 V at slow and
1.08 V, a 20u cascode of 40 fingers leaked enough into mirror_in to move code 0 by 0.1% over the supply at fast,
and the DAC bench's operating points failed to converge at 2 of 128 codes at typical and up to 38 in its mismatch
samples. The cascode's gate is now a long PMOS diode fed by an NMOS copy of the pulled current, which converges at
every code and gives the units a drop of 0.13 V at slow and 0.27 V at typical at every code. Runs: ``signoff sim
crossings/trimosc_crossings.toml line --corner ff_high_rc`` with ``line_code`` at 98 on 2d607fb (before) and at
100 on 9788a9a (after), bench ``dac`` on the first cut, and development decks of the bias with the DAC at codes 0,
25, 64, 98 and 127 at 1.08 and 1.32 V.
