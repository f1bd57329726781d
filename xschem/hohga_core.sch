v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {@name  @model
w=@w l=@l ng=@ng} -365 -748 0 0 0.2 0.2 {name=M_c2c layer=13}
T {Rf1[12:0]  rsil
w/l=@w / @l
body B2} -182 -552 0 0 0.2 0.2 {name=Rf1[11:1] layer=13}
T {Rf2[36:0]  rsil
w/l=@w / @l
body B2} 98 -232 0 0 0.2 0.2 {name=Rf2[35:1] layer=13}
T {@name  rsil
w/l=@w / @l
body B2} 398 -22 0 0 0.2 0.2 {name=Rs[1] layer=13}
T {hohga_core: gyrator active inductor core} -1100 -1160 0 0 0.6 0.6 {}
T {Sizes written as tcleval() are read from tcl/hohga_core_values.tcl, which bin/hohga design and retune write.
The segment counts in the names of Rf1, Rf2 and Rs must match rf1_count, rf2_count and rs_count there.
Each string is drawn as its two end segments and the vector between them, so that its ends can be wired.
MOS widths are converted to um on the way because the kit's drc check reads a MOS w in um.} -1100 520 0 0 0.3 0.3 {}
T {IBIAS mirrors} -1040 -680 0 0 0.4 0.4 {}
T {Q2 current source
and cascode} -560 -1090 0 0 0.35 0.35 {}
T {Feedback network} -260 -780 0 0 0.4 0.4 {}
T {B1 source} 460 -1090 0 0 0.35 0.35 {}
T {Q1 collector feed} 680 -1090 0 0 0.35 0.35 {}
T {C1 clamp} 920 -260 0 0 0.35 0.35 {}
T {Q1 emitter
follower} 590 -40 0 0 0.35 0.35 {}
T {Q2 common emitter} -330 290 0 0 0.35 0.35 {}
T {B2 sink} 0 320 0 0 0.35 0.35 {}
N -1100 -1000 -980 -1000 {}
N -980 -1000 -840 -1000 {}
N -840 -1000 -640 -1000 {}
N -640 -1000 -380 -1000 {}
N -380 -1000 540 -1000 {}
N 540 -1000 780 -1000 {}
N 780 -1000 1120 -1000 {}
N -1100 480 -840 480 {}
N -840 480 -640 480 {}
N -640 480 -380 480 {}
N -380 480 -20 480 {}
N -20 480 280 480 {}
N 280 480 860 480 {}
N 860 480 980 480 {}
N 980 480 1080 480 {}
N 1080 480 1120 480 {}
N -980 -1000 -980 -950 {}
N -980 -950 -980 -920 {}
N -840 -1000 -840 -950 {}
N -840 -950 -840 -920 {}
N -940 -920 -910 -920 {}
N -910 -920 -880 -920 {}
N -910 -920 -910 -860 {}
N -910 -860 -980 -860 {}
N -980 -890 -980 -860 {}
N -980 -860 -980 -800 {}
N -980 -800 -1100 -800 {}
N -640 -1000 -640 -950 {}
N -640 -950 -640 -920 {}
N -680 -920 -720 -920 {}
N -720 -920 -720 -860 {}
N -720 -860 -640 -860 {}
N -840 420 -840 450 {}
N -840 450 -840 480 {}
N -640 420 -640 450 {}
N -640 450 -640 480 {}
N -800 420 -760 420 {}
N -760 420 -680 420 {}
N -760 420 -760 360 {}
N -760 360 -840 360 {}
N -840 -890 -840 -300 {}
N -840 -300 -840 360 {}
N -840 360 -840 390 {}
N -640 -890 -640 -860 {}
N -640 -860 -640 -300 {}
N -640 -300 -640 390 {}
N 540 -1000 540 -950 {}
N 540 -950 540 -920 {}
N 780 -1000 780 -950 {}
N 780 -950 780 -920 {}
N -380 -1000 -380 -950 {}
N -380 -950 -380 -920 {}
N -380 -890 -380 -810 {}
N -380 -810 -380 -790 {}
N -380 -760 -340 -760 {}
N -380 -730 -380 -700 {}
N -380 -700 -380 -100 {}
N -380 -100 -380 230 {}
N -380 -100 -540 -100 {}
N -380 260 -380 290 {}
N -380 290 -380 480 {}
N -200 -700 -200 -660 {}
N -200 -400 -200 -380 {}
N -380 -700 -200 -700 {}
N -200 -700 0 -700 {}
N 0 -700 0 -570 {}
N 0 -510 0 -380 {}
N 80 -380 80 -340 {}
N 80 -80 80 -60 {}
N -200 -380 0 -380 {}
N 0 -380 40 -380 {}
N 40 -380 80 -380 {}
N 80 -380 280 -380 {}
N 280 -380 280 -250 {}
N 280 -190 280 -60 {}
N 80 -60 280 -60 {}
N 280 -60 330 -60 {}
N 330 -60 380 -60 {}
N 380 -60 380 -30 {}
N 380 60 460 60 {}
N 460 60 540 60 {}
N 540 60 620 60 {}
N 620 60 740 60 {}
N 540 -890 540 60 {}
N 780 60 860 60 {}
N 860 60 860 480 {}
N 620 60 620 130 {}
N 620 190 620 260 {}
N 780 90 780 260 {}
N 780 260 620 260 {}
N 620 260 450 260 {}
N 450 260 280 260 {}
N 280 260 -20 260 {}
N -20 260 -340 260 {}
N 280 260 280 330 {}
N 280 390 280 480 {}
N -20 260 -20 390 {}
N -20 420 -20 450 {}
N -20 450 -20 480 {}
N 780 -890 780 -200 {}
N 780 -200 780 30 {}
N 780 -200 880 -200 {}
N 880 -200 980 -200 {}
N -980 -920 -980 -950 {}
N -840 -920 -840 -950 {}
N -640 -920 -640 -950 {}
N -380 -920 -380 -950 {}
N 540 -920 540 -950 {}
N 780 -920 780 -950 {}
N -840 420 -840 450 {}
N -640 420 -640 450 {}
N -20 420 -20 450 {}
C {iopin.sym} -540 -100 0 1 {name=p1 lab=P}
C {iopin.sym} -1100 -1000 0 1 {name=p2 lab=VDD}
C {iopin.sym} -1100 480 0 1 {name=p3 lab=VSS}
C {iopin.sym} -1100 -800 0 1 {name=p4 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -920 0 1 {name=MREF
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -920 0 0 {name=MPN
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -920 0 0 {name=MCAS
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -920 0 0 {name=M_ish
l=1u
w="tcleval([format %gu [expr $::hohga_core(mish_w)*1e6]])"
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -920 0 0 {name=M_feed
l=2u
w="tcleval([format %gu [expr $::hohga_core(mfeed_w)*1e6]])"
ng="tcleval($::hohga_core(mfeed_ng))"
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -920 0 0 {name=M_c2
l=1u
w=580u
ng=145
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -760 0 0 {name=M_c2c
l=0.5u
w=580u
ng=145
m=1
model=sg13_hv_pmos
spiceprefix=X
hide_texts=true
}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 420 0 1 {name=MNREF
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 420 0 0 {name=MNCAS
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -40 420 0 0 {name=M_e1
l=2u
w="tcleval([format %gu [expr $::hohga_core(me1_w)*1e6]])"
ng="tcleval($::hohga_core(me1_ng))"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/npn13G2.sym} 760 60 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} -360 260 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/cap_cmim.sym} 620 160 0 0 {name=Cb1
model=cap_cmim
w="tcleval($::hohga_core(cb1_w))"
l="tcleval($::hohga_core(cb1_l))"
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 280 360 0 0 {name=Cb2
model=cap_cmim
w="tcleval($::hohga_core(cb2_w))"
l="tcleval($::hohga_core(cb2_l))"
m=1
spiceprefix=X
}
C {sg13g2_pr/rsil.sym} -200 -630 0 0 {name=Rf1[12]
w="tcleval($::hohga_core(rf1_w))"
l="tcleval($::hohga_core(rf1_l))"
model=rsil
body=B2
spiceprefix=X
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rsil.sym} -200 -530 0 0 {name=Rf1[11:1]
w="tcleval($::hohga_core(rf1_w))"
l="tcleval($::hohga_core(rf1_l))"
model=rsil
body=B2
spiceprefix=X
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rsil.sym} -200 -430 0 0 {name=Rf1[0]
w="tcleval($::hohga_core(rf1_w))"
l="tcleval($::hohga_core(rf1_l))"
model=rsil
body=B2
spiceprefix=X
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/cap_cmim.sym} 0 -540 2 1 {name=Cf1
model=cap_cmim
w="tcleval($::hohga_core(cf1_w))"
l="tcleval($::hohga_core(cf1_l))"
m=1
spiceprefix=X
}
C {sg13g2_pr/rsil.sym} 80 -310 0 0 {name=Rf2[36]
w="tcleval($::hohga_core(rf2_w))"
l="tcleval($::hohga_core(rf2_l))"
model=rsil
body=B2
spiceprefix=X
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rsil.sym} 80 -210 0 0 {name=Rf2[35:1]
w="tcleval($::hohga_core(rf2_w))"
l="tcleval($::hohga_core(rf2_l))"
model=rsil
body=B2
spiceprefix=X
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/rsil.sym} 80 -110 0 0 {name=Rf2[0]
w="tcleval($::hohga_core(rf2_w))"
l="tcleval($::hohga_core(rf2_l))"
model=rsil
body=B2
spiceprefix=X
b=0
m=1
hide_texts=true
}
C {sg13g2_pr/cap_cmim.sym} 280 -220 2 1 {name=Cf2
model=cap_cmim
w="tcleval($::hohga_core(cf2_w))"
l="tcleval($::hohga_core(cf2_l))"
m=1
spiceprefix=X
}
C {sg13g2_pr/rsil.sym} 380 0 0 0 {name=Rs[1]
w="tcleval($::hohga_core(rs_w))"
l="tcleval($::hohga_core(rs_l))"
model=rsil
body=B2
spiceprefix=X
b=0
m=1
hide_texts=true
}
C {lab_wire.sym} -840 -300 1 0 {name=l1 lab=NREF}
C {lab_wire.sym} -640 -300 1 0 {name=l2 lab=CASP}
C {lab_pin.sym} 500 -920 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 740 -920 0 0 {name=l4 lab=PG}
C {lab_pin.sym} -420 -920 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} -420 -760 0 0 {name=l6 lab=CASP}
C {lab_pin.sym} -340 -760 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -200 -600 0 0 {name=l8 lab=RF1N[11]}
C {lab_pin.sym} -200 -560 0 0 {name=l9 lab=RF1N[11:1]}
C {lab_pin.sym} -200 -500 0 0 {name=l10 lab=RF1N[10:0]}
C {lab_pin.sym} -200 -460 0 0 {name=l11 lab=RF1N[0]}
C {lab_pin.sym} 80 -280 0 0 {name=l12 lab=RF2N[35]}
C {lab_pin.sym} 80 -240 0 0 {name=l13 lab=RF2N[35:1]}
C {lab_pin.sym} 80 -180 0 0 {name=l14 lab=RF2N[34:0]}
C {lab_pin.sym} 80 -140 0 0 {name=l15 lab=RF2N[0]}
C {lab_pin.sym} -60 420 0 0 {name=l16 lab=NG}
C {lab_wire.sym} -380 -810 1 0 {name=l17 lab=MID}
C {lab_wire.sym} 40 -380 0 0 {name=l18 lab=N1}
C {lab_wire.sym} 330 -60 0 0 {name=l19 lab=N2}
C {lab_wire.sym} 460 60 0 0 {name=l20 lab=B1}
C {lab_wire.sym} 450 260 0 0 {name=l21 lab=B2}
C {lab_wire.sym} 880 -200 0 0 {name=l22 lab=C1}
C {sg13g2_pr/rsil.sym} 380 90 0 0 {name=Rs[0]
w="tcleval($::hohga_core(rs_w))"
l="tcleval($::hohga_core(rs_l))"
model=rsil
body=B2
spiceprefix=X
b=0
m=1
hide_texts=true
}
C {lab_pin.sym} 380 30 0 0 {name=l90 lab=RSN}
C {lab_pin.sym} 380 120 0 0 {name=l91 lab=RSN}
C {hohga_bias.sym} 1300 -100 0 0 {name=Xbias}
C {lab_pin.sym} 1200 -140 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1200 -100 0 0 {name=l91 lab=IB1}
C {lab_pin.sym} 1200 -60 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1400 -140 0 1 {name=l93 lab=PG}
C {lab_pin.sym} 1400 -100 0 1 {name=l94 lab=NG}
C {lab_pin.sym} 1400 -60 0 1 {name=l95 lab=C1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 120 0 0 {name=MNB
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 90 0 1 {name=l96 lab=IB1}
C {lab_pin.sym} 1280 120 0 0 {name=l97 lab=NREF}
C {lab_pin.sym} 1320 150 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 1320 120 0 1 {name=l99 lab=VSS}
T {IC1 reference, C1 feed and clamp (hohga_bias):
M_e1 sinks Q1's emitter current from the gate line NG,
M_feed feeds C1 from PG; MNB sinks the cell's 20 uA} 1150 -320 0 0 0.3 0.3 {}
