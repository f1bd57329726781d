* our own stand-in for hohga_core: as startup_settles, but Q2's base resistor hangs from an RC of
* 25.2 us from VDD, so that IC2 is still just over 5% low when the fast ramp is read at 20 us
.lib cornerHBT.lib hbt_typ
.subckt hohga_core P VDD VSS IBIAS
rx VDD nx 10k
cx nx VSS 2.52n
rb2 nx nb2 1.5meg
rc2 VDD nc2 1k
xq2 nc2 nb2 VSS VSS npn13G2 Nx=1
rb1 VDD nb1 1.5meg
rc1 VDD nc1 1k
xq1 nc1 nb1 ne1 VSS npn13G2 Nx=1
re1 ne1 VSS 1k
rb VDD IBIAS 10k
.ends
.nodeset v(xdut.nx)=3.3 v(xdut.nb2)=0.75 v(xdut.nb1)=0.9 v(xdut.ne1)=0.1 v(xdut.nc2)=2.5 v(xdut.nc1)=3.0
