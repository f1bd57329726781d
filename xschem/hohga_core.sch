v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hohga_core: gyrator active inductor core, fixed IC2} -820 -560 0 0 0.5 0.5 {}
T {bias from IBIAS (20 uA sink), unit 4u/1u} -820 -500 0 0 0.3 0.3 {}
T {feedback network: rsil strings of equal segments, bodies tied to B2} -820 -90 0 0 0.3 0.3 {}
T {Q1 collector clamp} 380 -340 0 0 0.3 0.3 {}
C {iopin.sym} 700 -520 0 0 {name=p1 lab=P}
C {iopin.sym} 700 -490 0 0 {name=p2 lab=VDD}
C {iopin.sym} 700 -460 0 0 {name=p3 lab=VSS}
C {iopin.sym} 700 -430 0 0 {name=p4 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 -400 0 0 {name=MREF
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -760 -370 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -800 -400 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} -760 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -760 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -400 0 0 {name=MPN
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -600 -370 0 1 {name=l5 lab=NREF}
C {lab_pin.sym} -640 -400 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} -600 -430 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -600 -400 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -400 0 0 {name=MCAS
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -440 -370 0 1 {name=l9 lab=CASP}
C {lab_pin.sym} -480 -400 0 0 {name=l10 lab=CASP}
C {lab_pin.sym} -440 -430 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} -440 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=M_ish
l=1u
w=5.24u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -370 0 1 {name=l13 lab=B1}
C {lab_pin.sym} -320 -400 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} -280 -430 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -280 -400 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -400 0 0 {name=M_feed
l=1u
w=80u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -120 -370 0 1 {name=l17 lab=C1}
C {lab_pin.sym} -160 -400 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} -120 -430 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -120 -400 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -400 0 0 {name=M_c2
l=1u
w=580u
ng=145
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 40 -370 0 1 {name=l21 lab=MID}
C {lab_pin.sym} 0 -400 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 40 -430 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 40 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -260 0 0 {name=M_c2c
l=0.5u
w=580u
ng=145
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 40 -230 0 1 {name=l25 lab=P}
C {lab_pin.sym} 0 -260 0 0 {name=l26 lab=CASP}
C {lab_pin.sym} 40 -290 0 1 {name=l27 lab=MID}
C {lab_pin.sym} 40 -260 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 280 0 0 {name=MNREF
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -600 250 0 1 {name=l29 lab=NREF}
C {lab_pin.sym} -640 280 0 0 {name=l30 lab=NREF}
C {lab_pin.sym} -600 310 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -600 280 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 280 0 0 {name=MNCAS
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -440 250 0 1 {name=l33 lab=CASP}
C {lab_pin.sym} -480 280 0 0 {name=l34 lab=NREF}
C {lab_pin.sym} -440 310 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -440 280 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 280 0 0 {name=M_e1
l=1u
w=60u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 250 0 1 {name=l37 lab=B2}
C {lab_pin.sym} -320 280 0 0 {name=l38 lab=NREF}
C {lab_pin.sym} -280 310 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -280 280 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 100 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 220 70 0 1 {name=l41 lab=C1}
C {lab_pin.sym} 180 100 0 0 {name=l42 lab=B1}
C {lab_pin.sym} 220 130 0 1 {name=l43 lab=B2}
C {lab_pin.sym} 220 100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 100 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 380 70 0 1 {name=l45 lab=P}
C {lab_pin.sym} 340 100 0 0 {name=l46 lab=B2}
C {lab_pin.sym} 380 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 380 100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/rppd.sym} 420 -260 0 0 {name=Rcl
w=0.5e-6
l=2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 420 -290 0 1 {name=l49 lab=C1}
C {lab_pin.sym} 420 -230 0 1 {name=l50 lab=CL1}
C {sg13g2_pr/npn13G2.sym} 540 -200 0 0 {name=D1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 560 -230 0 1 {name=l51 lab=CL1}
C {lab_pin.sym} 520 -200 0 0 {name=l52 lab=CL1}
C {lab_pin.sym} 560 -170 0 1 {name=l53 lab=CL2}
C {lab_pin.sym} 560 -200 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 540 -60 0 0 {name=D2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 560 -90 0 1 {name=l55 lab=CL2}
C {lab_pin.sym} 520 -60 0 0 {name=l56 lab=CL2}
C {lab_pin.sym} 560 -30 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 560 -60 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -780 0 0 0 {name=Cb1
model=cap_cmim
w=11.49e-6
l=11.49e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -780 -30 0 1 {name=l59 lab=B1}
C {lab_pin.sym} -780 30 0 1 {name=l60 lab=B2}
C {sg13g2_pr/cap_cmim.sym} -640 0 0 0 {name=Cb2
model=cap_cmim
w=38.24e-6
l=38.24e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -640 -30 0 1 {name=l61 lab=B2}
C {lab_pin.sym} -640 30 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/rsil.sym} -500 0 0 0 {name=Rf1[28:0]
w=0.5e-6
l=27.85e-6
model=rsil
body=B2
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -500 -30 0 1 {name=l63 lab=P,RF1N[27:0]}
C {lab_pin.sym} -500 30 0 1 {name=l64 lab=RF1N[27:0],N1}
C {sg13g2_pr/cap_cmim.sym} -360 0 0 0 {name=Cf1
model=cap_cmim
w=32.73e-6
l=32.73e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -360 -30 0 1 {name=l65 lab=N1}
C {lab_pin.sym} -360 30 0 1 {name=l66 lab=P}
C {sg13g2_pr/rsil.sym} -220 0 0 0 {name=Rf2[33:0]
w=0.5e-6
l=27.24e-6
model=rsil
body=B2
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -220 -30 0 1 {name=l67 lab=N1,RF2N[32:0]}
C {lab_pin.sym} -220 30 0 1 {name=l68 lab=RF2N[32:0],B1}
C {sg13g2_pr/cap_cmim.sym} -80 0 0 0 {name=Cf2
model=cap_cmim
w=32.73e-6
l=32.73e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} -80 -30 0 1 {name=l69 lab=B1}
C {lab_pin.sym} -80 30 0 1 {name=l70 lab=N1}
