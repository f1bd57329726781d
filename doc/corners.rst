Corners of hohga_core
=====================

This page is generated. The command

    bin/hohga corners netlist=build/extracted/hohga_core.spice target=5n out=doc/corners.rst run=build/corners

wrote it at commit 91e3ec3 with uncommitted changes, on the netlist ``build/extracted/hohga_core.spice``.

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
     - 0.409
     - 4.56 to 5.71
     - 11.1
     - 6.91
     - 1.18
     - 9.7
     - 76.1
     - 738
     - ok
   * - slow_cold
     - ss
     - wcs
     - wcs
     - wcs
     - 3.0
     - -40
     - 0.361
     - 4.49 to 5.74
     - 10.6
     - 6.95
     - 1.29
     - 9.6
     - 83.3
     - 797
     - ok
   * - slow_hot
     - ss
     - wcs
     - wcs
     - wcs
     - 3.0
     - 85
     - 1.120
     - 4.39 to 6.09
     - -16.5
     - -46.2
     - 1.07
     - 13.9
     - 63.5
     - 884
     - l_max, rin_min, rin_wide
   * - fast_cold
     - ff
     - bcs
     - bcs
     - bcs
     - 3.6
     - -40
     - 0.168
     - 4.64 to 5.35
     - 11.1
     - 8.06
     - 1.32
     - 6.6
     - 97.2
     - 638
     - ok
   * - fast_hot
     - ff
     - bcs
     - bcs
     - bcs
     - 3.0
     - 85
     - 0.435
     - 4.63 to 5.63
     - 13.5
     - 6.97
     - 1.06
     - 9.6
     - 69.9
     - 672
     - ok
   * - tt_cold
     - tt
     - typ
     - typ
     - typ
     - 3.3
     - -40
     - 0.237
     - 4.56 to 5.55
     - 12
     - 7.43
     - 1.31
     - 8.0
     - 89.7
     - 714
     - ok
   * - tt_hot
     - tt
     - typ
     - typ
     - typ
     - 3.3
     - 85
     - 0.639
     - 4.56 to 5.85
     - 4.5
     - 4.88
     - 1.07
     - 11.5
     - 66.7
     - 764
     - ok
   * - hbt_slow_cold_3v0
     - ss
     - wcs
     - bcs
     - bcs
     - 3.0
     - -40
     - 0.258
     - 4.60 to 5.46
     - 13
     - 7.45
     - 1.16
     - 7.9
     - 83.2
     - 655
     - ok
   * - hbt_slow_cold_3v6
     - ss
     - wcs
     - bcs
     - bcs
     - 3.6
     - -40
     - 0.257
     - 4.61 to 5.46
     - 13
     - 7.51
     - 1.17
     - 7.9
     - 83.3
     - 654
     - ok
   * - hbt_slow_hot_3v0
     - ss
     - wcs
     - bcs
     - bcs
     - 3.0
     - 85
     - 0.696
     - 4.54 to 5.72
     - 14.8
     - 6.66
     - 0.95
     - 11.1
     - 63.5
     - 704
     - ok
   * - hbt_slow_hot_3v6
     - ss
     - wcs
     - bcs
     - bcs
     - 3.6
     - 85
     - 0.693
     - 4.55 to 5.72
     - 14.5
     - 6.69
     - 0.96
     - 11.1
     - 63.6
     - 704
     - ok
   * - hbt_fast_cold_3v0
     - ff
     - bcs
     - wcs
     - wcs
     - 3.0
     - -40
     - 0.216
     - 4.54 to 5.64
     - 10.2
     - 7.38
     - 1.47
     - 8.0
     - 97.1
     - 775
     - ok
   * - hbt_fast_cold_3v6
     - ff
     - bcs
     - wcs
     - wcs
     - 3.6
     - -40
     - 0.215
     - 4.55 to 5.63
     - 10.1
     - 7.43
     - 1.48
     - 8.0
     - 97.3
     - 774
     - ok
   * - hbt_fast_hot_3v0
     - ff
     - bcs
     - wcs
     - wcs
     - 3.0
     - 85
     - 0.587
     - 4.56 to 5.98
     - -15
     - -25
     - 1.21
     - 11.8
     - 70.1
     - 828
     - rin_min, rin_wide
   * - hbt_fast_hot_3v6
     - ff
     - bcs
     - wcs
     - wcs
     - 3.6
     - 85
     - 0.584
     - 4.57 to 5.97
     - -15.7
     - -26.3
     - 1.21
     - 11.8
     - 70.2
     - 827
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
     - 0.168 mA
     - fast_cold
     - 1.12 mA
     - slow_hot
     - 6.67
   * - gm1 gm2
     - 637.6 mS^2
     - fast_cold
     - 884.1 mS^2
     - slow_hot
     - 1.39

Over tt, tt_cold and tt_hot, IC1 goes as T^n with n = 2.299, fitted by least squares of ln IC1 on ln T with T in kelvin.

Misses
------

A point misses a row when its L band leaves 4.0 to 6.0 nH (rows l_min and l_max),
when Re(Z) from 100 kHz to 2 GHz falls to 0.01 ohm or below (row rin_min), or when
Re(Z) from 2 to 20 GHz falls to 0.01 ohm or below (row rin_wide).

* slow_hot misses l_max. L rises to 6.088 nH, above the 6.0 nH of row l_max.
* slow_hot misses rin_min. Re(Z) from 100 kHz to 2 GHz falls to -16.55 ohm, not above the 0.01 ohm of row rin_min.
* slow_hot misses rin_wide. Re(Z) from 2 to 20 GHz falls to -46.17 ohm, not above the 0.01 ohm of row rin_wide.
* hbt_fast_hot_3v0 misses rin_min. Re(Z) from 100 kHz to 2 GHz falls to -15.02 ohm, not above the 0.01 ohm of row rin_min.
* hbt_fast_hot_3v0 misses rin_wide. Re(Z) from 2 to 20 GHz falls to -25.01 ohm, not above the 0.01 ohm of row rin_wide.
* hbt_fast_hot_3v6 misses rin_min. Re(Z) from 100 kHz to 2 GHz falls to -15.7 ohm, not above the 0.01 ohm of row rin_min.
* hbt_fast_hot_3v6 misses rin_wide. Re(Z) from 2 to 20 GHz falls to -26.34 ohm, not above the 0.01 ohm of row rin_wide.
