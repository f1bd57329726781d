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

Attempts 2 and 3
----------------

Not made yet. They cancel the flat loss with a negative conductance at B2.
