hohga_bias
==========

The cell ``hohga_bias`` will give Q1 its current. Holding L at 5 nH at a constant IC2 needs IC1 to
rise about as T^2.30 from -40 to 85 C (doc/corners.rst, fitted over the tt points of the
rc-extracted core), with a magnitude that does not follow a resistor's sheet corner. The cell is
not built yet. This note records the choice of its law, from a study run on kit devices.

The IC1 law
-----------

``tclsh benches/bias_study.tcl rhigh`` simulates a delta-VBE cell at tt: one unit npn13G2 against
eight unit devices in parallel, held at equal currents by a PMOS mirror, with an rhigh resistor
in the emitter of the eight, and beside it one unit npn at the 20 uA of IBIAS. It reads the
delta-VBE across the resistor, the cell's current and the unit's VBE at IBIAS at five
temperatures and at the res_wcs and res_bcs corners at 27 C.

Two laws are compared. The plain delta-VBE current dVBE/R follows the resistor. The second law,
I = IBIAS dVBE/(VBE - k dVBE), with the VBE of a unit device at IBIAS, takes the same kind of
resistor in both currents of a ratio, so the sheet resistance cancels and the magnitude is set
by IBIAS. The numerator rises with T, and the denominator falls faster than VBE alone does, so
the law steepens with k. The study scans k for the smallest worst error against T^2.30, each
curve scaled to its best fit.

.. list-table::
   :header-rows: 1

   * - figure
     - dVBE/R over rhigh
     - IBIAS dVBE/(VBE - k dVBE), k = 4.54
   * - rise from -40 to 85 C
     - 2.15:1 (about T^1.79)
     - 2.68:1 (T^2.30 needs 2.68:1)
   * - worst error against T^2.30 from -40 to 85 C
     - not held (the law is too flat)
     - 3.6%
   * - res_wcs against res_bcs at 27 C
     - 0.810 and 1.311 of typical (1.62:1)
     - 1.003 and 0.996 of typical (0.7%)

The plain delta-VBE cell over rhigh is about T^1.79 and moves 1.62:1 with rhigh's sheet corner,
which the kit pairs with the slow HBT, the wrong way for L. The second law stays within the 5%
of T^2.30 and the 3% over the resistor corners that the bias cell is held to, on this study. It needs a translinear divider (IBIAS times one
current over another) and a subtraction of k times the delta-VBE current from a VBE current. In
the study that arithmetic is done on the simulated voltages, not by devices, so the figures
above hold the devices' own laws and not yet the divider's errors, its mismatch or its start-up.

Today's core takes IC1 as a fixed copy of IBIAS, so L follows temperature: at tt and 3.3 V, L at
500 MHz on the rc-extracted core goes from 3.54 nH at -40 C through 4.90 nH at 27 C to 6.37 nH
at 85 C (doc/datasheet.md, ``make datasheet-ngspice``), -28% and +30% against the 10% that the
bias cell must hold.

Open
----

The cell itself, its layout, its start-up and the fault that removes it, the C1 feed and shunt,
the supply budget at slow_hot and code 31, the spread over 30 mismatch samples and L over
temperature with the cell in place are not built yet. The start-up bench and its rows exist
already (doc/hohga_core.rst, Start-up); they hold on today's core, whose currents are copies of
IBIAS.
