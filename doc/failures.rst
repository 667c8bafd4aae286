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
stopped, with or without local decoupling. Trapezoidal integration at the same reltol runs at all three corners
and gives the same delays as gear where both run, so the bench uses it.
