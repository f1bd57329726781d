# HOHGA

HOHGA is an active inductor for RF front ends on IHP SG13G2, meant to replace a 5 nH spiral in a
small fraction of its area. Two npn13G2 HBTs gyrate a capacitance into an inductance seen between
the port P and ground, after the circuit of Anderson, *Realizability limits, distortion, and bias
considerations of a bipolar active inductor* (chapter 2). A 5-bit sg13_hv current DAC trims the
collector currents of both HBTs on one code, and the Tcl tool `hohga` sizes the circuit and picks
the trim code for each corner.

Three cells are drawn, laid out and run through sign-off in CI: `hohga_core` (the gyrator with
its bias), `hohga_bias` (Q1's current with its temperature law, the C1 feed and clamp, placed in
the core) and `hohga_dac5` (the trim DAC, doc/hohga_dac5.rst). The verdict is not SIGNOFF PASS:
nothing is signed off. The core runs at its drawn currents until the top cell `hohga_ind` joins it
to the DAC. At tt it gives 5.01 nH at 500 MHz with a Q of 1.13 (sign-off run of commit 9773e3a),
and `signoff/pending` lists every figure and part not met or not built yet. Q at 500 MHz stays
far below the specification's 4 (doc/q_study.rst).

## Specification

The locked limits file `signoff/hohga.limits.toml` is the specification. Every row holds on the
extracted netlist of the top cell, at the trim code the tool picks, at five corners.

| figure | limit | condition |
|---|---|---|
| L, Im(Z)/omega | 4.0 to 6.0 nH | 100 MHz to 1 GHz |
| Q | at least 4.0 | 500 MHz |
| Re(Z) | at least 0.01 ohm | 100 kHz to 2 GHz, and 2 to 20 GHz |
| THD of the port voltage | at most 10 % | 0.5 mA peak at 500 MHz, harmonics 2 to 9 |
| supply current | at most 4.0 mA | every trim code, reference included |
| VCE of any HBT | at most 1.4 V | every trim code |
| VCE of any HBT during power-up | at most 1.4 V | VDD ramped from 0 in 1 us and in 10 ms, IBIAS drawn from the start |
| DAC DNL | at most 0.5 LSB | 30 mismatch samples |
| L after trim (stretch) | 4.5 to 5.5 nH | |
| area of the top cell (stretch) | at most 20000 um2 | |

| corner | process | HBT, R, C | VDD | temperature |
|---|---|---|---|---|
| tt | tt | typical | 3.3 V | 27 C |
| slow_cold | ss | wcs | 3.0 V | -40 C |
| slow_hot | ss | wcs | 3.0 V | 85 C |
| fast_cold | ff | bcs | 3.6 V | -40 C |
| fast_hot | ff | bcs | 3.0 V | 85 C |

Our own configuration adds rows that the port must also meet: ringing after a pulse into the open
port must die out (bench `ring`), IC2 and Q1's emitter current must come within 5% of their DC
values after a supply ramp of 1 us and of 10 ms (bench `startup`), every HBT's VCE must stay at
1.4 V or less also when IBIAS is drawn only 10 us after a 1 us ramp (bench `late`), L at 500 MHz
at tt at the drawn currents must stay within 5% of the sized 5.0 nH (row `l_sized`), and the
extracted wire in series with Cb2 stays at 1 ohm or less (bench `loop`). Sign-off extracts every
cell with wire resistance.

## Ports

| pin | direction | level |
|---|---|---|
| P | inout | about 1.0 V DC, the inductor terminal (the other terminal is VSS) |
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | 0 V, also the substrate |
| IBIAS | input | 20 uA drawn out of the pin by an external sink, about 1.2 V below VDD, from the start of the supply ramp; the L figures hold for exactly 20 uA |

L falls as IBIAS rises, because IC2 and the law current of hohga_bias both scale with it. At tt on
the rc-extracted core, L at 500 MHz is 5.79 nH at 18 uA, 5.05 nH at 20 uA and 4.47 nH at 22 uA,
and the band from 100 MHz to 1 GHz spans 5.20 to 6.35 nH at 18 uA and 3.98 to 4.82 nH at 22 uA
(ac bench on the extraction of commit e15cd07, with the bench's 20 uA source set to 18 and 22 uA).

IBIAS must be drawn from the start of the supply ramp. Even so, Q2's VCE passes 1.4 V while VDD
comes up (1.61 to 1.85 V on a 1 us ramp and 1.46 to 1.70 V on a 10 ms ramp on the rc-extracted
core, CI run of commit 6fcfda0), and with IBIAS drawn only after VDD has settled P reaches up to
3.25 V. The rows `vce_startup` and `vce_late` stay pending, and the Start-up study in doc records
the hold circuits tried so far.

## Set-up

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem,
KLayout, Magic, Netgen, Tcl 8.6 with tcllib, and the sign-off command `signoff`, which the project
needs and does not contain. `.ci/run` installs the Debian packages and checks for the rest.

    make signoff    # builds every netlist and layout from source, checks wide-line spacing, then runs signoff run signoff/hohga.toml
    make test       # the tests of our own benches and scripts (tclsh tests/all.tcl)

More targets remake generated files, which are committed:

    make design     # sizes the core again (bin/hohga design) and rewrites tcl/hohga_core_values.tcl
    make retune     # keeps the drawn network and sets IC1 for the extracted wiring (bin/hohga retune)
    make corners    # the IC1 that gives 5 nH at every corner and crossing, into doc/corners.rst
    make svg        # redraws doc/hohga_core.svg from the schematic
    make svg-bias   # redraws doc/hohga_bias.svg, the IC1 reference
    make schematic-dac5     # rewrites xschem/hohga_dac5.sch and .sym from xschem/draw_hohga_dac5.py
    make datasheet-ngspice  # doc/datasheet.md, the core's figures over corners, temperature and supply

The committed datasheet is made by the plain ngspice path; CACE is not set up yet.

The schematic and the layout script both read their sizes from `tcl/hohga_core_values.tcl`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

The kit's DRC deck, which `signoff run` uses, reports no wide-line space (M1.e, M1.f, Mn.e, Mn.f,
TM2.bR) between two lines that are both wide; it finds them only where one line is narrow. Our own
script `rules/wide_space.py` checks those rules on every cell (`make rules`), and `make signoff`
runs it first and fails when it finds a violation, whatever the verdict.

## Repository

| folder | contents |
|---|---|
| xschem | schematics and symbols, the xschemrc |
| layout | KLayout scripts, one per cell, and their shared drawing helpers |
| benches | ngspice decks that sign-off runs |
| rules | our own rule scripts: wide-line spacing |
| signoff | hohga.toml, the copied limits, pending |
| tcl | the `hohga` Tcl package (tcl/hohga) and the core's generated values file |
| bin | `hohga`, the command line of the package (see below) |
| tests | tcltest files, tests/cases (our inputs), tests/fixtures (from the thesis), tests/faults (patches), tests/misses (listed misses, run and printed, not failing) |
| doc | design notes and the design review table |

## The tool

`bin/hohga` is the command line of the Tcl package in `tcl/hohga` (doc/hohga_tool.rst). Values are
SI numbers or carry SPICE suffixes (`5n`, `4.11p`, `2meg`); a file given with `-f` holds
`NAME = VALUE` lines. Bad input ends with `hohga: reason` on standard error and exit 1.

    bin/hohga bounds   gm1=0.109 gm2=0.342 rpi1=977 rpi2=373 cpi1=4.11p cpi2=7.63p l=5n
    bin/hohga feedback -f values.txt rin=4.4        # K, sigma_z, both poles, the verdict, Rf1 Cf1 Rf2 Cf2
    bin/hohga zin      -f network.txt f=500meg      # R, L and Q from the nodal solve (eq. 2.3 and extras)
    bin/hohga oppoint  NETLIST xq1 xq2 hbt=wcs temp=85   # effective hybrid-pi values from an ngspice op
    bin/hohga netres   NETLIST NODE NODE            # wire resistance between two nodes of an extracted netlist
    bin/hohga design   [cb2="2p 2.5p"] [out=FILE]   # sizes the core against the nodal solve for a flat Re(Z)
    bin/hohga corners  [netlist=FILE]                # IC1 for 5 nH at every corner and crossing
    bin/hohga retune   [wiring=FILE] [out=FILE]      # keeps the drawn network, sets IC1 for the extracted wiring
    bin/hohga predict  [netlist=FILE] [against=FILE] # figures at the drawn bias at five corners, rows broken
    bin/hohga trim     TABLE [limits=FILE]          # the trim code from a table of ac figures per code
    bin/hohga                                       # the questions of the thesis program, appendix A

An unrealizable network prints `verdict = not realizable` and its reason, and no element values.
