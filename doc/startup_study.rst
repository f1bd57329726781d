Start-up study
==============

The locked row vce_startup holds the collector-emitter voltage of every HBT at or below 1.4 V at
any instant while VDD ramps from zero, in 1 us and in 10 ms, with IBIAS drawn from the start. The
core as drawn misses it at every corner, always on Q2, and our own row vce_late, with IBIAS drawn
only 10 us after a 1 us ramp, misses it by more. This page explains why and records three
attempts at a hold circuit. None is adopted, so both rows stay on the pending list.

Why the core misses
-------------------

Q2's VCE is V(P). Two things drive it up while VDD comes up.

* Below about 1.6 V of VDD, P follows VDD within a few millivolts. The IC2 mirror (M_c2 with its
  cascode) and the current through the feedback network from B1 pull P up, and nothing pulls it
  down, because Q2 has no base drive until Q1 drives B2 to about 0.8 V.
* Once Q1 and Q2 conduct, the DC loop holds P at VBE1 + VBE2 - Ish (Rf1 + Rf2 + Rs). M_ish sources
  Ish into B1, which sits at VBE1 + VBE2, so Ish is only partly there until VDD is about one
  saturation voltage above B1. P therefore stays near B1, 1.5 to 1.7 V, until VDD passes about
  2.0 V, and then falls to its working level.

IC2 plays no part in the second phase: P = B1 - I(R) R for whatever IC2 is, as long as Q2 is
active. So a hold must keep the loop inactive while VDD is between about 1.4 V and the point where
Ish has its headroom, with P low and every other HBT safe, and then release the loop without an
overshoot. Q1 is the hard part. Its collector C1 is fed by M_feed whether Q1 conducts or not and
is held by the C1 clamp only while Q1 takes the feed, so any hold in which B2 falls while C1 is
fed puts C1 - B2 far above 1.4 V.

With IBIAS drawn late, every mirror of IBIAS, and hohga_bias, start together at full supply. M_c2
comes up within about 0.2 us, long before hohga_bias feeds C1 and M_e1, and P runs to VDD. The
bias cell's own translinear HBTs also pass 1.4 V in that start (up to 1.61 V on the schematic at
slow_cold), so vce_late cannot be met in the core alone.

The figures below come from ``tclsh benches/startup_study.tcl ATTEMPT`` on commit 6fcfda0. It adds
the attempt's devices to a copy of the schematic netlist of hohga_core and hohga_bias and runs the
startup and late decks through ``benches/deck.tcl`` at the five corners. Each figure is the
highest VCE in volts on the run named.

The core as drawn
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - Q2, 1 us
     - Q2, 10 ms
     - Q1, both ramps
     - other HBTs, both ramps
     - Q2 / Q1 / others, IBIAS late
   * - tt
     - 1.687
     - 1.580
     - 0.994
     - 1.132
     - 3.279 / 2.288 / 1.378
   * - slow_cold
     - 1.804
     - 1.698
     - 1.070
     - 1.303
     - 2.990 / 1.960 / 1.610
   * - slow_hot
     - 1.684
     - 1.504
     - 0.987
     - 1.082
     - 2.986 / 2.026 / 1.211
   * - fast_cold
     - 1.776
     - 1.678
     - 1.033
     - 1.157
     - 3.561 / 2.548 / 1.565
   * - fast_hot
     - 1.509
     - 1.467
     - 0.943
     - 0.987
     - 2.973 / 2.098 / 1.126

The rc-extracted core gives the same picture (hohga_core, Start-up).

Attempt 1: IC2 held and P clamped to VSS
----------------------------------------

A replica of M_ish, fed from the PG line so that it also waits for hohga_bias, drives a diode
stack of one npn and one NMOS. Until it conducts, a PMOS holds IC2's cascode gate at VDD and an
NMOS clamps P to VSS. A cap from the detector node to VDD keeps the hold on during a fast ramp.

Q2 is safe in the hold (at most 1.28 V on the slow ramp), but the clamp pulls B1 down through
the network, Q1 turns off, B2 falls to VSS, and M_feed charges C1 to near VDD. Q1's VCE reaches
1.97 to 2.26 V on both ramps at every corner where the runs completed, and 2.95 to 3.56 V with
IBIAS late. The slow ramp stopped on a timestep at fast_cold.

Attempt 2: everything held but Ish, Q2 saturated
------------------------------------------------

A detector of VDD's headroom (a PMOS diode, an npn diode and a sink on the NREF line) forces the
PG line to VDD, which stops the feed, M_e1 and the C1 replica at once, cuts M_ish's gate from
IBIAS, feeds a current into B2 that saturates Q2, and holds IC2's cascode until PG is alive
again. P stays under 0.07 V in the hold, and C1 stays low. The held state is also a DC solution
at full supply: in the study runs the operating point lands in it at slow_hot, fast_cold and
fast_hot (Q1 with no current, which both decks refuse), and the slow ramp stops on a timestep at
the moment of release at tt and slow_cold. Runs of the same circuit outside the study runner, with
the kit's full corner header and only Q1's and Q2's VCE read, found the live operating point and
completed the fast ramp at four corners with P at most 1.23 V, but Q1 reached 1.11 to 1.46 V
after the release, because C1 charges from the feed before Q1 takes it. The pass device on M_ish's
gate also kicks the IBIAS line when it opens, which moves the detector's own reference.

Attempt 3: a staged hold
------------------------

The hold state is chosen so that the release starts near the operating point and runs slowly.

* A PMOS switch (40 um) ties C1 to B2, so the feed drives Q2's base and Q1 has no VCE.
* M_e1's gate is cut from NG by an NMOS pass and pulled to VSS, so that the feed is not spent on
  B2 before Q1 can carry it. The NG line itself, and the C1 replica on it, stay alive.
* A PMOS from P to B2 (body on P) feeds Q2's base whenever P passes one threshold, which holds P
  before the feed is alive.
* IC2's cascode is held at VDD until the PG line is alive.
* The detector's output rises at about 0.6 V/us into 1 pF. M_e1 is released first, when it
  passes about 0.7 V, and the C1 switch opens behind it through a follower one threshold lower.

This is the only attempt that meets vce_startup on any ramp.

.. list-table::
   :header-rows: 1

   * - corner
     - 1 us ramp, Q2 / Q1 / others
     - 10 ms ramp, Q2 / Q1 / others
     - IBIAS late, Q2 / Q1 / others
   * - tt
     - 1.023 / 1.017 / 1.148
     - 1.034 / 0.990 / 0.940
     - 1.058 / 1.972 / 1.371
   * - slow_cold
     - stopped on a timestep
     - stopped on a timestep
     - 1.198 / 1.711 / 1.610
   * - slow_hot
     - 0.968 / 1.112 / 1.092
     - 0.796 / 0.971 / 0.855
     - 1.025 / 1.745 / 1.197
   * - fast_cold
     - stopped on a timestep
     - stopped on a timestep
     - 1.299 / 2.157 / 1.564
   * - fast_hot
     - 0.909 / 1.026 / 1.001
     - 0.919 / 0.922 / 0.848
     - 0.918 / 1.737 / 1.129

The deck runs the fast ramp first and stops at the first failed analysis, so a slow ramp that
stops on a timestep also takes the fast ramp's figures with it. Runs of close variants outside
the study runner, with only Q1's and Q2's VCE read, kept Q2 under 1.30 V and Q1 under 1.11 V on
the fast ramp at all five corners. The slow ramp stops on a timestep at the cold corners exactly
where the detector releases the hold, and which device ngspice names (the replica HBT of
hohga_bias, Q1 or Q2) changes with each small change to the circuit: a variant that passed
slow_cold failed at tt instead. On those variants a step held to 2 us, second-order Gear and the
trapezoidal rule did not help. With IBIAS late, Q2
stays under 1.3 V, but Q1 reaches 1.71 to 2.16 V and the bias cell's HBTs up to 1.61 V, as on
the core as drawn.

What is left
------------

Attempt 3 shows that a hold can keep every HBT under 1.4 V on both ramps at three corners, at
the price of 18 transistors, 1.15 pF of MIM and about 21 uA of standing current, but it is not adopted: a hold whose
release cannot be simulated at two corners cannot be signed off, and the extracted core is
harder to simulate than the schematic. The next step is a release that does not switch Q2 out of
saturation at all, or a hohga_bias whose start does not overshoot, which vce_late needs in any
case. Until then the port table asks for IBIAS to be drawn from the start of the supply ramp, and
both rows stay pending.
