hohga_core
==========

``hohga_core`` is the gyrator of HOHGA with its bias. Q2 (npn13G2, Nx = 10) is a common-emitter
stage whose collector is the port P. Q1 (npn13G2, Nx = 1) is an emitter follower that drives Q2's
base B2 from its own base B1, and the feedback network from P to B1 closes the gyrator. Looking
into P, the circuit gyrates the capacitances at B1 and B2 into an inductance of about
(C1 C2/Cf + C1 + C2)/(gm1 gm2), with a series loss of about 1/gm2, where C1 and C2 are Cb1 and Cb2
with the HBTs' own Cpi and Cf is Cf1 in series with Cf2.

This first cell has a fixed IC2. The trim DAC and the PTAT bias of Q1 are not built yet.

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
     - emitter follower, IC1 = 0.30 mA
   * - Cb1, Cb2
     - cmim 11.49 um and 38.24 um square (0.2 pF, 2.2 pF)
     - B1 to B2, B2 to VSS
     - the gyrated capacitances
   * - Rf1, Cf1
     - 29 rsil segments of 0.5 um x 27.85 um (11.6 kohm), cmim 32.72 um square (1.6 pF)
     - P to N1
     - feedback section 1
   * - Rf2, Cf2
     - 34 rsil segments of 0.5 um x 27.24 um (13.3 kohm), cmim 32.73 um square (1.6 pF)
     - N1 to B1
     - feedback section 2
   * - M_ish
     - sg13_hv_pmos 5.24 um / 1 um
     - VDD to B1
     - level shift, Ish = 26 uA
   * - M_e1
     - sg13_hv_nmos, 15 fingers of 4 um / 1 um
     - B2 to VSS
     - Q1's emitter current
   * - M_c2, M_c2c
     - sg13_hv_pmos, 145 fingers of 4 um / 1 um, cascode 145 fingers of 4 um / 0.5 um
     - VDD to P
     - the fixed IC2, 2.9 mA
   * - M_feed, Rcl, D1, D2
     - sg13_hv_pmos 20 fingers of 4 um / 1 um, rppd 0.5 um x 2 um, two npn13G2 Nx = 1 diodes
     - C1
     - the clamp that holds Q1's collector above its base
   * - MREF, MPN, MNREF, MNCAS, MCAS
     - unit 4 um / 1 um, MCAS 0.5 um / 0.5 um
     - IBIAS
     - the mirrors from the 20 uA reference and the cascode bias

The unit of every mirror is one 4 um / 1 um finger at 20 uA, which puts IBIAS 1.2 V below VDD.
Every ratio is a count of such fingers, so the ratios do not depend on the width effect of the
hv devices. M_ish alone is one wider finger, since Ish is set by the feedback network.

The feedback network is DC-coupled. Ish flows from B1 through Rf2 and Rf1 into P, so
V(P) = VBE1 + VBE2 - Ish (Rf1 + Rf2), and Q2 sinks IC2 = I(M_c2) + Ish because the loop through
the network, Q1 and Q2 holds P. Ish is set to 0.65 V/(Rf1 + Rf2), which puts V(P) at about 1.0 V.

The clamp feeds 0.4 mA into C1, of which Q1 takes 0.3 mA and the two diodes the rest. The rppd in
series with the diodes (about 1.2 kohm) adds about 0.12 V, so that C1 stays above B1 although the
diodes run at about a third of the current density of Q1 and of each emitter of Q2.

Sizing
------

The network comes from ``tcl/size_core.tcl`` (``make sizing``), whose output is
``tcl/size_core.txt``. It reads the hybrid-pi values of Q1 and Q2 from an ngspice operating point
of this cell at tt, folds in re (7.13 ohm x 4/Nx), and asks the closed form of eq. 2.9, 2.10 and
2.14 to 2.19 for a network, with Rin at the geometric mean of the bounds of eq. 3.4 and 3.8. It
then corrects the L that it asks of the closed form until the exact eq. 2.3 gives the target L at
500 MHz. For Cb2 = 2.2 pF the closed form has to be asked for 0.6 nH to give 4.6 nH in the exact
eq. 2.3, the effect of design review finding 1.

The target is 4.6 nH rather than 5 nH because eq. 2.3 knows nothing of the other elements of the
real circuit, of which the rsil bodies weigh most. Each segment carries about 0.1 fF per
micrometre of length to its well, which the kit's model spreads along the string. In ngspice AC
runs of the schematic at tt (``signoff sim signoff/hohga.toml ac --schematic --corner tt``, and
the same deck with ideal resistors in place of the strings), eq. 2.3's 4.65 nH and 14.7 ohm at
500 MHz become 4.86 nH and 15.8 ohm with ideal resistors, from the capacitance at P, rb and Cmu,
and 5.04 nH and 17.6 ohm with the rsil strings.

Cb2 was chosen as large as the exact model allows. A larger Cb2 makes the feedback resistors
smaller (Rf1 = Rpi1 C1/Cf1), so there is less rsil body capacitance and the band is flatter:
with Cb2 = 1.8 pF the schematic gave L from 3.95 to 5.04 nH between 100 MHz and 1 GHz, and with
2.2 pF it gives 4.50 to 5.17 nH. Above about 2.4 pF the exact L cannot reach the target, because
(C1 + C2)/(gm1 gm2) alone exceeds it.

Figures after extraction
------------------------

From the sign-off run of ``.ci/run`` on commit e76bc9a (signoff 1.6c, ``signoff run
signoff/hohga.toml``, Magic extraction with capacitance only, 832 fF of wiring). The core has no
trim, so every corner runs at the same fixed currents.

.. list-table::
   :header-rows: 1

   * - corner
     - L min, nH
     - L max, nH
     - L at 500 MHz, nH
     - Q at 500 MHz
     - Re(Z) min to 2 GHz, ohm
     - Re(Z) min 2 to 20 GHz, ohm
     - IDD, mA
     - V(P), V
     - VBC1, V
   * - tt
     - 4.74
     - 5.37
     - 5.21
     - 0.90
     - 14.2
     - 3.20
     - 3.32
     - 1.02
     - -0.045
   * - slow_cold
     - 4.40
     - 4.87
     - 4.77
     - 0.92
     - 13.0
     - 3.11
     - 3.31
     - 1.21
     - -0.064
   * - slow_hot
     - 6.99
     - 8.32
     - 7.87
     - 0.99
     - 17.5
     - 2.51
     - 3.32
     - 0.75
     - -0.031
   * - fast_cold
     - 2.57
     - 2.97
     - 2.95
     - 0.74
     - 11.0
     - 4.49
     - 3.32
     - 1.31
     - -0.053
   * - fast_hot
     - 5.01
     - 5.80
     - 5.57
     - 0.88
     - 15.4
     - 3.32
     - 3.32
     - 0.88
     - -0.027

The highest VCE of any HBT is Q2's, that is V(P), 1.31 V at fast_cold against the 1.4 V limit.
L spans 2.6 to 8.3 nH over the corners, the T-squared law of design review finding 2, which the
trim DAC and the PTAT IC1 are to remove. Q at 500 MHz is under 1 at every corner, the flat-design
bound of finding 10. Re(Z) from 2 to 20 GHz stays at 2.5 ohm or more, and a pulse into the open
port dies out at every corner: the ringing from 3 to 5 us is under 1e-7 of that in the first
microsecond at P and under 1e-6 in IC2.

Extraction lowers Re(Z) above 2 GHz from about 11 ohm in the schematic to about 3 ohm, and raises
L at 500 MHz at tt from 5.04 to 5.21 nH. The extraction adds only wiring capacitance (832 fF in
all, no wire resistance); which node's share moves these figures most was not studied.

Layout
------

``layout/hohga_core.py`` draws the cell from SG13_dev PCells and reads every device size from the
netlist that xschem writes, so the layout follows the schematic. The bounding box is 70.0 um by
82.75 um (5792 um2). The PMOS mirrors sit in one VDD well at the bottom with Cb2 above them, the
NMOS row and the HBTs in the middle, and Cf2 and Cf1 at the top, each over its own rsil string.
Both strings lie in one NWell tied to B2, so their body capacitance goes to B2. Every finger of
the large mirrors is a 4 um / 1 um unit, drawn as several PCell instances that LVS merges.
