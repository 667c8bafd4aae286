Design failures
===============

Each failure met while the circuit was built is kept here with its cause and its fix, newest last.

Trim search pinned to 1.2 V
---------------------------

The command bench of the trim search wrote its own ``.param vdd=1.2`` after the corner header, and the last
definition of a parameter wins in ngspice. Every corner would have been trimmed at 1.2 V. The line was found by
reading the deck before the first run and was removed, so the corner's supply from the header now holds.

Phase generator stopped at its input edge
-----------------------------------------

``phase_delay`` stopped with "timestep too small" on the supply node at the slow and fast corners, at the
instant the Schmitt trigger regenerates. Gear integration with reltol 1e-4, as the kit notes suggest, still
stopped, with or without local decoupling. Trapezoidal integration ran at all three corners at first, but stopped again once a hold
capacitor was changed. The cause is the tolerances, not the method: the default abstol (1 pA) and chgtol
(10 fC) are far above the currents and charges of these nanoampere nodes. Every transient deck now uses gear with
reltol 1e-4, abstol 1e-14 and chgtol 1e-17, which runs the phase bench and the whole oscillator at every corner.
The same run at default tolerances differed in frequency by 0.09%, which is a further reason to keep them.

Thin-oxide gate leakage in the bias mirrors
-------------------------------------------

Thin-oxide gates leak about 0.26 pA/um2 at typical and 1.9 pA/um2 at fast, 70 C. The first bias mirrors, with
hundreds of um2 on each diode node, lost percents of their current to it. A first fix used thick-oxide PMOS, which
the specification's device set does not allow. The mirrors are now thin-oxide at 2.5 nA a 1u x 20u finger, and the
ramp diode carries extra gate area so that both mirrors lose the same fraction (0.22% at typical, 0.43% at fast,
70 C). The ratio I_thr/I_ramp then moves 0.003% from 0 to 70 C.

Start-up assist clamping ramp_in
--------------------------------

The slew-assist detector on ramp_in had a one-finger sense device. At fast and low codes its sink outweighed the
sense current and the assist clamped ramp_in, so code 0 gave 47.1 nA instead of 41.6 nA. Three-finger sense
devices keep the detector released at every code.

Binary weights by width alone
-----------------------------

With each DAC weight drawn as one wide finger, bit 0 came out 30% low on the NMOS side and 39% high on the PMOS side
(DNL up to 2.8 LSB), because of the kit's narrow-width shift. Each weight is now one device with one unit-width
finger per unit of weight, so the shift cancels in every ratio. The comparator's tail met the same effect (a 2u
device gave 16% more than two 1u units, a 6 mV offset) and uses repeated unit devices.

Comparator output slewing into a supply-referred threshold
----------------------------------------------------------

The first comparator's 25 nA second stage slewed its output node to an inverter threshold at VDD/2, which moved
t_d by 15 to 20 ns between 1.08 and 1.32 V. The second stage's levels are now held against VSS by NMOS diodes and
read by an NMOS threshold stage. A push-pull second stage was tried first and gave microsecond delays, because its
drive node had so much gain that it sat at a rail.

Operating point of the bias and DAC
-----------------------------------

The DC operating point of the self-biased reference with the DAC has more than one solution. At typical it lands
at 130 to 150 nA at codes 64 and 65, and a second operating point in the same deck put Vref at 1.13 V. Benches
therefore take the DAC's currents and every supply current from transients.

Sweep decks losing their figures
--------------------------------

The drift, line and start-up decks computed figures in one transient's plot and used them after the next
``reset`` and ``run``, where that plot is no longer current, so ngspice reported "temp equals what?" and
missing vectors. Each figure that outlives its run is now kept as a control variable (``set``) right after its
measurement.

Vref leakage through the input swap
-----------------------------------

In every phase one off swap switch holds Vref (or the comparator input tied to it) against the capacitor held at
ground. With single devices the Vref node lost 129 pA at fast, 70 C, against the 40 pA budget. Each swap switch is
now three minimum devices in series, and ``core_leak`` reads 11 pA there.
