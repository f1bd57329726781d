* our own stand-in for hohga_bias with NG and PG exchanged at its pins, which drives both copies hard on
.lib cornerMOShv.lib mos_tt
.subckt hohga_bias VDD VSS IBIAS NG PG C1
rbias VDD IBIAS 50k
ing VDD NG 10u
xng NG NG VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
ipg PG VSS 10u
xpg PG PG VDD VDD sg13_hv_pmos w=8u l=2u ng=1 m=1
rc1 C1 VSS 100k
.ends
