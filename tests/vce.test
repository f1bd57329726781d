# hohga::vce_control on small netlists written out here
package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] lib.tcl]

proc vce_lines {text} {
    join [hohga::vce_control $text] \n
}

test vce-flat {a flat core: nodes under xdut, ports as the bench names them, VSS as 0, a MOS passed over} -body {
    vce_lines {
* flat core
.subckt hohga_core P VDD VSS IBIAS
xm1 b2 b2 VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
xq2 P b2 e2 VSS npn13G2 Nx=8 le=0.9u
xq1 C1 b1 VSS VSS npn13G2 Nx=1
xq3 VDD b3 IBIAS VSS npn13G2 Nx=1
r2 e2 VSS 2.7k
.ends
}
} -result {.control
set hbt_q2 = ( "v(p)-v(xdut.e2)" )
set hbt_q1 = ( "v(xdut.c1)" )
set hbt_rest = ( "v(vdd)-v(ibias)" )
save v(p) v(xdut.e2) v(xdut.c1) v(vdd) v(ibias)
.endc}

test vce-hierarchical {HBTs of a subcircuit instance under xdut.xbias, its ports mapped through} -body {
    vce_lines {
.subckt hohga_core P VDD VSS IBIAS
xq2 P b2 VSS VSS npn13G2 Nx=8
xq1 c1 b1 e1 VSS npn13G2 Nx=1
xbias VDD IBIAS VSS stand_in_bias
.ends
.subckt stand_in_bias top out ground w=1u
xq7 top base out ground npn13G2 Nx=1
xq8 mid base ground ground npn13G2 Nx=1
.ends
}
} -result {.control
set hbt_q2 = ( "v(p)" )
set hbt_q1 = ( "v(xdut.c1)-v(xdut.e1)" )
set hbt_rest = ( "v(vdd)-v(ibias)" "v(xdut.xbias.mid)" )
save v(p) v(xdut.c1) v(xdut.e1) v(vdd) v(ibias) v(xdut.xbias.mid)
.endc}

test vce-continued {continuation lines on the subcircuit and on an HBT} -body {
    vce_lines {
.subckt hohga_core P VDD
+ VSS IBIAS
xq2 P b2
+ e2 VSS npn13G2
+ Nx=8
xq1 c1 b1 VSS VSS npn13G2 Nx=1
.ends
}
} -result {.control
set hbt_q2 = ( "v(p)-v(xdut.e2)" )
set hbt_q1 = ( "v(xdut.c1)" )
set hbt_rest = ( 0 )
save v(p) v(xdut.e2) v(xdut.c1)
.endc}

# two HBTs in parallel, and one subcircuit twice on the same nodes
test vce-duplicates {a collector and emitter pair counted once, and its nodes saved once} -body {
    vce_lines {
.subckt pair c e
xq9 c b e e npn13G2 Nx=1
.ends
.subckt hohga_core P VDD VSS IBIAS
xq2 P b2 VSS VSS npn13G2 Nx=8
xq1 c1 b1 VSS VSS npn13G2 Nx=1
xq3 c3 b3 e3 VSS npn13G2 Nx=1
xq4 c3 b4 e3 VSS npn13G2 Nx=1
xpair1 c3 e3 pair
xpair2 c3 e3 pair
.ends
}
} -result {.control
set hbt_q2 = ( "v(p)" )
set hbt_q1 = ( "v(xdut.c1)" )
set hbt_rest = ( "v(xdut.c3)-v(xdut.e3)" )
save v(p) v(xdut.c1) v(xdut.c3) v(xdut.e3)
.endc}

test vce-ground {an emitter on VSS or on 0 reads as the collector alone} -body {
    set lines [hohga::vce_control {
.subckt hohga_core P VDD VSS IBIAS
xq2 P b2 0 0 npn13G2 Nx=8
xq1 c1 b1 VSS VSS npn13G2 Nx=1
.ends
}]
    list [lindex $lines 1] [lindex $lines 2] [string match *v(0)* $lines]
} -result {{set hbt_q2 = ( "v(p)" )} {set hbt_q1 = ( "v(xdut.c1)" )} 0}

test vce-no-core {a netlist without hohga_core} -body {
    hohga::vce_control {
.subckt hohga_bias P VDD VSS IBIAS
xq2 P b2 VSS VSS npn13G2 Nx=8
xq1 c1 b1 VSS VSS npn13G2 Nx=1
.ends
}
} -returnCodes error -result {the netlist has no subcircuit hohga_core}

test vce-no-q1 {a core without xq1} -body {
    hohga::vce_control {
.subckt hohga_core P VDD VSS IBIAS
xq2 P b2 VSS VSS npn13G2 Nx=8
xq5 c1 b1 VSS VSS npn13G2 Nx=1
.ends
}
} -returnCodes error -result {the netlist has no npn13G2 xdut.xq1 in hohga_core}

test vce-three-terminals {an npn13G2 with three terminals, one level down} -body {
    hohga::vce_control {
.subckt hohga_core P VDD VSS IBIAS
xq2 P b2 VSS VSS npn13G2 Nx=8
xq1 c1 b1 VSS VSS npn13G2 Nx=1
xbias VDD IBIAS VSS stand_in_bias
.ends
.subckt stand_in_bias top out ground
xq7 top base out npn13G2 Nx=1
.ends
}
} -returnCodes error -result {xdut.xbias.xq7: an npn13G2 with 3 terminals}

test vce-port-count {a subcircuit called with one node short} -body {
    hohga::vce_control {
.subckt hohga_core P VDD VSS IBIAS
xq2 P b2 VSS VSS npn13G2 Nx=8
xq1 c1 b1 VSS VSS npn13G2 Nx=1
xbias VDD IBIAS stand_in_bias
.ends
.subckt stand_in_bias top out ground
xq7 top base out ground npn13G2 Nx=1
.ends
}
} -returnCodes error -result {xdut.xbias: subcircuit stand_in_bias has 3 ports, 2 given}

cleanupTests
