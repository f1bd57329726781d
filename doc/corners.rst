Corners of hohga_core
=====================

This page is generated. The command

    bin/hohga corners netlist=build/extracted/hohga_core.spice target=5n out=doc/corners.rst run=build/corners

wrote it at commit 7c1a3fb, on the netlist ``build/extracted/hohga_core.spice``.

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
     - 0.373
     - 4.46 to 5.43
     - 12.5
     - 6.66
     - 1.13
     - 9.1
     - 76.0
     - 695
     - ok
   * - slow_cold
     - ss
     - wcs
     - wcs
     - wcs
     - 3.0
     - -40
     - 0.325
     - 4.37 to 5.46
     - 12.3
     - 6.71
     - 1.24
     - 9.0
     - 83.3
     - 751
     - ok
   * - slow_hot
     - ss
     - wcs
     - wcs
     - wcs
     - 3.0
     - 85
     - 0.872
     - 4.48 to 5.60
     - -23
     - -1.36e+03
     - 0.99
     - 12.4
     - 63.6
     - 787
     - rin_min, rin_wide
   * - fast_cold
     - ff
     - bcs
     - bcs
     - bcs
     - 3.6
     - -40
     - 0.162
     - 4.39 to 5.19
     - 11
     - 7.76
     - 1.30
     - 6.4
     - 97.1
     - 619
     - ok
   * - fast_hot
     - ff
     - bcs
     - bcs
     - bcs
     - 3.0
     - 85
     - 0.403
     - 4.55 to 5.37
     - 15.2
     - 6.7
     - 1.02
     - 9.1
     - 69.9
     - 634
     - ok
   * - tt_cold
     - tt
     - typ
     - typ
     - typ
     - 3.3
     - -40
     - 0.223
     - 4.37 to 5.33
     - 11.9
     - 7.16
     - 1.27
     - 7.6
     - 89.7
     - 685
     - ok
   * - tt_hot
     - tt
     - typ
     - typ
     - typ
     - 3.3
     - 85
     - 0.561
     - 4.54 to 5.49
     - -0.322
     - -47.6
     - 1.01
     - 10.6
     - 66.7
     - 705
     - rin_min, rin_wide
   * - hbt_slow_cold_3v0
     - ss
     - wcs
     - bcs
     - bcs
     - 3.0
     - -40
     - 0.241
     - 4.39 to 5.28
     - 12.9
     - 7.2
     - 1.14
     - 7.5
     - 83.1
     - 627
     - ok
   * - hbt_slow_cold_3v6
     - ss
     - wcs
     - bcs
     - bcs
     - 3.6
     - -40
     - 0.241
     - 4.39 to 5.27
     - 12.9
     - 7.24
     - 1.15
     - 7.5
     - 83.3
     - 627
     - ok
   * - hbt_slow_hot_3v0
     - ss
     - wcs
     - bcs
     - bcs
     - 3.0
     - 85
     - 0.599
     - 4.50 to 5.41
     - 16.5
     - 6.43
     - 0.91
     - 10.2
     - 63.5
     - 648
     - ok
   * - hbt_slow_hot_3v6
     - ss
     - wcs
     - bcs
     - bcs
     - 3.6
     - 85
     - 0.598
     - 4.51 to 5.40
     - 16.2
     - 6.45
     - 0.91
     - 10.2
     - 63.6
     - 648
     - ok
   * - hbt_fast_cold_3v0
     - ff
     - bcs
     - wcs
     - wcs
     - 3.0
     - -40
     - 0.205
     - 4.38 to 5.41
     - 10.9
     - 7.11
     - 1.42
     - 7.6
     - 97.1
     - 742
     - ok
   * - hbt_fast_cold_3v6
     - ff
     - bcs
     - wcs
     - wcs
     - 3.6
     - -40
     - 0.204
     - 4.39 to 5.40
     - 10.9
     - 7.14
     - 1.43
     - 7.6
     - 97.3
     - 742
     - ok
   * - hbt_fast_hot_3v0
     - ff
     - bcs
     - wcs
     - wcs
     - 3.0
     - 85
     - 0.523
     - 4.56 to 5.58
     - -19.5
     - -2e+03
     - 1.12
     - 10.9
     - 70.1
     - 764
     - rin_min, rin_wide
   * - hbt_fast_hot_3v6
     - ff
     - bcs
     - wcs
     - wcs
     - 3.6
     - 85
     - 0.522
     - 4.57 to 5.57
     - -19.3
     - -1.6e+03
     - 1.12
     - 10.9
     - 70.2
     - 764
     - rin_min, rin_wide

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
     - 0.1622 mA
     - fast_cold
     - 0.8717 mA
     - slow_hot
     - 5.37
   * - gm1 gm2
     - 619.2 mS^2
     - fast_cold
     - 787.3 mS^2
     - slow_hot
     - 1.27

Over tt, tt_cold and tt_hot, IC1 goes as T^n with n = 2.138, fitted by least squares of ln IC1 on ln T with T in kelvin.

Misses
------

A point misses a row when its L band leaves 4.0 to 6.0 nH (rows l_min and l_max),
when Re(Z) from 100 kHz to 2 GHz falls to 0.01 ohm or below (row rin_min), or when
Re(Z) from 2 to 20 GHz falls to 0.01 ohm or below (row rin_wide).

* slow_hot misses rin_min. Re(Z) from 100 kHz to 2 GHz falls to -22.97 ohm, not above the 0.01 ohm of row rin_min.
* slow_hot misses rin_wide. Re(Z) from 2 to 20 GHz falls to -1355 ohm, not above the 0.01 ohm of row rin_wide.
* tt_hot misses rin_min. Re(Z) from 100 kHz to 2 GHz falls to -0.3215 ohm, not above the 0.01 ohm of row rin_min.
* tt_hot misses rin_wide. Re(Z) from 2 to 20 GHz falls to -47.65 ohm, not above the 0.01 ohm of row rin_wide.
* hbt_fast_hot_3v0 misses rin_min. Re(Z) from 100 kHz to 2 GHz falls to -19.53 ohm, not above the 0.01 ohm of row rin_min.
* hbt_fast_hot_3v0 misses rin_wide. Re(Z) from 2 to 20 GHz falls to -1998 ohm, not above the 0.01 ohm of row rin_wide.
* hbt_fast_hot_3v6 misses rin_min. Re(Z) from 100 kHz to 2 GHz falls to -19.32 ohm, not above the 0.01 ohm of row rin_min.
* hbt_fast_hot_3v6 misses rin_wide. Re(Z) from 2 to 20 GHz falls to -1600 ohm, not above the 0.01 ohm of row rin_wide.
