hohga_dac5
==========

The cell ``hohga_dac5`` is the 5-bit trim DAC. One code, D4 (the MSB) to D0, steers two arrays of
31 equal unit sources grouped 1, 2, 4, 8 and 16. The IC2 array sources its current into P, where
it adds to the fixed part of IC2, and its unit is a copy of IBIAS, so it is constant over
temperature. The IC1 array sinks its current from B2, where it adds to Q1's emitter current, and
its unit is one M_e1 finger on hohga_bias's NG line, so it follows the same T^2.3 law as the fixed
part of IC1. Each group is steered by a pair of switches, so the units run at every code and the
current of an off bit goes to a dump: VSS for the IC2 array, C1 for the IC1 array, where the C1
feed of hohga_bias already delivers IC1's full scale. The supply current therefore does not
depend on the code.

The schematic ``xschem/hohga_dac5.sch`` and its symbol are written by
``xschem/draw_hohga_dac5.py`` (``make schematic-dac5``), which holds every size. The layout is drawn
by ``layout/hohga_dac5.py`` from the kit's PCells.

.. list-table::
   :header-rows: 1

   * - port
     - net in the top cell
     - use
   * - VDD, VSS
     - VDD, VSS
     - supply
   * - PB
     - IBIAS of hohga_core
     - gate line of the IC2 units, the core's 4 um / 1 um IBIAS diode at 20 uA
   * - CASP
     - CASP of hohga_core
     - gate line of the IC2 cascodes, the line of the core's M_c2c
   * - NG
     - NG of hohga_bias
     - gate line of the IC1 units, one 4 um / 2 um finger per copy of the law current
   * - D4 to D0
     - code inputs
     - static, 0 or VDD, D4 the MSB
   * - P
     - P
     - output of the IC2 array
   * - B2
     - B2
     - output of the IC1 array
   * - C1
     - C1
     - dump of the IC1 array's off bits

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - type
     - W / L
     - count
     - gate
   * - IC2 unit (mu2)
     - sg13_hv_pmos
     - 2 um / 1 um
     - 31
     - PB
   * - IC2 cascode (mc2), one per unit
     - sg13_hv_pmos
     - 2 um / 0.5 um
     - 31
     - CASP
   * - IC2 switches (msp to P, msd to VSS)
     - sg13_hv_pmos
     - 2 um / 0.5 um a finger, one finger a unit
     - 5 pairs
     - DBk, Dk
   * - IC1 unit (mu1)
     - sg13_hv_nmos
     - 4 um / 2 um
     - 31
     - NG
   * - IC1 cascode (mc1), one per unit
     - sg13_hv_nmos
     - 4 um / 0.5 um
     - 31
     - CASN
   * - IC1 switches (msb to B2, msc to C1)
     - sg13_hv_nmos
     - 2 um / 0.5 um a finger, one finger a unit
     - 5 pairs
     - Dk, DBk
   * - CASN generator
     - IC2 unit and cascode into an sg13_hv_nmos diode
     - diode 1 um / 2 um
     - 1
     - PB, CASP
   * - bit inverters
     - sg13_hv_pmos, sg13_hv_nmos
     - 2 um / 0.5 um, 1 um / 0.5 um
     - 5
     - Dk

The IC2 unit is half the core's IBIAS diode, so its LSB is 20 uA x (2/1)/(4/1) = 10 uA by hand; the
dac bench gives 10.006 uA at tt on the schematic without mismatch. The IC1 unit is one M_e1
finger, so its LSB is one law current: 11.7 uA at 27 C in the bench's model of the NG line, and
11.27 uA in the bench, where the unit sits at 0.37 V of drain against the diode's 0.95 V.

Unit sizes
----------

The DNL is largest where the MSB takes over from the four lower bits (15 to 16), and its sigma
there is about sqrt(31) times the unit's current mismatch. For one of 30 fixed seeds to fail with
a chance of a few percent at most, the unit must match to about 2%. The kit's hv PMOS has a
threshold mismatch near 4.5 mV um, and 2 um2 of gate (3.2 mV) at about 0.35 V of overdrive moves
the unit current by about 1.8%. The hv NMOS units of the IC1 array run at about 0.2 V of
overdrive, so they take 8 um2, the size of an M_e1 finger, which also keeps their current a copy
of the law line's. The kit's mismatch model does better than these estimates: the worst sample
of 30 stays under 0.25 LSB at every corner (table below).

The output sits at V(P) up to 1.31 V with VDD at 3.0 V. The unit needs about 0.4 V, and a cascode
gated from the core's own CASP line leaves the unit 0.42 to 0.57 V and the switch 0.20 to 0.33 V
at every corner (table below). The IC1 array is cascoded from its own CASN, made by an IC2 unit
and cascode (10 uA) into a long NMOS diode, which puts the units' drains at 0.34 to 0.39 V under
B2 at its lowest working voltage, 0.72 V.

Both arrays are cascoded because the IC2 array hangs on P, the inductor's port, and the IC1 array
on B2, the node of Cb2, where a unit's output resistance would add loss.

Layout
------

The cell is 69.97 um by 70.90 um (4961 um2). IC1's NMOS array lies at the bottom and IC2's PMOS
array at the top. Each array is a block of 4 by 8 unit slices, a slice being a unit and its own
cascode abutted, in one orientation. A ring of dummy slices, one row and one column deep, and a
well tie ring surround each block. The groups are placed about the block's centre as below
(bottom row first, "-" a dummy), so every group but the single LSB unit is point-symmetric and a
linear gradient in either direction cancels in groups 1 to 4.

::

    4 4 4 3 3 4 4 4
    4 3 2 1 - 2 3 4
    4 3 2 0 1 2 3 4
    4 4 4 3 3 4 4 4

The switches stand to the right of each array, the CASN generator and the bit inverters in two
rows between the arrays. The group nets run on Metal4 tracks and Metal5 lanes, P, B2 and C1 on
1 um wide wires. Every port is labelled on Metal5. The layout script reads every device and net
from the netlist and stops when a group, a size or the centroid pattern does not match it.

Sign-off runs the kit's DRC deck and LVS on the cell, ``make rules`` runs our wide-line spacing
script on it (hohga_core, Layout), and every figure below on the extracted netlist comes from
Magic's extraction with wire resistance (``parasitics = "rc"``).

The dac bench
-------------

``benches/dac.sp`` runs the cell alone. PB and CASP come from the core's diodes at 20 uA, and NG
from an M_e1 finger fed by a current that follows T^2.29 from 11.7 uA at 27 C. P is held at 1.31 V
and B2 at 0.72 V, the edges of their working range that leave the least headroom, and C1 at 1.8 V.
The code counts down from 31 to 0 in a transient, 200 ns a code, because a DC sweep needed gmin
stepping at almost every code on the extracted cell and took minutes a run. The post script
``benches/dac.tcl`` reads the currents at the end of each hold and halfway through it, refuses the
run when any current still moves by more than 0.05 LSB, a tenth of the rows' limit, and prints the
DNL (endpoint LSB), INL, LSB and span of each array. ``hohga::dac_figures`` does the arithmetic
(tests/dac.test). In the runs below the IC1 currents move by at most 0.007 LSB in the second half
of a hold, and those of the IC2 array by 0.0003 LSB.

The first form of the deck swept the code in a DC analysis. Run with plain ngspice on sample 1 at
tt of the extracted cell of commit 275b3a9, it and the transient agree within 0.0003 LSB at every
code, with a DNL of 0.0990 and 0.0988 LSB for the IC1 array and 0.0812 LSB from both for the IC2
array.

The rows ``dnl_ic2`` and ``dnl_ic1`` hold the worst |DNL| of each array to 0.5 LSB in each of 30
mismatch samples at tt, and ``dnl_ic2_corners`` and ``dnl_ic1_corners`` hold the same figures
without mismatch at the five corners. The fault ``dac_msb_gates_crossed`` is judged on
``dnl_ic2_corners``, five runs where the sampled row takes thirty. The specification's own dnl row
is on the top cell, which is not built yet.

Figures
-------

``signoff sim signoff/hohga.toml dac --corner C`` on the extracted cell of commit 275b3a9 runs 30
mismatch samples at each corner. The spans and LSBs are the range over the samples, the DNL and
INL the worst sample, with the sigma of the worst DNL over the samples in parentheses.

.. list-table::
   :header-rows: 1

   * - corner
     - IC2 LSB (uA)
     - IC2 span (uA)
     - IC2 DNL (LSB)
     - IC2 INL (LSB)
     - IC1 LSB (uA)
     - IC1 span (uA)
     - IC1 DNL (LSB)
     - IC1 INL (LSB)
   * - tt
     - 9.81 to 10.12
     - 304 to 314
     - 0.118 (0.030)
     - 0.070
     - 10.78 to 11.57
     - 334 to 359
     - 0.149 (0.031)
     - 0.099
   * - slow_cold
     - 9.83 to 10.16
     - 305 to 315
     - 0.134 (0.034)
     - 0.076
     - 5.94 to 6.58
     - 184 to 204
     - 0.208 (0.044)
     - 0.138
   * - slow_hot
     - 9.80 to 10.07
     - 304 to 312
     - 0.109 (0.026)
     - 0.064
     - 15.99 to 16.77
     - 496 to 520
     - 0.099 (0.021)
     - 0.071
   * - fast_cold
     - 9.83 to 10.18
     - 305 to 316
     - 0.140 (0.036)
     - 0.078
     - 5.96 to 6.63
     - 185 to 206
     - 0.218 (0.046)
     - 0.145
   * - fast_hot
     - 9.80 to 10.09
     - 304 to 313
     - 0.111 (0.027)
     - 0.066
     - 16.11 to 16.96
     - 499 to 526
     - 0.109 (0.022)
     - 0.076

The worst DNL is 0.140 LSB in the IC2 array and 0.218 LSB in the IC1 array, both at fast_cold,
where the IC1 units carry the least current. The same runs on the schematic
(``--schematic``) give 0.158 and 0.250 LSB there. The cell draws 313 to 326 uA from VDD over all
150 runs, and its supply current at code 0 and at code 31 differ by at most 0.03 uA in any of
them, since every off bit is dumped.

.. list-table::
   :header-rows: 1

   * - corner (VDD)
     - IC2 unit VSD (V)
     - IC2 cascode VSD (V)
     - IC2 switch VSD (V)
     - IC1 unit VDS (V)
     - IC1 cascode VDS (V)
   * - tt (3.3 V)
     - 0.46 to 0.51
     - 1.17 to 1.21
     - 0.31 to 0.32
     - 0.35 to 0.38
     - 0.32 to 0.35
   * - slow_cold (3.0 V)
     - 0.42 to 0.46
     - 0.91 to 0.95
     - 0.31 to 0.33
     - 0.34 to 0.37
     - 0.35 to 0.37
   * - slow_hot (3.0 V)
     - 0.54 to 0.58
     - 0.80 to 0.85
     - 0.30 to 0.31
     - 0.36 to 0.39
     - 0.31 to 0.34
   * - fast_cold (3.6 V)
     - 0.38 to 0.43
     - 1.55 to 1.59
     - 0.31 to 0.33
     - 0.35 to 0.38
     - 0.34 to 0.37
   * - fast_hot (3.0 V)
     - 0.49 to 0.54
     - 0.95 to 0.99
     - 0.20 to 0.21
     - 0.36 to 0.39
     - 0.30 to 0.33

These are the drops of the one-unit group at code 31 with P at 1.31 V and B2 at 0.72 V. The IC1
switch drops 4 to 26 mV.

The bench ``dac_cap`` (``benches/dac_cap.sp``, the same circuit at a static code) drives P and B2
in turn with a 500 MHz AC source at code 31 and at code 0. It is kept out of the dac bench, which
runs thirty times over. On the extracted cell without mismatch (``signoff sim signoff/hohga.toml
dac --corner C --samples 0``, the deck of commit ea7e67c, where these analyses were part of the
dac bench; ``signoff sim signoff/hohga.toml dac_cap --corner tt`` on the split deck gives 43.1,
62.7, 51.7 and 368.0 fF at tt):

.. list-table::
   :header-rows: 1

   * - corner
     - P at code 0 (fF)
     - P at code 31 (fF)
     - B2 at code 0 (fF)
     - B2 at code 31 (fF)
   * - tt
     - 43
     - 63
     - 52
     - 368
   * - slow_cold
     - 44
     - 56
     - 52
     - 363
   * - slow_hot
     - 44
     - 76
     - 52
     - 369
   * - fast_cold
     - 42
     - 54
     - 51
     - 368
   * - fast_hot
     - 43
     - 123
     - 51
     - 373

A switch that is on joins its group node, the drains of its cascodes and the sources of both
switches, to the output. At B2 that is about 10 fF a unit, so B2 carries 316 fF more at code 31
than at code 0, about 13% of Cb2 (40.77 um square). At fast_hot the IC2 switches have the least
drop (0.20 V), and P sees twice the capacitance of the other corners at code 31.

Spans for the top cell
----------------------

The corner table (doc/corners.rst, made on the rc-extracted core with hohga_bias at commit 7c1a3fb)
asks for IC1 between 0.162 mA (fast_cold) and 0.872 mA (slow_hot) at the drawn IC2 of about 2.9 mA.
Divided by the law current at each point's temperature, which the bench gives as the IC1 LSB, that
is 24 and 26 law units at the fast corners, 33 to 36 at the three tt points, 52 at slow_cold and 53
at slow_hot. The IC1 array adds 0 to 31 units to a fixed M_e1, and the IC2 array adds 0 to about
310 uA to the fixed IC2, which lowers the IC1 that the slow corners need by about a tenth at
code 31 and raises what the fast corners need at code 0 by about 15%. A fixed M_e1 of about 24
fingers therefore reaches every point of the table, slow_hot included, although slow_hot, tt_hot
and the hot crossings with a fast HBT are past the stability edge of the extracted core at those
currents (signoff/pending, rin_min). The feed of C1 must then deliver IC1's full scale, about 60
law units, which is about 1.0 mA at 85 C, and the supply budget at slow_hot has to be closed with
the top cell's fixed IC2.

The IC1 array's capacitance at B2 rises with the code, by about 10 fF for each unit switched to
B2, while each unit adds about 1/45 of IC1 at mid-range. The rising capacitance works against the
step, so the top cell's sizing has to include it, with the mean at B2 in Cb2 and the span of the
trim checked with the array's capacitance at both ends of the code.
