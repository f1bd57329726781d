hohga_bias
==========

The cell ``hohga_bias`` gives Q1 its current and holds Q1's collector. Holding L at 5 nH at a
constant IC2 needs IC1 to rise about as T^2.30 from -40 to 85 C (doc/corners.rst, fitted over the
tt points of the rc-extracted core), with a magnitude that does not follow a resistor's sheet
corner. The cell makes a reference current with that law, hands it to the core as two gate
lines (NG for Q1's emitter sink M_e1, PG for the C1 feed M_feed), and holds C1 with a shunt
under a gate loop. It is drawn in xschem (doc/hohga_bias.svg, ``make svg-bias``), laid out by
``layout/hohga_bias.py`` and placed in hohga_core as the instance Xbias.

.. list-table::
   :header-rows: 1

   * - port
     - net in the core
     - use
   * - VDD, VSS
     - VDD, VSS
     - supply
   * - IBIAS
     - IB1
     - 20 uA drawn out of the cell by the core's MNB, a copy of the chip's IBIAS
   * - NG
     - NG
     - gate line of M_e1, one 4 um / 2 um finger per copy of the law current
   * - PG
     - PG
     - gate line of M_feed, one 8 um / 2 um finger per copy of the law current
   * - C1
     - C1
     - Q1's collector: the shunt, its gate loop and 8 pF to VSS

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
of T^2.30 and the 3% over the resistor corners that the cell is held to. The study does the
divider's arithmetic on simulated voltages; the cell below does it with devices.

The reference
-------------

The cell computes I_lo = IBIAS I_P/I_N with I_P = dVBE/R and I_N = VBE/(5 R) - I_P, so k = 5, set
by the ratio of two strings of one rppd unit (4 and 20 units).

* A delta-VBE cell of 8 unit npn13G2 against 64 gives I_P. The 72 devices form one array with the
  eight units at its centre. NMOS cascodes hold every npn collector about one VBE above its
  emitter, because the kit models avalanche, which at 2 V adds a few percent to a collector
  current and more when hot. That is also why k moves from the study's 4.54 to about 4.9 (5
  costs 0.2%).
* A unit npn at IBIAS with an NMOS follower across the 20-unit string gives I_C = VBE/(5 R), and
  a PMOS mirror takes I_P from it, so that its diode carries I_N.
* A translinear loop of four junctions, each 32 unit instances in one common-centroid array of
  128, gives IBIAS I_P/I_N into the PMOS diode on PG, and a PMOS copy puts it into the NMOS diode
  on NG. Two 1 pF capacitors hold the loops stable (they ring at 0.1 pF and settle at 0.2 pF in
  transient kicks; no loop-gain analysis was made).
* A start-up senses the I_P sink's gate and kicks the PTAT mirror until it conducts. Without the
  kick the cell stays at zero current (the fault ``startup_kick_removed``).

Every finger of M_e1 and M_feed is one copy of I_lo, 11.7 uA at tt and 27 C. M_e1 has 31 fingers
and M_feed 34, so the feed carries 9.7% more than Q1 takes, which the shunt sinks.

``tclsh benches/bias_cell.tcl split`` runs the netlist of ``xschem/hohga_bias.sch`` with NG into a
31-finger M_e1 whose drain is held at 0.82 V (where it sinks Q1's emitter current from B2), PG into
a 34-finger M_feed, C1 held at 1.8 V and a 20 uA IBIAS sink. On commit 8b1df99:

.. list-table::
   :header-rows: 1

   * - T, C
     - I_out, uA
     - best-scaled T^2.30, uA
     - error
   * - -40
     - 217.2
     - 210.3
     - +3.3%
   * - -10
     - 272.9
     - 277.9
     - -1.8%
   * - 27
     - 362.5
     - 376.0
     - -3.6%
   * - 55
     - 453.1
     - 461.6
     - -1.8%
   * - 85
     - 584.9
     - 564.5
     - +3.6%

The worst error is 3.60% (the fitted exponent 2.289). At 27 C the output moves -0.18% at 3.0 V and
+0.16% at 3.6 V, and 0.02% between res_wcs and res_bcs. A VDD ramp of 1 us and of 10 ms both end
within 0.01% of the DC value. With the larger HBT arrays of the mismatch section below, the same
bench on commit db6da7f gives 217.0, 362.2 and 584.4 uA at -40, 27 and 85 C, a worst error of
3.59% (exponent 2.289), the same supply and resistor-corner figures, and both ramps within 0.01%.

Magic extracts no resistance in the wires to an npn13G2, so the cell's straps are estimated from
the drawing. Each collector and base rises through a column of Via1, a Metal2 pad of about two
squares, one Via2 and a Metal3 pin of two squares, about 10 ohm with the kit's extraction values
(9 ohm a Via1 or Via2 cut, 88 mohm a square of Metal2 and Metal3), and each emitter through a
column of Via2 over its 1.4 um bar, about 2.5 ohm. The largest current in any HBT of the cell is
the replica's, under 40 uA, so no strap drops more than 0.4 mV; a unit of the translinear
junctions carries about 1.3 uA and drops about 13 uV, under 0.1% of its current.

Mismatch
--------

The kit gives every npn13G2 instance a 10% area sigma whatever its Nx, so only more unit
instances help. A first cell with one unit against eight and eight instances per divider junction
gave a sigma of 11.3% over 30 samples, 7.5% of it from the single unit. With 4 against 32 and 16
per junction the bench on commit 8b1df99 gave 7.54%, 3.42% of it from the four units, and the
extracted cell missed the row below (0.0897 in the sign-off run of commit 146d362). The cell now
has 8 against 64 and 32 per junction, and ``tclsh benches/bias_cell.tcl split`` on commit db6da7f
gives a mean of 365.7 uA and a sigma of 4.28% (325.4 to 397.0 uA). Switching the mismatch on one
group at a time:

.. list-table::
   :header-rows: 1

   * - group
     - sigma
   * - delta-VBE units (8)
     - 2.88%
   * - delta-VBE eight (64)
     - 0.93%
   * - divider junctions (32 each)
     - 1.85%, 1.85%, 1.67%, 1.67%
   * - MOS
     - 1.98%
   * - VBE npn, rail npn, rppd
     - 0.70%, 0.27%, 0.48%

The groups add up to about 5.1% in quadrature and the whole cell gives 4.3%; with 30 samples a
sigma is known to about 13%. I_N is a difference of two currents, so a draw that raises I_P also
lowers I_N; the worst sample is now 11.0% from the mean, against 22% with the smaller arrays.

L moves about 0.49 times as IC1 (the schematic at tt with M_e1 at 19, 21 and 23 fingers gave
4.764, 4.512 and 4.339 nH), so 4.3% of IC1 is about 2.1% of L, beside 2.7% from Q2's own area
mismatch (design review, finding 21). A die at 3 sigma must stay inside the 4 to 6 nH band after
the trim, which the trim cannot correct per die, with the law's 3.6% (1.8% of L) and half a trim
step beside it: that allows 10% of IC1, and the row ``bias_spread`` holds the sigma over the mean
to 8% over 30 samples, to leave room for the extraction. ``signoff sim signoff/hohga.toml bias
--schematic`` on commit db6da7f gives 0.0428 and the same bench on the extracted cell 0.0427, so
the row is met on both. The draws differ between the two netlists.

C1 feed and clamp
-----------------

M_feed puts IC1's copy plus 9.7% into C1. The shunt nshunt (5 fingers of 10 um / 1 um) takes what
Q1 leaves, and its gate comes from the diode nshunt_diode, which the sense device msense feeds.
msense has its source and well on C1 and its gate on rep_gate, the gate of mrep_shift, whose
source and well sit on rep_top. The two PMOS therefore conduct alike when C1 stands at rep_top,
and any excess current in C1 lifts C1 until msense passes it, six times over, into the shunt.
rep_top is a replica of V(B1): two unit npn diodes (qrep_upper, qrep_lower) on two copies of the
law current, so that their VBEs follow Q1's and Q2's, plus 10 uA of an IBIAS copy through 11 rppd
units (about 0.29 V), which makes up for the replicas' lower current density and leaves C1 about
0.15 V above B1. The shunt's standing current is the feed's margin, about 40 uA at tt. cc1 (73 um
square, 8 pF) holds C1 at RF and is also the loop's dominant pole.

The supply bench on the schematic of commit 8b1df99 (``signoff sim signoff/hohga.toml supply
--schematic``) gives these operating points:

.. list-table::
   :header-rows: 1

   * - corner
     - V(C1) - V(B1), V
     - VCE1, V
     - highest VCE of any HBT, V
   * - tt, -40 C
     - 0.180
     - 1.054
     - 1.246 (Q2)
   * - tt, 27 C
     - 0.156
     - 0.990
     - 1.022 (Q2)
   * - tt, 85 C
     - 0.153
     - 0.958
     - 0.958 (Q1)
   * - slow_cold
     - 0.188
     - 1.070
     - 1.197 (Q2)
   * - slow_hot
     - 0.155
     - 0.971
     - 0.971 (Q1)
   * - fast_cold
     - 0.164
     - 1.033
     - 1.299 (Q2)
   * - fast_hot
     - 0.128
     - 0.922
     - 0.922 (Q1)

C1 presents 199 ohm at 100 MHz at tt, falling above (``tclsh benches/clamp.tcl`` on the schematic
netlist). The rows ``vcb1`` (V(C1) - V(B1) at least 0) and ``c1_rf`` (at most 250 ohm from
100 MHz to 2 GHz) hold these in sign-off on the extracted core. The run of commit 146d362 gives
V(C1) - V(B1) from 0.151 V (fast_hot) to 0.208 V (slow_cold), C1 at 180 to 220 ohm at 100 MHz, and
the highest VCE of any HBT 1.263 V (fast_cold).

The IC1 array of the DAC will dump its off bits into C1, so that the feed is the whole IC1
branch; M_feed then grows by the array's full scale.

L over temperature
------------------

With the cell in place, ``signoff sim signoff/hohga.toml ac --corner tt --schematic --at
temp=-40,-10,27,55,85`` on commit 8b1df99 gives L at 500 MHz of 4.484, 4.518, 4.505, 4.445 and
4.329 nH, so L stays within -3.9% and +0.3% of its 27 C value, against 10%. On commit 7c1a3fb,
with the larger arrays, it gives 4.486, 4.520, 4.507, 4.447 and 4.332 nH (-3.9% and +0.3%). The same core with
IC1 a fixed copy of IBIAS went from 3.54 to 6.37 nH over that range (the first datasheet, of a
working tree on commit e1bd976, before the cell). At the
five corners the schematic gives 4.50 nH at tt, 5.80 and 5.62 nH at slow_cold and slow_hot, and
3.40 and 3.37 nH at fast_cold and fast_hot: what is left is the process spread, which is the
trim's. The sign-off run of commit 146d362 on the extracted core gives 5.01 nH at tt, 6.38 and
6.28 nH at slow_cold and slow_hot, and 3.79 and 3.82 nH at fast_cold and fast_hot, and the CI run
of commit 7c1a3fb, with the larger arrays, 5.05, 6.41, 6.32, 3.81 and 3.85 nH. At slow_hot the
law's 0.58 mA of IC1 lies past the stability edge of the extracted core (Re(Z) -21.5 ohm at 2 GHz,
and the open port rings up); doc/hohga_core.rst gives the figures.

Supply budget
-------------

The supply bench's operating point of the schematic at slow_hot (VDD 3.0 V, commit 8b1df99) draws
3.805 mA (the extracted core draws 3.761 mA there, and 3.819 mA at fast_hot, in the sign-off run of
commit 146d362):

.. list-table::
   :header-rows: 1

   * - branch
     - mA
   * - IC2 (M_c2)
     - 2.841
   * - C1 feed (M_feed): IC1 0.584, shunt 0.046, sense 0.009
     - 0.646
   * - hohga_bias: four IBIAS copies 0.084, PTAT and divider mirrors 0.035, PG and NG 0.038,
       replica 0.067, start-up 0.001
     - 0.225
   * - core mirrors (MREF with IBIAS, MPN, MCAS)
     - 0.061
   * - Ish (M_ish)
     - 0.032
   * - total
     - 3.805

The trim DAC draws 313 to 326 uA of its own at every code (doc/hohga_dac5.rst, the dac bench on the
extracted cell of commit 275b3a9), since it dumps the off bits of its IC2 array to VSS, and the off
bits of its IC1 array go to C1, whose feed must then carry IC1's full scale. On the schematic
slow_hot gives 5.62 nH at 500 MHz at these currents; 5.0 nH needs about (5.62/5.0)^(1/0.49) = 1.27
times IC1, so the feed grows by about 0.17 mA. With today's fixed IC2 of 2.84 mA the total would be
about 3.805 + 0.32 + 0.17 = 4.3 mA, over the 4 mA of the idd row, so the top cell has to lower the
fixed part of IC2 by about 0.3 mA (IC2 from about 2.5 mA at code 0 to 2.8 mA at code 31), or the
cell has to give up current, for example one of its four IBIAS copies. No negative admittance of
the Q study is in the core, so none is in the table.

The cell is laid out in 117 um x 167.6 um (19,600 um2), most of it the HBT arrays, whose upper half
lies under cc1, and placed beside the core, which makes hohga_core 198 um x 168 um (33,250 um2).

Open
----

At slow_hot the law's IC1 makes the extracted core oscillate, which the trim and a change of the
core for the hot corners must settle. The budget at code 31 closes only with a lower fixed part of
IC2 in the top cell. The datasheet (doc/datasheet.md) was made on the core before the cell and is
not rerun. The corner table (doc/corners.rst) is made on the core with the cell (commit 7c1a3fb).
