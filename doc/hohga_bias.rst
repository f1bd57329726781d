hohga_bias
==========

The cell ``hohga_bias`` will give Q1 its current. Holding L at 5 nH at a constant IC2 needs IC1 to
rise about as T^2.30 from -40 to 85 C (doc/corners.rst, fitted over the tt points of the
rc-extracted core), with a magnitude that does not follow a resistor's sheet corner. The cell is
drawn in xschem (doc/hohga_bias.svg, ``make svg-bias``) but not laid out or placed in the core
yet. This note records the choice of its law, from a study run on kit devices, and the cell with
its bench.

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

The reference
-------------

``xschem/hohga_bias.sch`` draws the reference with kit devices as the cell
``hohga_bias VDD VSS IBIAS OUT``, and ``tclsh benches/bias_cell.tcl`` runs its netlist (``make
netlists`` writes it) with OUT held at 0.82 V, where it will sink Q1's emitter current from B2,
and a 20 uA IBIAS sink. It computes
I_out = 36 IBIAS I_P/I_N with I_P = dVBE/R and I_N = VBE/(5 R) - I_P, so k = 5, set by the ratio
of two strings of one rppd unit (4 and 20 units).

* A delta-VBE cell of one unit npn13G2 against eight unit instances gives I_P. NMOS cascodes
  hold every npn collector about one VBE above its emitter, because the kit models avalanche,
  which at 2 V adds a few percent to a collector current and more when hot. That is also why k
  moves from the study's 4.54 to about 4.9 (5 costs 0.2%).
* A unit npn at IBIAS with an NMOS follower across the 20-unit string gives I_C = VBE/(5 R), and
  a PMOS mirror takes I_P from it, so that its diode carries I_N.
* A translinear divider of four junctions, each eight unit instances, gives IBIAS I_P/I_N, which
  a PMOS 1:1 and an NMOS 1:36 mirror turn into the output sink. Two 1 pF capacitors hold the loops
  stable (they ring at 0.1 pF and settle at 0.2 pF in transient kicks; no loop-gain analysis was
  made).
* A start-up senses the I_P sink's gate and kicks the PTAT mirror until it conducts; without the
  kick the cell stays at zero current on both ramps.

From that run:

.. list-table::
   :header-rows: 1

   * - T, C
     - I_out, uA
     - best-scaled T^2.30, uA
     - error
   * - -40
     - 252.5
     - 245.1
     - +3.0%
   * - -10
     - 317.5
     - 323.8
     - -2.0%
   * - 27
     - 422.1
     - 438.2
     - -3.7%
   * - 55
     - 528.0
     - 538.0
     - -1.9%
   * - 85
     - 682.2
     - 657.9
     - +3.7%

The worst error is 3.7% (the fitted exponent 2.297). At 27 C the output moves -0.15% at 3.0 V and
+0.12% at 3.6 V, and 0.03% between res_wcs and res_bcs. A VDD ramp of 1 us and of 10 ms both end
within 0.01% of the DC value. The cell draws 134 to 157 uA from VDD besides its output, the
20 uA of IBIAS included, and its IBIAS diode (8 um / 4 um) sits 1.48 to 1.55 V below VDD.

Mismatch is the open point. Over 30 samples at tt and 27 C (``.option seed`` 1 to 30) the output
has a mean of 423.8 uA and a sigma of 11.3%, from 353 to 539 uA. Switching the mismatch on one
group at a time gives 7.5% from the single unit of the 1:8 pair, 3.0% from the eight, about 3.6%
from each divider junction, 1.2% from the MOS and under 1% from the rest. The kit gives every
npn13G2 instance a 10% area sigma whatever its Nx, so only more unit instances help: by scaling,
4 against 32 and 16 units per junction would bring it to about 6 to 7%, which is not simulated.
The HBT corners move the output by -2.0% and +1.5% at 27 C.

Open
----

The cell's common-centroid layout, its own [[cell]] in sign-off, its place in the core (the core's own
IBIAS diode MREF would share the 20 uA with the reference's diode, so one of them must go), the
fault that removes its start-up, the C1 feed and shunt, the supply budget at slow_hot and code 31,
a mismatch row of our own and L over temperature with the cell in place are not built yet. The start-up bench and its rows exist
already (doc/hohga_core.rst, Start-up); they hold on today's core, whose currents are copies of
IBIAS.
