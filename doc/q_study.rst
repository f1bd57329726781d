Q study
=======

The specification asks for Q of at least 4 at 500 MHz, which at 5 nH means Re(Z) of at most
3.9 ohm. The gyrator's own loss is about 1/gm2 plus the follower's term of about
omega^2 L C1/gm1, so a flat design sits near 14 ohm at the drawn IC2, and Q near 1.1. This page
records the attempts to close that gap, each built as a circuit and measured on the extracted
core.

Attempt 1: the flat design
--------------------------

The core as ``bin/hohga design`` sized it, with IC1 retuned for the extracted wiring
(doc/hohga_core.rst, Sizing). The design aimed at a flat Re(Z), so that the attempts that follow
have a flat loss to cancel. The eq. 3.4 bound is the best Q that the thesis allows for 5 nH at
the corner's operating point of the schematic, omega L/(L/(Rpi1 C1) + 1/gm2) with Cb1 and Cb2 in
C1 and C2, from ``bin/hohga predict`` on commit 91e3ec3. Q and the flatness (max over min of
Re(Z) from 10 MHz to 1 GHz, ``r_flatness`` of the ac bench) come from ``signoff run
signoff/hohga.toml`` on the same tree, on the rc-extracted core at the drawn currents, so L is
not 5 nH away from tt.

.. list-table::
   :header-rows: 1

   * - corner
     - L at 500 MHz, nH
     - Q at 500 MHz
     - eq. 3.4 bound for 5 nH
     - Re(Z) from 10 MHz to 1 GHz, ohm
     - flatness
   * - tt
     - 4.90
     - 1.16
     - 1.13
     - 11.6 to 14.7
     - 1.27
   * - slow_cold
     - 4.62
     - 1.21
     - 1.24
     - 10.3 to 13.7
     - 1.33
   * - slow_hot
     - 7.93
     - 1.63
     - 0.91
     - 10.7 to 17.6
     - 1.64
   * - fast_cold
     - 2.66
     - 0.79
     - 1.49
     - 10.1 to 11.9
     - 1.18
   * - fast_hot
     - 5.10
     - 1.08
     - 1.06
     - 13.9 to 15.8
     - 1.14

At tt and fast_hot, where L is near 5 nH, the measured Q lies within about 2% of the thesis
bound, so the flat design already takes what the closed form allows at this IC2. The other
corners are off 5 nH and their Q follows L, as the trim will move them. The bound itself is set by 1/gm2
(13.2 ohm at tt with re folded in, from the operating point), so no choice of network lifts it.
Q = 4 needs about 10 ohm taken out of Re(Z) by a circuit outside the closed form.

The design's nodal solve put Re(Z) within 13.85 to 13.98 ohm from 10 MHz to 1 GHz, and an
ngspice run of the schematic agreed at 500 MHz within 1.7%. The extracted core is less flat,
falling from 14.7 ohm at 10 MHz to 11.6 ohm at 1 GHz at tt. Two effects that the nodal solve
leaves out account for it: Q2's self-heating, whose thermal pole near 30 MHz adds about 1 ohm
below it, and the wiring capacitance at P (about 150 fF), which the retune read into the
network's L but not into the design's choice of Rs. A second design pass with the wiring
capacitance in the model, over the sizes that today's floorplan holds, found no candidate that
keeps L within 15% of 5 nH over the band. Over the full grid its best was flat within 1.20:1,
with Cf plates of 47 um, so the drawn network stays.

Attempt 2: Q1's emitter sink as a negative conductance
-------------------------------------------------------

A conductance that cancels the follower's loss must sense v(B2) alone and carry IC1 and its
code. So the NMOS sink M_e1 was replaced by an npn Qb whose collector is B2 and which mirrors the
IC1 reference (a PMOS mirror of IBIAS into a diode npn Qd with a beta helper, with equal 50 kohm
resistors in both bases so that the base current does not move the ratio). A second npn Qs,
biased like Q2 from B2, inverts v(B2) across a small rsil load RL, and a 3.2 pF cmim couples the
inverted signal into Qb's base above about 1 MHz. When v(B2) rises Qb sinks less, so B2 sees a
negative conductance of about gm(Qb) gm(Qs) RL, which follows IC1 through gm(Qb). RL is rsil, whose
+3100 ppm/K nearly makes up the 1/T of gm(Qs) between -40 and 85 C.

The circuit exists only in copies of the schematic netlist that ``tclsh benches/q_study.tcl``
writes. At each corner the IC1 reference is searched (with an ideal di in the copy, as the corner
table does) until L at 500 MHz is 5.0 nH. The figures below are from that command on commit
2c1b4a1's schematic (attempts a2_6, a2_12, a2_24), beside the flat design under the same search.

.. list-table::
   :header-rows: 1

   * - corner
     - flat: Q / IC1 mA
     - RL 6 ohm: Q / Re(Z) min
     - RL 12 ohm: Q / Re(Z) min
     - RL 24 ohm: Q / Re(Z) min / L band
   * - tt
     - 1.12 / 0.359
     - 1.56 / 10.1
     - 1.79 / 8.75
     - 2.55 / 5.89 / 3.69 to 5.42
   * - slow_cold
     - 1.21 / 0.314
     - 1.44 / 10.8
     - 1.56 / 9.97
     - 1.90 / 8.25 / 4.02 to 5.43
   * - slow_hot
     - 1.02 / 0.878
     - 1.26 / 0.80
     - 1.44 / -2.65
     - 2.01 / -10.1 / 4.20 to 5.71
   * - fast_cold
     - 1.25 / 0.153
     - 2.53 / 5.11
     - 3.22 / 3.85
     - 6.86 / 1.38 / 2.74 to 5.18
   * - fast_hot
     - 1.02 / 0.383
     - 1.34 / 11.6
     - 1.49 / 10.4
     - 1.96 / 7.97 / 3.77 to 5.33

It falls short in three ways. The cancellation does not line up over the corners: one RL that
lifts tt to 2.6 gives fast_cold 6.9, because at fast_cold's low IC1 (0.16 mA) the follower's
admittance is no longer set by gm1 alone. At slow_hot, where the search needs 0.8 mA, Re(Z)
goes negative near 1.9 GHz already at RL = 12 ohm, with Q at 1.44. And the circuit breaks the
supply row: with its 1:1 mirror reference (another IC1) and Qs at Q2's current density
(0.3 mA), the supply current at the trimmed points is 4.41 mA at tt and 5.26 mA at slow_hot,
against 4.0 mA (the flat design draws 3.38 and 3.91 mA there; these figures include the
search's ideal di, which the real bias would supply). The best worst-corner Q with Re(Z) above
zero at every corner is 1.26 (RL = 6 ohm, slow_hot).

Attempt 3: the same, band-limited
---------------------------------

Attempt 2 pointed at its high-frequency end: the negative conductance stays broadband, and at
slow_hot the port's margin near 2 GHz is thin even without it (the corner table of the extracted
flat core already shows Re(Z) negative there at slow_hot's IC1). So attempt 3 drives Qb's base
through a series resistor Rser, which with Qb's input capacitance rolls the drive off near 1 GHz,
and raises RL to make up the loss at 500 MHz. The sizing changes of the probe (a larger IC2, Q2 as
parallel devices) were not taken, because the supply is already over its row in attempt 2.
From ``tclsh benches/q_study.tcl`` on the same commit (a3_24, a3_48, a3_96):

.. list-table::
   :header-rows: 1

   * - corner
     - RL 24, Rser 10k: Q / Re(Z) min
     - RL 48, Rser 20k: Q / Re(Z) min / L band
     - RL 96, Rser 20k: Q / Re(Z) min
   * - tt
     - 1.95 / 7.93
     - 2.18 / 6.36 / 3.91 to 5.01
     - 4.99 / 1.97
   * - slow_cold
     - 1.66 / 9.20
     - 1.77 / 7.90 / 4.19 to 5.02
     - 2.75 / 4.41
   * - slow_hot
     - 1.40 / 1.71
     - 1.45 / 1.65 / 4.60 to 5.47
     - 1.99 / -2.09
   * - fast_cold
     - 3.97 / 2.80
     - 5.27 / 0.96 / 2.67 to 5.01
     - -11.7 / -3.66
   * - fast_hot
     - 1.64 / 9.31
     - 1.86 / 7.52 / 3.87 to 5.00
     - 3.88 / 2.79

The band limit kept slow_hot positive up to RL = 48 ohm, and tt reached Q = 4.99 at 96 ohm, but
slow_hot again turned negative near 2 GHz before its Q passed 2, and fast_cold over-cancelled. The
search raised IC1 by a third to a half for the same 5 nH (1.13 to 1.32 mA at slow_hot), which
costs supply current as well. The best worst-corner Q with Re(Z) above zero at every corner is
1.45 (RL = 48 ohm, Rser = 20 kohm, slow_hot), with L at 100 MHz below 4 nH at tt and fast_cold.

Neither attempt was laid out or extracted: both fail on the schematic, so the core keeps the flat
design, the ring, mismatch and load checks of an adopted circuit were not run, and no
architecture change went to review.

Analysis
--------

The flat design is bounded by eq. 3.4, omega L/(L/(Rpi1 C1) + 1/gm2), which at the drawn IC2
gives 0.91 (slow_hot) to 1.49 (fast_cold) over the corners for 5 nH; the measured flat Q lies
within about 2% of it where L is 5 nH. With ideal HBTs and the drawn capacitor ratios the exact eq. 2.3 tops out near
1.5 (the probe quoted in the issue). Q = 4 needs Re(Z) of 3.9 ohm, so about 10 ohm of the
13 to 15 ohm must be cancelled, and the cancelling conductance at B2 must match the follower's
own output admittance within a few percent: the probe with an ideal fraction k of that admittance
found a common window of only 1.057:1 in k. The circuits above miss that window by a factor of
2 to 3 between corners, because their conductance follows gm(Qb) gm(Qs) RL while the follower's
admittance depends on IC1, beta and the network as well. Per-corner trim bits for k would not
rescue it on these figures: tt passes Q = 4 between RL = 48 and 96 ohm but with L at 100 MHz
below 4 nH, slow_cold and fast_hot stay under 4 up to 96 ohm, and slow_hot has no window at all,
since its Re(Z) near 2 GHz goes negative before Q reaches 2. The supply row is broken by the
extra branches as well. The best figure reached is Q = 1.45 at the worst corner
with Re(Z) positive everywhere (attempt 3), and 4.99 at tt alone. The row q_500m stays unmet,
with these three attempts as its record.
