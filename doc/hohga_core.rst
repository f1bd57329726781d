hohga_core
==========

``hohga_core`` is the gyrator of HOHGA with its bias. Q2 (npn13G2, Nx = 10) is a common-emitter
stage whose collector is the port P. Q1 (npn13G2, Nx = 1) is an emitter follower that drives Q2's
base B2 from its own base B1, and the feedback network from P to B1 closes the gyrator. Looking
into P, the circuit gyrates the capacitances at B1 and B2 into an inductance of about
(C1 C2/Cf + C1 + C2)/(gm1 gm2), with a series loss of about 1/gm2, where C1 and C2 are Cb1 and Cb2
with the HBTs' own Cpi and Cf is Cf1 in series with Cf2.

The cell has a fixed IC2 and a fixed IC1. The trim DAC and the bias cell that gives IC1 its
temperature law are not built yet. The schematic (doc/hohga_core.svg, drawn by ``make svg``) and
the layout script both take their sizes from ``tcl/hohga_core_values.tcl``, which the tool writes.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - connection
     - role
   * - Q2
     - npn13G2, Nx = 10
     - C = P, B = B2, E = VSS
     - common emitter, its collector is the port
   * - Q1
     - npn13G2, Nx = 1
     - C = C1, B = B1, E = B2
     - emitter follower, IC1 = 0.42 mA
   * - Cb1, Cb2
     - cmim 8.11 um and 40.77 um square (0.10 pF, 2.50 pF)
     - B1 to B2, B2 to VSS
     - the gyrated capacitances
   * - Rf1, Cf1
     - 13 rsil segments of 0.5 um x 26.67 um (4.90 kohm), cmim 33.26 um square (1.66 pF)
     - P to N1
     - feedback section 1
   * - Rf2, Cf2
     - 37 rsil segments of 0.5 um x 27.97 um (14.6 kohm), cmim 33.27 um square (1.67 pF)
     - N1 to N2
     - feedback section 2
   * - Rs
     - 2 rsil segments of 0.5 um x 13.52 um (400 ohm)
     - N2 to B1
     - flattens Re(Z) above 200 MHz
   * - M_ish
     - sg13_hv_pmos 6.53 um / 1 um
     - VDD to B1
     - level shift, Ish = 32.7 uA
   * - M_e1
     - sg13_hv_nmos, fingers of 4 um / 2 um on hohga_bias's NG line (me1_ng in the values file)
     - B2 to VSS
     - Q1's emitter current, one copy of the law current per finger
   * - M_c2, M_c2c
     - sg13_hv_pmos, 145 fingers of 4 um / 1 um, cascode 145 fingers of 4 um / 0.5 um
     - VDD to P
     - the fixed IC2, 2.9 mA
   * - M_feed
     - sg13_hv_pmos, fingers of 8 um / 2 um on hohga_bias's PG line, three more than M_e1
     - VDD to C1
     - the C1 feed, which hohga_bias's shunt trims to what Q1 takes
   * - Xbias, MNB
     - hohga_bias (doc/hohga_bias.rst), sg13_hv_nmos 4 um / 1 um
     - NG, PG, C1, IB1
     - the IC1 reference, the C1 clamp and 8 pF on C1; MNB draws the cell's 20 uA
   * - MREF, MPN, MNREF, MNCAS, MCAS
     - unit 4 um / 1 um, MCAS 0.5 um / 0.5 um
     - IBIAS
     - the mirrors from the 20 uA reference and the cascode bias

The unit of every IBIAS mirror is one 4 um / 1 um finger at 20 uA, which puts IBIAS 1.2 V below
VDD. Every ratio is a count of such fingers, so the ratios do not depend on the width effect of
the hv devices. M_ish alone is one wider finger, since Ish is set by the feedback network. M_e1
and M_feed count fingers of hohga_bias's law current instead, 11.7 uA at tt and 27 C. IC2 and the
law current both scale with IBIAS, so L falls as IBIAS rises, and the L figures hold for exactly
20 uA (README, Ports, with L at 18 and 22 uA).

The feedback network is DC-coupled. Ish flows from B1 through Rs, Rf2 and Rf1 into P, so
V(P) = VBE1 + VBE2 - Ish (Rf1 + Rf2 + Rs), and Q2 sinks IC2 = I(M_c2) + Ish because the loop
through the network, Q1 and Q2 holds P. Ish is 0.65 V/(Rf1 + Rf2 + Rs). An ngspice operating
point of the schematic of commit 8b1df99 at tt gives V(P) = 1.022 V, V(B1) = 1.656 V,
V(B2) = 0.822 V and V(C1) = 1.812 V, so VBC1 is -0.156 V.

The feed puts about 0.42 mA into C1 at tt, of which Q1 takes 0.386 mA and hohga_bias's shunt the
rest, under a loop that holds C1 about 0.15 V above a replica of B1 (doc/hohga_bias.rst, C1 feed
and clamp). The first core held C1 with two npn diodes and an rppd on a fixed 0.1 mA, which
forward-biased Q1's base-collector junction when hot and left C1 near 2 kohm at RF.

Sizing
------

``bin/hohga design`` sized the core (doc/hohga_tool.rst, Sizing the core). It picked Cb1, Cb2,
Rs and the network for the flattest Re(Z) from 10 MHz to 1 GHz at 5.0 nH, with every parasitic
of the schematic that the nodal solve holds and the strap estimates below. Its prediction for
the schematic at tt matched an ngspice AC run within 0.7% in L and 1.7% in Re(Z) at 500 MHz.

The first layout of those values extracted 5.355 nH at 500 MHz at tt, 7% over the target,
because the wires add about 150 fF at P and a few femtofarads between the gyrator's nodes, which
the schematic does not hold. ``bin/hohga retune`` then kept the drawn network, read the wire
capacitance of that extraction into the nodal solve and moved M_e1 from 18 to 21 fingers, for
a nodal L of 4.94 nH. The sign-off run of the retuned core extracts 4.898 nH, which the row
l_sized (4.75 to 5.25 nH at tt) holds.

Figures after extraction
------------------------

Sign-off extracts the core with wire resistance (``parasitics = "rc"``). The core with hohga_bias
in place (M_e1 at 31 fingers), run by ``signoff run signoff/hohga.toml`` on the tree of commit
146d362 at its drawn currents:

.. list-table::
   :header-rows: 1

   * - corner
     - L band, nH
     - L at 500 MHz, nH
     - Q at 500 MHz
     - Re(Z) min to 2 GHz, ohm
     - Re(Z) min 2 to 20 GHz, ohm
     - supply, mA
   * - tt
     - 4.48 to 5.44
     - 5.01
     - 1.128
     - 12.62
     - 6.22
     - 3.529
   * - slow_cold
     - 5.72 to 7.03
     - 6.38
     - 1.496
     - 12.89
     - 6.30
     - 3.321
   * - slow_hot
     - 5.73 to 7.18
     - 6.28
     - 1.224
     - -21.54
     - -14688
     - 3.761
   * - fast_cold
     - 3.17 to 3.94
     - 3.79
     - 1.053
     - 10.90
     - 7.30
     - 3.359
   * - fast_hot
     - 3.38 to 4.06
     - 3.82
     - 0.802
     - 8.44
     - -4.14
     - 3.819

The law of hohga_bias takes the temperature out of L, so what is left is the process spread that
the trim must take. At slow_hot, and a little at fast_hot, the law's IC1 lies past the stability
edge of the extracted core. At slow_hot IC1 is 0.58 mA, Re(Z) is -21.5 ohm at 2 GHz, and the
ring bench's open port rings up (ratio 1.27), so the core oscillates there. On the schematic the
same corner gives +11.6 ohm, so the wiring moves the edge. An extra 100 uA and 200 uA injected
into B2 of the extracted netlist (IC1 0.48 and 0.38 mA) gave -6.2 and +13.8 ohm, with L at 500 MHz
at 7.14 and 8.52 nH. The corner table of the core before the bias cell (doc/corners.rst) had
flagged the same edge at the IC1 that 5 nH needs at slow_hot. These rows stay on the pending list.
The Cb2 loop of the same run is 0.909 ohm, C1 presents 180 to 220 ohm at 100 MHz, and V(C1) is
0.151 to 0.208 V above V(B1).

The sized core before the bias cell (commit 91e3ec3) extracted 4.90 nH and Q 1.155 at tt, and
from 2.66 nH (fast_cold) to 7.93 nH (slow_hot) at 500 MHz at its fixed currents, with Re(Z)
positive at every corner.

The redrawn first core, before the sizing, gave the following. The table gives the
redrawn core with capacitance only and with wire resistance, side by side. The rc figures are from
``signoff run signoff/hohga.toml`` on commit e26ca2c (signoff 1.6c, 876 fF and 1760 resistors of
wiring), the c figures from the same run with ``parasitics = "c"`` in a copy of the configuration
(``--only spec``). The core has no trim, so every corner runs at the same fixed currents.

.. list-table::
   :header-rows: 1

   * - corner
     - L band, nH (c)
     - L band, nH (rc)
     - Q at 500 MHz (c)
     - Q at 500 MHz (rc)
     - Re(Z) min to 2 GHz, ohm (c / rc)
     - Re(Z) min 2 to 20 GHz, ohm (c / rc)
   * - tt
     - 4.92 to 5.47
     - 5.01 to 5.44
     - 0.922
     - 0.938
     - 14.25 / 14.24
     - 2.96 / 5.05
   * - slow_cold
     - 4.56 to 4.97
     - 4.64 to 4.94
     - 0.938
     - 0.952
     - 12.99 / 12.98
     - 2.89 / 4.98
   * - slow_hot
     - 7.26 to 8.47
     - 7.40 to 8.43
     - 1.015
     - 1.037
     - 17.55 / 17.53
     - 2.34 / 4.39
   * - fast_cold
     - 2.64 to 3.04
     - 2.62 to 3.02
     - 0.754
     - 0.759
     - 10.99 / 10.99
     - 4.12 / 6.26
   * - fast_hot
     - 5.20 to 5.92
     - 5.31 to 5.88
     - 0.903
     - 0.920
     - 15.43 / 15.42
     - 3.06 / 5.18

The first core, drawn with single-cut stacks, fell apart once its wires had resistance. On commit
37d53bd with ``parasitics = "rc"`` its L at tt spanned 2.55 to 5.20 nH and Q at 500 MHz fell to
0.65 (0.90 with capacitance only), and slow_hot spanned 2.87 to 8.13 nH. The loop bench reads
31.5 ohm of B2 wire between the HBTs and Cb2's top plate and 9.2 ohm of VSS mesh behind its bottom
plate in that run's netlist, which make a pole with the 2.2 pF near 2 GHz. The redrawn core holds its figures within about 2% of the
capacitance-only ones up to 2 GHz. Above 2 GHz the wire resistance damps the port's resonance, so
the minimum of Re(Z) from 2 to 20 GHz rises.

The supply bench of the run on commit e26ca2c gave 3.31 to 3.32 mA of supply current, V(P) from
0.73 V (slow_hot) to 1.28 V (fast_cold), which is also the highest VCE of any HBT, and VBC1 from
-0.065 V to -0.028 V. A 100 fC pulse into the open port moves V(P) by 4.1 mV (fast_cold) to 7.6 mV
(slow_hot) at its peak (``ring_p_peak_mv`` of the ring bench), and at every corner the ringing from
3 to 5 us is under 5e-7 of that in the first microsecond at P and under 6e-6 in IC2.

Operating points of the extracted core
--------------------------------------

With hohga_bias in place the operating point of the rc-extracted core failed at fast_hot after
gmin and source stepping, with the guesses of benches/nodeset.inc on the root nets only, and took
minutes at the cold corners. Magic splits every net into NET__suffix pieces and renames the devices,
differently from one extraction to the next, so no fixed file can name them. The core's deck
benches (ac, supply, ring, startup) therefore run through ``benches/deck.tcl``, which reads the
extracted netlist of the run and adds a guess for every piece of a named net (its net's guess) and
for the self-heating and substrate nodes of every npn13G2 (about 4 K of rise in Q1 and Q2, 0.1 K in
the rest). The root guesses follow the corner's supply and temperature (``hohga::nodesets``). Each
operating point then takes a few seconds. A 1 Gohm shunt at every node also converged at fast_hot,
but it moved L at 500 MHz at tt from 5.01 to 4.78 nH and the supply current by 87 uA, so it was
not used. The startup deck alone keeps a 10 Gohm shunt at every node, since its ramps stopped on a
timestep without one (the fast ramp at tt, and the slow ramp of the start-up fault at four
corners); its figures are against the same deck's DC value. 1 Gohm started the cell without its
start-up device, so it would hide that fault.

Start-up
--------

The bench ``startup`` ramps VDD from zero in 1 us and in 10 ms with IBIAS present, reads IC2 and
Q1's emitter current 19 us after the fast ramp and 2 ms after the slow one, and prints the worse
deviation of each from its DC value at full supply. The IBIAS sink loses its current over its
first 0.1 V, as the mirror of a bias generator would, because an ideal 20 uA sink drives the pin
to -1.2 V while VDD is near zero. The trapezoidal rule stopped on the replica diodes of the C1
clamp near 0.66 V of VDD in the slow ramp (timestep too small), and second-order Gear, at the
default truncation-error tolerance or at trtol=1, stopped or crawled between 0.5 and 0.9 V of VDD
in some extractions, until a CI run timed out after 30 minutes. The deck therefore integrates
with backward Euler (Gear of order one) and holds the slow ramp's step to 20 us and the fast
ramp's to 20 ns. With 100 ns in the fast ramp the cell without its start-up device stopped on a
timestep at 49.5 us at fast_hot in the CI run of commit 7c1a3fb, with Gear of order one or two;
at 20 ns, or with reltol=1e-4, the same deck ends with Q1's current 96.5% low. A fast ramp that
already misses 5% decides both figures, which are the worst of the two ramps, so the slow ramp is
then not run. The tests run the same deck on stand-ins that settle, lag by 5.14%, stay dead, or
start only on the fast ramp.

The ten decks of the CI run of commit 7c1a3fb, the core with the larger arrays of hohga_bias,
were run again with plain ngspice with the deck as it now stands: the five clean ones end both
figures under 0.0004% after both ramps, and the five with the start-up fault end the fast ramp
with Q1's current 72% (tt) to 99% (fast_cold) low, in three to four minutes each with ten runs
sharing eight cores. A new extraction of commit 275b3a9's core with the 100 ns fast-ramp step
(``signoff sim signoff/hohga.toml startup --corner C``) gave the same picture.

The delta-VBE cell of hohga_bias has a zero-current state, and its start-up device kicks it out.
On the schematic of commit 8b1df99 both figures stay under 0.002% at the five corners, and with
the kick device removed (the fault ``startup_kick_removed``) Q1's emitter current ends 99% below
its DC value at tt while IC2 holds within 0.15%, so only startup_i1 sees it.

The startup bench also prints the highest VCE of every HBT over each ramp, and the bench ``late``
ramps VDD in 1 us with the IBIAS sink off and switches the sink on from 11 to 12 us. The list of
HBTs comes from the netlist (``hohga::vce_control``), one collector and emitter pair at a time,
so that no device of hohga_bias is left out. On the rc-extracted core, in the two-core CI run of
commit 6fcfda0:

.. list-table::
   :header-rows: 1

   * - corner
     - Q2, 1 us ramp
     - Q2, 10 ms ramp
     - Q1, both ramps
     - other HBTs, both ramps
     - Q2 / Q1 / others, IBIAS late
   * - tt
     - 1.746
     - 1.576
     - 1.012
     - 1.122
     - 3.255 / 2.265 / 1.224
   * - slow_cold
     - 1.845
     - 1.695
     - 1.091
     - 1.228
     - 2.988 / 1.972 / 1.366
   * - slow_hot
     - 1.766
     - 1.499
     - 0.996
     - 1.050
     - 2.963 / 2.022 / 1.109
   * - fast_cold
     - 1.750
     - 1.675
     - 1.054
     - 1.154
     - 3.124 / 1.250 / 1.547
   * - fast_hot
     - 1.612
     - 1.463
     - 0.955
     - 0.972
     - 1.698 / 2.034 / 1.093

All figures are in volts. Q2 spends 0.08 to 0.26 us above 1.4 V on the fast ramp and 0.64 to
1.75 ms on the slow one, so the core misses vce_startup at every corner, always on Q2, and
vce_late by more. P follows VDD until Q1 drives B2, then sits near VBE1 + VBE2 until M_ish has
its headroom above B1 (Start-up study). IBIAS must therefore be drawn from the start of the
ramp, and both rows stay pending.

Wire resistance round Cb2
-------------------------

Cb2 with the Cpi of Q2 is the gyrated capacitance, and Cb2 is only in parallel with Cpi2 as long
as no resistance sits between them. A resistance R in Cb2's loop adds about omega^2 L R Cb2 to
Re(Z) (0.11 ohm per ohm at 500 MHz) and makes a pole with Cb2 at 1/(2 pi R Cb2). The loop is
therefore drawn as follows.

* Cb2's bottom plate (VSS) runs on Metal5 from the capacitor over Q2, and Metal4 and Metal3 fields
  under it come down onto Q2's emitter bar through a Via2 field along the whole bar. The VSS label
  sits on that Metal3 field over the emitter, so the extracted VSS node is Q2's emitter and not a
  point of the mesh.
* B2 rises through one stack, 6 um by 9.4 um with a field at every level, between Q1 and Q2,
  where Q1's emitter bar, the Metal1 and Metal2 band along Q2's base and the drains of M_e1 meet.
  Cb2's top plate reaches it on TopMetal1 over the shielded part of Q2.
* Q1's emitter strap in the PCell has eight Via1 cuts. Its Metal1 is widened to the emitter bar
  and a column of four cuts added on each side, which takes the strap from 1.13 to 0.56 ohm.
* Cb1's loop is drawn the same way. B1 rises through a stack between Cb1 and Q1 into Cb1's top
  plate, and Cb1's bottom plate (B2) runs on Metal5 under that stack into the B2 stack. N1 between
  Cf1 and Cf2 and the P column under Cf1 get via fields as well.

``make layout`` prints the cut count of every field. The extracted wire in series with Cb2 is held
by a row of our own, ``cb2_loop`` (at most 1 ohm), whose bench ``loop`` reads it from the extracted
netlist with ``bin/hohga netres``. The run on commit e26ca2c gives 0.827 ohm from the B2 node to
the top plate and 0.099 ohm from the bottom plate to Q2's emitter, 0.926 ohm in all. The planted
fault ``cb2_return_mesh`` removes the Via4 field between Cb2's plate and the field over Q2, and the
same bench then reads 7.8 ohm.

Magic attaches every terminal of an npn13G2 at the root node of its net, so the extracted netlist
has no resistance in the straps of the HBTs, and for B2 it puts Q1's emitter and Q2's base at one
point, the Metal1 of Q1's emitter. The straps are therefore estimated from the drawn geometry,
with the kit's values for Magic's extraction (Metal1 0.110 ohm per square, Metal2 to Metal5 0.088,
TopMetal1 0.018, 9 ohm per cut of Via1 to Via4, 2.2 ohm per TopVia1). The contacts of the base and
collector bars to silicon are left out, since the model's rbx, rcx and re are fitted at the
device's terminals.

.. list-table::
   :header-rows: 1

   * - strap
     - drawn
     - estimate, ohm
     - in the extraction
   * - Q2 emitter
     - 80 Via1 cuts of the PCell (8 per emitter), then 114 Via2 cuts along the bar to the Metal3
       field
     - 0.11 + 0.08 = 0.19
     - no, the VSS node is the Metal3 field
   * - Q2 base
     - bar widened to a Metal1 band of 1.46 um by 18.6 um, 135 Via1 cuts to a Metal2 band of the
       same size, fed from the B2 stack at one end
     - 0.07 + 0.21 = 0.28
     - no
   * - Q2 collector
     - bar widened to 1.9 um of Metal1, 152 Via1 cuts, Metal2 and Metal3 bands of 2.6 um with about
       190 Via2 cuts over the bar, P label at its middle
     - 0.06 + 0.05 + 0.03 = 0.13
     - no, in series with the port
   * - Q1 emitter
     - 16 Via1 cuts on the widened Metal1
     - 0.56
     - yes, the B2 node lies below them
   * - Q1 base
     - a Metal1 link 1.36 um tall from the B1 stack, about 1.1 um to the middle of the bar
     - 0.09
     - no, see below
   * - Q1 collector
     - a Metal1 strap of 0.3 um by 0.8 um and a Metal1 to Metal3 stack of four cuts per level
     - 0.3 + 4.5
     - no

Worked by hand for the B2 side of Cb2, from the B2 node: 16 Via1 cuts of Q1's emitter strap give
9/16 = 0.56 ohm; Q1's Metal2 emitter bar carries the current about 1 um along 1.56 um, 0.6 square
or 0.06 ohm; the stack has 240 cuts at each of Via2, Via3 and Via4 and 60 of TopVia1, 3 x 9/240 +
2.2/60 = 0.15 ohm; and the TopMetal1 from the stack to the plate is about two squares with the
spread in the plate, 0.04 ohm. The sum is 0.81 ohm against the extracted 0.83 ohm. The extraction
agrees with the strap count on its own as well: the layout without the two added columns of Q1's
emitter cuts extracted 1.40 ohm, 0.57 ohm more, where 9/8 - 9/16 = 0.56 ohm.

The loop that decides whether Cb2 parallels Cpi2 runs from Q2's base through Cb2 back to Q2's
emitter: the base band (0.28 ohm), the stack and TopMetal1 (0.19 ohm), the extracted return
(0.10 ohm) and Q2's emitter strap (0.19 ohm), 0.76 ohm. Q1's emitter strap is not part of it: it
sits in series with Q1's emitter for all of B2's load, like 2% more re1. Counted from Q1's emitter
as Magic does, with Q2's emitter strap added, the loop is 1.12 ohm.

Magic starts the B1 net at the far end of Rf2, so the extracted netlist puts Q1's base behind the
rsil head contact and the Metal1 wire from the string, 18.8 ohm from Cb1 and Cf2, where the drawn
path is the 0.09 ohm link. The same netlist with Q1's base moved onto Cb1's top plate node gave
5.34 against 5.35 nH and a Q of 0.932 against 0.938 at 500 MHz at tt, so the extra resistance moves
the figures by under 1%. The ``cb1_loop_ohm`` figure of the loop bench includes it.

Layout
------

``layout/hohga_core.py`` draws the cell from SG13_dev PCells and reads every device size from the
netlist that xschem writes, so the layout follows the schematic, and it stops when the netlist
does not carry the sizes of the values file. The bounding box is 71.0 um by 85.1 um (6044 um2).
The PMOS mirrors sit in one VDD well at the bottom with Cb2 above them, the NMOS row and the HBTs
in the middle, and Cf2 and Cf1 at the top, each over its own rsil string. Rs leads the Rf2
string from its B1 end, so the joint of the two is N2, which leaves on Metal2 past the left edge
of Cf2's plate and rises there to Cf2's top plate. Both strings lie in one NWell tied to B2, so
their body capacitance goes to B2. The P column under Cf1 and the stack at Rf1's P end follow
the plate, so that any Cf1 the tool picks is drawn (the design fault cf1_halved relies on it). Every finger of
the large mirrors is a 4 um / 1 um unit, drawn as several PCell instances that LVS merges. The HBT
row leaves room for the B1 stack between Cb1 and Q1 and the B2 stack between Q1 and Q2, and the
P band runs along Q2's collector to the P column at the right edge, which rises under Cf1's plate.

The stacks, bands and fields beside the emitter bars of Q1 and Q2 are all wide lines, so they
keep the kit's wide-line space from the bars: 0.24 um on Metal2 to Metal5 (Mn.e) and 0.22 um on
Metal1 (M1.e), where the plain spaces would allow 0.21 and 0.18 um. Q1's base bar reaches 0.05 um
past its emitter towards the B2 stack, so the Metal1 link from the B1 stack stops at the
emitter's edge. The kit's DRC deck, which sign-off runs, reports no wide-line space between two
lines that are both wide, so ``make rules`` checks M1.e, M1.f, Mn.e, Mn.f and TM2.bR on every
cell with our own script, ``rules/wide_space.py``, and the main job runs it ahead of sign-off.
