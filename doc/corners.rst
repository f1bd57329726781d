Corners of hohga_core
=====================

This page is generated. The command

    bin/hohga corners netlist=build/netlist/hohga_core.spice target=5n out=doc/corners.rst run=build/corners

wrote it at commit a0d0adc with uncommitted changes, on the netlist ``build/netlist/hohga_core.spice``.

At each point the search sets Q1's emitter current so that L at 500 MHz is 5.00 nH, with
IC2 as drawn. It runs on a copy of the netlist in which an ideal source draws the extra current
di out of B2 and a second one feeds the same into C1, so the clamp keeps its own current. The
figures at the found current come from the ac bench of sign-off and from the operating point.
The L band is the lowest and highest L from 100 MHz to 1 GHz. gm1 and gm2 are the effective
transconductances with re folded in. The points are the corners of the specification
(Specification of the HOHGA active inductor, corners), the tt corner at the coldest and hottest
of their temperatures, and the crossings of a slow HBT with fast resistors and capacitors and
the reverse at both temperature extremes and both supply extremes.

.. list-table::
   :header-rows: 1

   * - point
     - MOS
     - HBT
     - R
     - C
     - VDD (V)
     - T (C)
     - IC1 (mA)
     - L band (nH)
     - Re(Z) min to 2 GHz (ohm)
     - Re(Z) min 2 to 20 GHz (ohm)
     - Q at 500 MHz
     - gm1 (mS)
     - gm2 (mS)
     - gm1 gm2 (mS^2)
     - misses
   * - tt
     - tt
     - typ
     - typ
     - typ
     - 3.3
     - 27
     - 0.356
     - 4.61 to 5.34
     - 13.8
     - 28.2
     - 1.12
     - 8.9
     - 76.1
     - 675
     - ok
   * - slow_cold
     - ss
     - wcs
     - wcs
     - wcs
     - 3.0
     - -40
     - 0.312
     - 4.54 to 5.37
     - 12.6
     - 31.5
     - 1.22
     - 8.8
     - 83.3
     - 734
     - ok
   * - slow_hot
     - ss
     - wcs
     - wcs
     - wcs
     - 3.0
     - 85
     - 0.868
     - 4.53 to 5.68
     - 7.35
     - 9.32
     - 1.02
     - 12.4
     - 63.6
     - 788
     - ok
   * - fast_cold
     - ff
     - bcs
     - bcs
     - bcs
     - 3.6
     - -40
     - 0.152
     - 4.64 to 5.01
     - 10.9
     - 36.7
     - 1.26
     - 6.1
     - 97.1
     - 589
     - ok
   * - fast_hot
     - ff
     - bcs
     - bcs
     - bcs
     - 3.0
     - 85
     - 0.381
     - 4.68 to 5.27
     - 14.9
     - 29
     - 1.03
     - 8.7
     - 69.9
     - 610
     - ok
   * - tt_cold
     - tt
     - typ
     - typ
     - typ
     - 3.3
     - -40
     - 0.212
     - 4.59 to 5.20
     - 11.8
     - 35.2
     - 1.24
     - 7.4
     - 89.7
     - 660
     - ok
   * - tt_hot
     - tt
     - typ
     - typ
     - typ
     - 3.3
     - 85
     - 0.541
     - 4.63 to 5.47
     - 13.9
     - 19.9
     - 1.03
     - 10.4
     - 66.7
     - 691
     - ok
   * - hbt_slow_cold_3v0
     - ss
     - wcs
     - bcs
     - bcs
     - 3.0
     - -40
     - 0.227
     - 4.59 to 5.11
     - 12.8
     - 33.4
     - 1.12
     - 7.2
     - 83.2
     - 602
     - ok
   * - hbt_slow_cold_3v6
     - ss
     - wcs
     - bcs
     - bcs
     - 3.6
     - -40
     - 0.226
     - 4.60 to 5.11
     - 12.7
     - 33.9
     - 1.12
     - 7.2
     - 83.3
     - 603
     - ok
   * - hbt_slow_hot_3v0
     - ss
     - wcs
     - bcs
     - bcs
     - 3.0
     - 85
     - 0.573
     - 4.60 to 5.34
     - 16.8
     - 29.9
     - 0.92
     - 10.0
     - 63.5
     - 633
     - ok
   * - hbt_slow_hot_3v6
     - ss
     - wcs
     - bcs
     - bcs
     - 3.6
     - 85
     - 0.572
     - 4.61 to 5.34
     - 16.8
     - 29.3
     - 0.93
     - 10.0
     - 63.6
     - 633
     - ok
   * - hbt_fast_cold_3v0
     - ff
     - bcs
     - wcs
     - wcs
     - 3.0
     - -40
     - 0.195
     - 4.59 to 5.28
     - 10.8
     - 32.3
     - 1.38
     - 7.4
     - 97.1
     - 717
     - ok
   * - hbt_fast_cold_3v6
     - ff
     - bcs
     - wcs
     - wcs
     - 3.6
     - -40
     - 0.195
     - 4.60 to 5.28
     - 10.8
     - 31.8
     - 1.38
     - 7.4
     - 97.3
     - 717
     - ok
   * - hbt_fast_hot_3v0
     - ff
     - bcs
     - wcs
     - wcs
     - 3.0
     - 85
     - 0.507
     - 4.65 to 5.59
     - 7.31
     - 9.49
     - 1.14
     - 10.7
     - 70.1
     - 750
     - ok
   * - hbt_fast_hot_3v6
     - ff
     - bcs
     - wcs
     - wcs
     - 3.6
     - 85
     - 0.505
     - 4.66 to 5.59
     - 6.9
     - 8.83
     - 1.15
     - 10.7
     - 70.2
     - 750
     - ok

Spans
-----

.. list-table::
   :header-rows: 1

   * - figure
     - least
     - at
     - greatest
     - at
     - greatest over least
   * - IC1
     - 0.1524 mA
     - fast_cold
     - 0.8676 mA
     - slow_hot
     - 5.69
   * - gm1 gm2
     - 589.3 mS^2
     - fast_cold
     - 787.9 mS^2
     - slow_hot
     - 1.34

Over tt, tt_cold and tt_hot, IC1 goes as T^n with n = 2.178, fitted by least squares of ln IC1 on ln T with T in kelvin.

Misses
------

A point misses a row when its L band leaves 4.0 to 6.0 nH (rows l_min and l_max),
when Re(Z) from 100 kHz to 2 GHz falls to 0.01 ohm or below (row rin_min), or when
Re(Z) from 2 to 20 GHz falls to 0.01 ohm or below (row rin_wide).

Every point reaches the target and meets these rows.
