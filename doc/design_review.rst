Design review
=============

This table carries every finding of the design review of the architecture, and every case of the
second review of the plan that held, with what the project did about it. A finding is closed only
by the test or run named in its last column. Where that test or run does not exist yet, the column
says so, and the part is on the pending list.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The closed form of eq. 2.14 to 2.19 sized for 5 nH gives about 21 nH in the exact eq. 2.3 at
       our own operating point, because the dropped terms add about (Cpi1 + Cpi2)/(gm1 gm2).
     - high
     - ``hohga::design`` sizes against the nodal solve of ``hohga::zin``, extended with re, rb,
       Cmu, the admittance at P, B1, B2 and C1, the rsil strings as RC ladders with their bodies on
       B2 and the strap estimates. It asks the closed form for whatever L lands the nodal solve on
       the target, and rejects a network whose nodal L misses it by more than 5%.
     - The tool tests ``zin-finding1`` (21.15, 21.65 and 23.03 nH at 0.1, 0.5 and 1 GHz for a
       5 nH request), ``design-exact-network``, ``design-reason-l`` (a nodal L 4.8% and 5.2% from
       the target) and ``design-against-schematic`` (the sized core's prediction against an ngspice
       AC run of its schematic, 0.7% in L and 1.7% in Re(Z) at 500 MHz); the row l_sized at tt on
       the extracted core.
   * - 2
     - With constant bias currents L follows T squared, and the IC2 trim alone cannot hold 4 to 6 nH
       from fast_cold to slow_hot.
     - high
     - IC1 with a temperature law of its own, and the corner table before the trimmed layout. The
       table is built (doc/corners.rst); the bias cell and the trim are not yet, so the core still
       has fixed currents.
     - The corner table of ``bin/hohga corners``: at every corner and crossing the IC1 that gives
       5.0 nH at 500 MHz, its span, the span of gm1 gm2 and the fitted temperature exponent. The
       ac bench at five corners shows the spread of the untrimmed core.
   * - 3
     - Port THD is about i_peak/(2 IC2), so IC2 below about 2.6 mA fails 10% at 0.5 mA peak.
     - high
     - IC2 stays at 2.6 mA or more at every code and corner. The fixed core carries 2.85 mA at tt.
     - The tran bench, not built yet (pending).
   * - 4
     - A fixed Ish through a large Rf1 + Rf2 pulls V(P) to near zero and saturates Q2.
     - high
     - The sizing sets Ish to about 0.65 V/(Rf1 + Rf2). For the first core that is 19 uA, one unit
       of the PMOS mirror.
     - The supply bench (vce_max_v), and V(P) in its printout.
   * - 5
     - The DC budget left out the rsil temperature coefficient, used a VBE slope of -1.8 mV/K, and a
       50 uA clamp of Nx = 1 diodes forward-biases Q1's base-collector junction.
     - medium
     - Budget with the model's own laws. The clamp has two diode-connected npn13G2 and a small rppd
       in series, fed with 0.4 mA, so that VBC1 stays below zero.
     - The supply bench, which prints vbc_q1 at every corner. The crossings run is not done yet.
   * - 6
     - Capacitance from B1 or N1 to ground adds series resistance, and each rsil body carries about
       6.8 fF per kilohm.
     - high
     - The rsil bodies are tied to B2 in the schematic and drawn over a B2 well where the rules allow,
       so their capacitance merges into Cb1 and Cb2.
     - The ac bench on the extracted core; ``hohga::zin`` models cgp, cgn1 and cgb1, checked against
       an ngspice AC run in the test ``zin-ngspice``.
   * - 7
     - About 0.25 pF at P resonates with 5 nH near 4.5 GHz, where a Re(Z) that is falling at 2 GHz
       can be negative, and a current-driven AC run above 2 GHz was not looked at.
     - high
     - The ac bench sweeps to 20 GHz and the rin_wide row holds Re(Z) positive from 2 to 20 GHz.
     - The ac bench (rin_wide_ohm) at five corners, and the ring rows of our own.
   * - 8
     - The trim rule could pick a code that fails a row, and a failed pick voided the figures.
     - medium
     - The trim qualifies on every AC row of the limits file and prints its best figures when no code
       qualifies. Not built yet.
     - The trim tests, which come with ``hohga::trim`` (pending).
   * - 9
     - The trim can absorb a planted design fault of -30% to +35% in L.
     - medium
     - Layout-only faults for Cf1 and Q2 go to lvs. Design faults are added only once the tool shows
       them outside the trim's reach.
     - The faults q2_emitter_count_layout and cf1_halved_layout (lvs), and the design faults
       checked first with ``bin/hohga predict`` on extracted copies: cf1_halved breaks the row
       l_sized at tt (5.571 nH against 5.25). q2_emitter_count (Nx = 8) stayed inside it at
       5.232 nH on the core before hohga_bias, a listed miss kept at its planted value; on the core
       with the cell the sign-off run of commit aa206ff extracts 5.355 nH, and l_sized catches it.
   * - 10
     - A flat design reaches a Q of about 1.2 to 1.4 at 500 MHz within 4 mA, against 4.
     - high
     - None to the limit. The Q study looks for a broadband negative resistance and more gm per
       milliampere in Q2.
     - The q_500m row, which stays on the pending list, and doc/q_study.rst: attempt 1 (the flat
       design, within about 2% of the eq. 3.4 bound), attempts 2 and 3 (a negative conductance at
       B2 made of Q1's emitter sink, broadband and band-limited, ``tclsh benches/q_study.tcl``),
       worst-corner Q 1.02, 1.26 and 1.45 at trimmed points on the schematic.
   * - 11
     - At 3% unit mismatch one of 30 fixed seeds fails DNL with a chance of about 8%.
     - low
     - hohga_dac5's units: sg13_hv_pmos 2 um / 1 um (2 um2) in the IC2 array and sg13_hv_nmos
       4 um / 2 um (8 um2) in the IC1 array, each under its own cascode, in common-centroid arrays
       with dummies.
     - The rows dnl_ic2 and dnl_ic1 (dac bench, 30 samples). ``signoff sim signoff/hohga.toml dac
       --corner C`` on the extracted cell of commit 275b3a9 at the five corners: worst DNL
       0.140 LSB (IC2) and 0.218 LSB (IC1), both at fast_cold, doc/hohga_dac5.rst.
   * - 12
     - At 3.0 V and V(P) near 1.33 V a cascode biased from the IBIAS diode leaves the DAC switch too
       little headroom.
     - medium
     - A low-voltage cascode for the DAC units, gated from the core's CASP line as the fixed IC2
       source is, and for the IC1 array a CASN line of its own.
     - The dac bench at the 3.0 V corners with P held at 1.31 V, on the extracted cell of commit
       275b3a9: the IC2 unit keeps 0.42 to 0.58 V and its switch 0.20 to 0.33 V
       (doc/hohga_dac5.rst). The supply bench of the top cell is not run yet (no top cell).
   * - 13
     - The CI budget rests on an extracted AC sweep taking under about 2 s, which was not known.
     - low
     - Time one sweep on the first extracted core before the trim search is written. The sweep
       needs nodesets for its operating point (``benches/nodeset.inc``): from zero, Newton fails and
       ngspice falls back to gmin stepping, 470 iterations over the 330 extracted MOS fingers.
     - One ac deck on ``build/extracted/hohga_core.spice`` at tt, run three times with plain
       ``ngspice -b``: 0.67 to 0.74 s wall with the nodesets, 12.9 to 14.0 s without. The whole
       of ``.ci/run`` on commit e76bc9a, sign-off included, took 79 s.
   * - 14
     - Delta-VBE over rhigh rises about T^1.67 where L needs T^2.07, and rhigh's sheet corner moves
       IC1 by a further 1.67:1, paired with the HBT the wrong way, so the trim would need about
       3.7:1 against an array span of 2.2:1.
     - high
     - hohga_bias makes IC1 as IBIAS dVBE/(VBE - 5 dVBE) from unit npn13G2 arrays and one kind of
       rppd, so the sheet resistance cancels, with its law fitted to the corner table's T^2.30.
       The corner table covers the five corners and the crossings of a slow HBT with fast
       resistors and capacitors and the reverse.
     - ``tclsh benches/bias_cell.tcl`` on commit 8b1df99: 3.60% worst error against T^2.30 from
       -40 to 85 C (fitted 2.289), 0.02% between res_wcs and res_bcs; the study
       ``benches/bias_study.tcl rhigh`` gives dVBE/R over rhigh as T^1.79 and 1.62:1 over the
       resistor corners (doc/hohga_bias.rst). With the cell in the core, L at 500 MHz at tt on the
       schematic stays within -3.9% and +0.3% of its 27 C value (``signoff sim ... ac --at
       temp``). On the extracted core (sign-off run of commit 146d362) the process spread is left,
       3.79 nH (fast_cold) to 6.38 nH (slow_cold) at 500 MHz, and at slow_hot the law's IC1
       drives Re(Z) to -21.5 ohm at 2 GHz (pending). The corner table (doc/corners.rst), made on the
       core with the cell at commit 7c1a3fb, asks for IC1 from 0.162 mA (fast_cold) to 0.872 mA
       (slow_hot), a fitted T^2.14 over the tt points.
   * - 15
     - The budget added up to 3.87 mA, and with low rhigh the IC1 branch reached 0.80 mA at the hot
       corners (4.10 mA in all); a negative conductance built as its own replica adds 0.43 mA.
     - high
     - The C1 feed is the whole IC1 branch (the IC1 array will dump into C1), the feed follows the
       law current, so it does not grow with a resistor corner, and no negative conductance is in
       the core.
     - The supply bench at every corner (row idd) and the budget table of doc/hohga_bias.rst: 3.805
       mA at slow_hot on the schematic of commit 8b1df99, of which the C1 feed is 0.646 mA.
   * - 16
     - Resistance R between B2 and Cb2 adds about omega^2 L R Cb2 to Re(Z). With the first core's
       35 ohm, 2.2 pF and 5 nH that is 3.6 ohm at 500 MHz, and a flat negative conductance then has
       to take a rising Re(Z) to near zero.
     - high
     - Sign-off extracts every cell with wire resistance. Cb2's bottom plate returns on Q2's emitter
       bar through via fields, B2 reaches the top plate through one wide stack, and the extracted
       loop is held to 1 ohm by a row of our own. The HBT straps, which the extraction leaves out,
       are estimated from the geometry in the core's design note, and ``hohga::design`` puts them
       and the loops of Cb1 and Cb2 into the nodal solve.
     - The rc run of the first core on commit 37d53bd (31.5 ohm of B2 wire and 9.2 ohm of VSS mesh,
       L at 1 GHz 2.55 nH at tt) and of the redrawn core on commit e26ca2c (0.93 ohm, L from 5.01
       to 5.44 nH, Q 0.938). The row cb2_loop with the fault cb2_return_mesh. The zin test
       ``zin-extras-move`` shows rcb1 and rcb2 acting on Z.
   * - 17
     - Diodes at a small standing current forward-bias VBC1 again when hot, and an NMOS follower
       runs out of headroom at 3.0 V.
     - medium
     - hohga_bias feeds C1 from M_feed at the law current plus 9.7%, and a shunt under a gate loop
       holds C1 about 0.15 V above a replica of V(B1) (two unit npn diodes on the law current and
       a constant drop in rppd). The shunt's standing current is the feed's margin.
     - The row vcb1 (V(C1) - V(B1) at least 0, supply bench, every corner) and the row vce. On the
       schematic of commit 8b1df99: V(C1) - V(B1) 0.128 V (fast_hot) to 0.188 V (slow_cold), and
       0.153 to 0.180 V at tt from -40 to 85 C. The sign-off run of commit 146d362 on the
       extracted core: 0.151 V (fast_hot) to 0.208 V (slow_cold).
   * - 18
     - A DAC unit of 0.5 um2 mismatches by about 3.6% in current, so about 31% of runs of 30 seeds
       hold a sample that fails DNL.
     - medium
     - About 2 um2 per PMOS unit and 8 um2 per NMOS unit, the sizes of finding 11.
     - As for finding 11. The cell is 69.97 um by 70.90 um (4961 um2), a quarter of the area
       target, mostly the two arrays with their dummy rings.
   * - 19
     - At slow_hot and code 31 the budget has no room for a replica near 0.94 IC1.
     - high
     - An attempt of the Q study counts only with every branch in the budget. Attempts 2 and 3
       add a 1:1 npn mirror reference and an inverter at Q2's current density, and were not
       adopted. The budget of the core with hohga_bias is tabled at slow_hot; at code 31 it closes
       only if the DAC keeps IC2 near its fixed 2.84 mA and takes its span on IC1.
     - ``tclsh benches/q_study.tcl``: 4.41 mA at tt and 5.26 mA at slow_hot at the trimmed points
       of attempt 2 (the flat design 3.38 and 3.91 mA), search currents included (doc/q_study.rst).
       The budget table of doc/hohga_bias.rst: 3.805 mA at slow_hot on the schematic of commit
       8b1df99, about 3.97 mA at code 31 with IC2 held and 4.23 mA with the plan's 3.1 mA of IC2;
       the DAC (hohga_dac5, 313 to 326 uA of its own at every code) is not joined to the core in a
       top cell yet, so code 31 is an estimate.
   * - 20
     - A fixed share of the C1 feed cannot carry a replica that must follow IC1 over the codes.
     - high
     - Attempts 2 and 3 make Q1's emitter sink itself the negative conductance, so its current is
       IC1 and follows the reference. They failed on the corners, not on this point.
     - doc/q_study.rst, attempts 2 and 3.
   * - 21
     - The 10% area sigma of every npn13G2 moves k by more than its window.
     - high
     - Build k from several devices at low density. Not reached: no circuit met the corners at
       nominal, so no mismatch run was made.
     - None yet; the rows over 30 samples come only with an adopted circuit.
   * - 22
     - With no standing clamp current C1 is no RF ground and moves Yf.
     - medium
     - cc1, 8 pF of cmim from C1 to VSS in hohga_bias, beside the shunt's loop. ``hohga::design``
       reads C1's admittance into the nodal solve.
     - The row c1_rf (clamp bench, at most 250 ohm from 100 MHz to 2 GHz at every corner): 199 ohm
       at 100 MHz at tt on the schematic of commit 8b1df99, 180 to 220 ohm over the five corners on
       the extracted core in the sign-off run of commit 146d362. The Q study's windows were not
       found again with the final clamp.
   * - 23
     - The ring bench's 100 fC kick into about 0.25 pF at P was taken as a 0.4 V step, far from
       small signal.
     - medium (did not hold)
     - No change to the kick. The pulse is long against the port's resonance near 4.5 GHz, so its
       charge passes through the inductor. The pulse was made exactly 100 fC (0.9 ns flat with
       0.1 ns edges), and the bench prints the peak excursion of V(P).
     - The ring bench on the redrawn, rc-extracted core on commit e26ca2c: V(P) moves by 5.9 mV at
       tt and by 4.1 mV (fast_cold) to 7.6 mV (slow_hot) at the other corners.

Cases of the second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Case
     - Fix
     - Covered by
   * - 1
     - A start-up row that watches IC2 passes on a part whose PTAT cell stays at zero current,
       because the DC loop forces IC2 from the IBIAS mirrors while Q1 carries only Q2's base
       current. A single fast ramp can also kick a cell into life that hangs on a slow supply.
     - The start-up rows watch Q1's emitter current as well as IC2, each within 5% of its live DC
       value, after ramps of 1 us and of 10 ms. The PTAT cell is not built yet.
     - The rows startup_ic2 and startup_i1 of our configuration. Their bench comes with the PTAT
       cell (pending).
   * - 2
     - A positive Re(Z) at every frequency does not exclude a right-half-plane pole, so an open port
       can oscillate while every AC row passes.
     - A transient with P open: a 100 fC pulse into P, and the peak-to-peak ringing at P and in IC2
       from 3 to 5 us must be under 1% of that in the first microsecond.
     - The ring bench and the rows ring_p and ring_ic2, at five corners on the extracted core.
   * - 3
     - ``hohga::trim`` as planned takes only L at 500 MHz and the Rin minimum per code, so a user can
       be given a code that fails rin_wide, and q_500m plays no part in the pick.
     - ``hohga::trim`` will take every ac figure per code (l_min, l_max, q_500m, rin_min, rin_wide).
       Among the codes that meet the L band, rin_min and rin_wide it prefers those that also meet
       q_500m, then the L nearest 5 nH, and the lower code on a tie. The ac and tran benches both
       call it. Not built yet.
     - The trim tests, which come with ``hohga::trim`` (pending).
   * - 4
     - Power-up drives Q2's VCE past 1.4 V: P follows VDD until B2 is driven, then sits near VBE1 +
       VBE2 until M_ish has headroom.
     - None adopted; three hold circuits tried (Start-up study).
     - Rows vce_startup and vce_late, pending.
