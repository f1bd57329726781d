The hohga tool
==============

``tcl/hohga`` is the Tcl package that sizes and measures HOHGA, and ``bin/hohga`` is its command
line. This note says what each part computes, what it was compared with, and what is still
missing. Every figure below comes from ``make test`` (``tclsh tests/all.tcl``) or from the
``bin/hohga`` command shown beside it, run on the commit that added this note.

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - gives
     - source
   * - ``hohga::bounds``, ``bin/hohga bounds``
     - the two bounds on Rin, lower first, and their geometric mean, which the thesis program
       suggests
     - Anderson, *Realizability limits ...*, eq. 3.4 and 3.8
   * - ``hohga::feedback``, ``bin/hohga feedback``
     - K, sigma_z, both poles, the verdict with its reason, and Rf1, Cf1, Rf2, Cf2 only when
       the network is realizable
     - eq. 2.9, 2.10 and 2.14 to 2.19; the verdict is eq. 2.12 or 2.13
   * - ``hohga::verdict``
     - realizable only when the zero lies strictly between two different poles; K at or below
       zero is unrealizable as well (the network would need negative elements)
     - eq. 2.12 and 2.13
   * - ``hohga::zin``, ``hohga::lrq``, ``bin/hohga zin``
     - Z, L, R and Q at one frequency from a nodal solve of the small-signal circuit
     - eq. 2.3, extended as below
   * - ``hohga::oppoint``, ``bin/hohga oppoint``
     - gm, gpi, Cbe, Cbc of named npn13G2 instances from an ngspice operating point, with re
       folded in
     - the kit's VBIC model
   * - ``hohga::netres``, ``bin/hohga netres``
     - the resistance between two nodes through the R elements of an extracted netlist
     - doc/hohga_core.rst, Loop of Cb2
   * - ``bin/hohga`` with no command
     - the questions of the thesis program, with its loop on L and Rin
     - appendix A, sample run

The nodal solve
---------------

``hohga::zin`` stamps the circuit of chapter 2 and solves it in complex arithmetic. With only
the six hybrid-pi values and the network it is eq. 2.3 (the test ``zin-eq23`` compares the two at
10 MHz, 500 MHz and 5 GHz to one part in 10^9). Each of these optional values adds an element
where it sits in the drawn circuit, and the test ``zin-extras-move`` checks that each one moves Z:

* re1, re2: the emitter resistances, between the inner emitters and B2 and ground.
* rb1, rb2: the base resistances, between B1 and B2 and the inner bases.
* cmu1, cmu2: Q1's base-collector capacitance to AC ground, and Q2's from its inner base to P.
* cb1, cb2 with rcb1, rcb2: the capacitors from B1 to B2 and from B2 to ground, each with the
  resistance in its loop.
* cgp, cgn1, cgb1: the capacitance to ground at P, N1 and B1.
* rs: a series resistor between the network and B1.

Here cpi1 and cpi2 are the intrinsic values, without re folded in, since re is its own element.

Cross-checks
------------

.. list-table::
   :header-rows: 1

   * - figure
     - the tool
     - compared with
     - test
   * - Z at 500 MHz, every extra in (values in the test)
     - 12.7841 + j17.8740 ohm
     - ngspice AC run of the same circuit of VCCS, R and C: 12.7841 + j17.8740 ohm
     - ``zin-ngspice`` (limit 1%)
   * - Z at 3 GHz, the same circuit
     - 273.542 + j215.081 ohm
     - ngspice: 273.542 + j215.081 ohm
     - ``zin-ngspice``
   * - gm_eff of one npn13G2, Nx = 1, VBE 0.86 V, VCE 1.0 V, tt, 27 C
     - 13.443 mS
     - Re(y21) at 500 MHz from an ngspice AC run: 13.474 mS (-0.2%)
     - ``oppoint-gm`` (limit 5%)
   * - Rpi_eff, the same device
     - 43.13 kohm
     - 1/Re(y11) at 500 MHz: 43.01 kohm (+0.3%)
     - ``oppoint-rpi`` (limit 5%)
   * - re at wcs and 85 C, Nx = 1
     - 33.630 ohm
     - by hand, 7.13 ohm x 4 x 1.27 x (358.15/300.15)^-0.42 = 33.630 ohm
     - ``oppoint-re-wcs-hot``
   * - Cpi_eff + Cmu, the same device at tt
     - 6.60 fF
     - Im(y11)/omega at 500 MHz: 7.78 fF (-15%)
     - listed miss ``miss-oppoint-cin``

The operating point gives intrinsic values. re sits outside them and degenerates the device by
D = 1 + re (gm + gpi), so gm_eff = gm/D, Rpi_eff = D/gpi and Cpi_eff = (Cbe + Cbex)/D + Cbeo.
re, its exponent xre and rbx are read from the instance's own model, so the corner factor of the
HBT library is in them.

Thesis reference cases
----------------------

.. list-table::
   :header-rows: 1

   * - figure
     - printed in the thesis
     - the tool
   * - Case 1, Rin bounds for 5 nH
     - 4.16992 (appendix A, sample run) and 4.169 (chapter 4); 4.6922
     - 4.16916 and 4.69216
   * - Case 1, suggested Rin
     - 4.4229
     - 4.42294
   * - Case 1, Rin = 4.4 ohm
     - 10767 ohm, 0.37293 pF, 9621.4 ohm, 0.29580 pF
     - 10767.4 ohm, 0.37293 pF, 9621.43 ohm, 0.295797 pF
   * - Case 2, Rin bounds
     - 1.975 and 2.584 (chapter 4)
     - 1.97511 and 2.58389
   * - Case 2, Rin = 2.25 ohm
     - 8471 ohm, 0.474 pF, 6891 ohm, 0.392 pF (table 4.1)
     - 8470.91 ohm, 0.474031 pF, 6891.32 ohm, 0.39206 pF

The tool's column is the output of ``bin/hohga bounds`` and ``bin/hohga feedback`` on the two
cases. Every printed digit is reproduced except the lower bound of Case 1 as the text conversion
of appendix A gives it: 4.16992 where eq. 3.4 gives 4.16916. Chapter 4 prints the same bound as
4.169, and the suggestion printed beside it, 4.4229, is the geometric mean of 4.16916 and 4.6922
(4.16992 would give 4.4233), so the 9 is most likely a scan error. The test stays as a listed
miss, ``miss-thesis-case1-low``.

Design review finding 1 is kept by ``zin-finding1``: for its values the closed form asked for
5 nH gives Rf1 = 26.7 kohm, Cf1 = 1.21 pF, Rf2 = 27.1 kohm and Cf2 = 2.84 pF, and the nodal solve
gives 21.15, 21.65 and 23.03 nH at 0.1, 0.5 and 1 GHz.

Sizing the core
---------------

``hohga::design`` (``bin/hohga design``, ``make design``) sizes hohga_core for a target L at
500 MHz at the drawn IC2. For each count of M_e1 fingers (each one copy of hohga_bias's law
current, 11.7 uA at tt and 27 C; 20 uA copies of IBIAS before the bias cell) it runs an operating
point of the cell's netlist with M_e1 and the C1 feed resized, and for each Cb1, Cb2, Rs and position of
Rin between the bounds of eq. 3.4 and 3.8 it asks the closed form for whatever L makes the nodal
solve land on the target. The nodal solve then carries everything we know of:

* Q1 and Q2 with gm, gpi, re and rb from the operating point, and Cpi and Cmu fitted to the
  y-parameters of each HBT alone at its own terminal voltages (an AC run at 500 MHz). At the
  first core's bias the operating point alone gave Cpi 19% low for both, the listed miss above.
* The admittance to ground at P, B1, B2 and C1 of everything that is not the gyrator (the MOS
  current sources, the feed and the clamp), from AC runs of the cell with Q1, Q2, the rsil strings
  and the capacitors taken out and each node held at its operating voltage. Q1's collector is
  therefore no AC ground: the first core's diode clamp left about 1.7 kohm at C1, and Cmu1 then
  loaded B1 with about 17 times its value (grounding C1 in ngspice moved L at 500 MHz from 5.04 to
  4.84 nH). hohga_bias puts 8 pF and its shunt loop on C1, which the same runs read.
* Each rsil string as a ladder of four RC sections with its body on B2, its resistance and body
  capacitance from the kit's model (2 x 4.5 ohm um/w of heads and 7 ohm per square of w + 0.02 um,
  90 aF/um2 and 25 aF/um of edge). One pi section per string put L about 3% high at 500 MHz.
* The strap estimates of doc/hohga_core.rst in re, rb and the loops of Cb1 and Cb2, and the 55 mohm
  of the kit's cmim model in each loop.

A candidate is rejected when a part leaves the kit's drawable range (cmim side under 1.14 um or
over 8 pF, rsil segments under 0.5 um), when a string does not fit under its plate, when the nodal
L at 500 MHz misses the target by more than 5% or at 100 MHz or 1 GHz by more than 15%, when
Re(Z) is not above zero from 100 kHz to 20 GHz, or when the DC budget fails. The budget puts two
VBEs at -1.0 mV/K in V(B1) and +3100 ppm/K in the rsil strings, and holds V(P) = V(B1) - Ish
(Rf1 + Rf2 + Rs) within 0.5 to 1.35 V from -40 to 85 C, and VBC1 at or below zero. Ish is
0.65 V/(Rf1 + Rf2 + Rs). Of the rest the flattest Re(Z) from 10 MHz to 1 GHz wins (its max/min
ratio), and on a tie the lower IC1.

The run of ``make design`` behind today's values file looked at 1080 candidates, rejected 964
and picked 18 fingers of M_e1 (IC1 = 0.363 mA), Cb1 = 0.1 pF, Cb2 = 2.5 pF, Rs = 400 ohm and Rin
at the geometric mean: Rf1 = 4.90 kohm, Cf1 = 1.66 pF, Rf2 = 14.6 kohm, Cf2 = 1.67 pF, Ish =
32.7 uA. Its nodal Re(Z) is flat within 13.85 to 13.98 ohm (1.009:1) from 10 MHz to 1 GHz, Q at
500 MHz is 1.13, and L is 4.90 nH at 100 MHz and 5.48 nH at 1 GHz. Rs flattens Re(Z) because,
with the bodies of the strings, it cancels the rise above 200 MHz. A run on the first core's
values alone (15 fingers, Cb1 = 0.2 pF, Cb2 = 2.2 pF) gave 13.96 to 27.45 ohm without Rs and
13.92 to 18.92 ohm with 220 ohm.

The nodal solve does not hold Q2's self-heating, whose thermal pole lies near 30 MHz. In an
ngspice run of the first core with both HBTs replaced by their linear hybrid-pi, L at 100 MHz was
5.51 nH against 4.97 nH with the real devices, while at 500 MHz the two agreed within 1%. So the
nodal L below about 200 MHz reads high, and Re(Z) gains a step of about 1 ohm below 30 MHz that
the flatness figure does not see.

The test ``design-against-schematic`` compares the values file's prediction for the schematic
(without the strap estimates) with an ngspice AC run of the schematic netlist at tt: 4.906 nH and
13.71 ohm predicted, 4.940 nH and 13.95 ohm from ngspice at 500 MHz (0.7% and 1.7%, limit 2%).

The pick is not a fixed point. The design runs on the cell's netlist for its operating point,
and the same grid run on the netlist of the resized core picked another candidate of nearly the
same flatness (1.005 against 1.009, 18 fingers with Cb1 = 0.2 pF, Cb2 = 2.5 pF and Rs = 300 ohm).
The values file is kept from the first run, whose layout is drawn and signed off.

Wiring and the retune
---------------------

The schematic has no wires, and the first layout of the sized core extracted 5.355 nH at 500 MHz
at tt where the schematic gave 4.94 nH. ``hohga::wiring_caps`` sums the wire capacitors of an
extracted netlist for each pair of the gyrator's nodes (P, N1, N2, B1, B2, C1 and AC ground); on
that layout they came to 146 fF from P to ground and 2 to 8 fF between the inner nodes. With
them in the nodal solve the same network gave 5.43 nH, 1.4% over the extraction.

``hohga::retune`` (``bin/hohga retune``, ``make retune``) keeps the drawn capacitors, network and
Rs of the values file and picks the count of M_e1 fingers whose nodal L, with the wiring, lies
nearest the target; a tie goes to the fewer fingers. From 17 to 22 fingers it gave 5.63 to
4.81 nH and picked 21 (4.94 nH). The sign-off run of the retuned core extracts 4.898 nH.
``hohga::design`` takes the same wiring with ``wiring=``, but a new network moves the floorplan
and with it the wiring, so the retune is the step that follows a layout.

Predicting a fault
------------------

``bin/hohga predict`` runs the ac bench at every corner of the specification on a netlist at its
drawn currents and lists the rows that its figures miss (l_min, l_max, rin_min and rin_wide of
the limits file, and l_sized of our configuration at tt), with the eq. 3.4 bound on Q for 5 nH.
With ``against=`` a second netlist, it prints the rows that the first breaks and the second
meets. Each design fault was planted in a copy, laid out, extracted and predicted this way before
its entry was added (signoff/hohga.toml and doc/design_review.rst, finding 9).

The trim pick
-------------

``hohga::trim`` (``bin/hohga trim TABLE``) reads a table of ac figures per code (l_min_nh,
l_max_nh, l_500m_nh, q_500m, rin_min_ohm, rin_wide_ohm) and the limits of the rows l_min, l_max,
rin_min, rin_wide and q_500m from the limits file itself. A code qualifies when it meets the L
band and both rin rows. Among the qualifying codes those that meet q_500m come first, then the L
at 500 MHz nearest 5 nH, then the lower code, which keeps more Re(Z) margin. When no code
qualifies, it takes the code with the largest worst margin of the qualifying rows (each margin
relative to its limit), prints its figures and a line saying that no code qualified, and exits
zero, so that sign-off still sees the best figures. Q is left out of that margin because it falls
short at every code today and would otherwise pick by Q alone. The tests hold design review
finding 8's case (6 mohm at 5.01 nH against 0.12 ohm at 5.06 nH), ties and the Q preference in
both orders, each row just inside and past its limit, and garbled tables. The DAC whose codes it
picks, and the benches that call it per corner, are not built yet.

The datasheet
-------------

``hohga::datasheet`` (``bin/hohga datasheet``, ``make datasheet-ngspice``) runs the ac bench of
sign-off with plain ngspice on a netlist at its drawn currents, at the corners of the limits file,
at tt from -40 to 85 C and at tt from 2.7 to 3.9 V, adds the supply current and V(P) from the
operating point, and writes the tables of doc/datasheet.md with the command and commit that made
them. Its test runs a series RL, whose figures are known by hand (5 nH, Q 3.927, 4 ohm, 1.020 mA).

Faults
------

``rin_bounds_swapped`` (the bounds come upper first) and ``cf1_halved_tool`` (Cf1 at half of
eq. 2.15) are planted by sign-off's faults check, which runs ``make test`` on a copy with the patch
and expects the named test to fail.

Open
----

* Listed miss ``miss-oppoint-cin``: the input capacitance from the operating point is 15% below
  the AC run's. The cause is not found; the VBIC charge terms that couple the two junctions are
  not printed by the operating point and are one candidate. Until it is found, a Cpi taken from
  ``hohga::oppoint`` is low by about that much.
* The trim pick is not built yet (signoff/pending).
