* our own stand-in for hohga_bias: NG and PG come from one diode finger each at 10 uA, so the bench's
* 31-finger M_e1 copies about 310 uA and its 34-finger M_feed about 340 uA, 9.7% more
.lib cornerMOShv.lib mos_tt
.subckt hohga_bias VDD VSS IBIAS PG NG C1
rbias VDD IBIAS 50k
ing VDD NG 10u
xng NG NG VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
ipg PG VSS 10u
xpg PG PG VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1
rc1 C1 VSS 100k
.ends
