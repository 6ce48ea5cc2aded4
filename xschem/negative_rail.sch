v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -700 0 0 {name=p1 lab=rfp}
C {iopin.sym} 40 -670 0 0 {name=p2 lab=rfn}
C {iopin.sym} 40 -640 0 0 {name=p3 lab=vneg}
C {iopin.sym} 40 -610 0 0 {name=p4 lab=nr}
C {iopin.sym} 40 -580 0 0 {name=p5 lab=vstore}
C {iopin.sym} 40 -550 0 0 {name=p6 lab=vss}
T {stage 1, charge from n1 up to vss} 200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C11 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l1 sig_type=std_logic lab=a1}
C {lab_pin.sym} 600 30 0 0 {name=l2 sig_type=std_logic lab=rfp}
T {100 fF, ten times the node load} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C12 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l3 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1000 30 0 0 {name=l4 sig_type=std_logic lab=rfn}
T {matches C11} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l5 sig_type=std_logic lab=gn11}
C {lab_pin.sym} 1400 30 0 0 {name=l6 sig_type=std_logic lab=rfn}
T {18 fF, five times the gate load} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l7 sig_type=std_logic lab=gn12}
C {lab_pin.sym} 1800 30 0 0 {name=l8 sig_type=std_logic lab=rfp}
T {matches C13} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l9 sig_type=std_logic lab=gp11}
C {lab_pin.sym} 2200 30 0 0 {name=l10 sig_type=std_logic lab=rfn}
T {matches C13} 2260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=C16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l11 sig_type=std_logic lab=gp12}
C {lab_pin.sym} 2600 30 0 0 {name=l12 sig_type=std_logic lab=rfp}
T {matches C13} 2660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M11
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 0 {name=l13 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2980 0 0 0 {name=l14 sig_type=std_logic lab=gn11}
C {lab_pin.sym} 3020 30 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3020 0 0 0 {name=l16 sig_type=std_logic lab=n1}
T {own deep n-well pocket, 4 um carries the rail load at ss_cold} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M12
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l17 sig_type=std_logic lab=b1}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=gn12}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=n1}
T {as M11} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M13
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=gp11}
C {lab_pin.sym} 620 230 0 0 {name=l23 sig_type=std_logic lab=a1}
C {lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=vss}
T {as M11} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M14
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l26 sig_type=std_logic lab=gp12}
C {lab_pin.sym} 1020 230 0 0 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {as M11} 1060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R11 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l29 sig_type=std_logic lab=gn11}
C {lab_pin.sym} 1400 230 0 0 {name=l30 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1380 200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {400 kohm, 7 ns with C13} 1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R12 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l32 sig_type=std_logic lab=gn12}
C {lab_pin.sym} 1800 230 0 0 {name=l33 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1780 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {as R11} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=R13 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l35 sig_type=std_logic lab=gp11}
C {lab_pin.sym} 2200 230 0 0 {name=l36 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 2180 200 0 0 {name=l37 sig_type=std_logic lab=vss}
T {pmos gates on the rail itself, so the drive grows as it starts} 2260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=R14 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l38 sig_type=std_logic lab=gp12}
C {lab_pin.sym} 2600 230 0 0 {name=l39 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 2580 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {as R13} 2660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C21 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l49 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1800 430 0 0 {name=l50 sig_type=std_logic lab=rfp}
T {as C11} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 400 0 0 {name=C22 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l51 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2200 430 0 0 {name=l52 sig_type=std_logic lab=rfn}
T {as C11} 2260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 400 0 0 {name=C23 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 0 {name=l53 sig_type=std_logic lab=gn21}
C {lab_pin.sym} 2600 430 0 0 {name=l54 sig_type=std_logic lab=rfn}
T {as C13} 2660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 400 0 0 {name=C24 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l55 sig_type=std_logic lab=gn22}
C {lab_pin.sym} 3000 430 0 0 {name=l56 sig_type=std_logic lab=rfp}
T {as C13} 3060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C25 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l57 sig_type=std_logic lab=gp21}
C {lab_pin.sym} 200 630 0 0 {name=l58 sig_type=std_logic lab=rfn}
T {as C13} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C26 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l59 sig_type=std_logic lab=gp22}
C {lab_pin.sym} 600 630 0 0 {name=l60 sig_type=std_logic lab=rfp}
T {as C13} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M21
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l61 sig_type=std_logic lab=a2}
C {lab_pin.sym} 980 600 0 0 {name=l62 sig_type=std_logic lab=gn21}
C {lab_pin.sym} 1020 630 0 0 {name=l63 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 1020 600 0 0 {name=l64 sig_type=std_logic lab=vneg}
T {as M11} 1060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M22
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 0 {name=l65 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1380 600 0 0 {name=l66 sig_type=std_logic lab=gn22}
C {lab_pin.sym} 1420 630 0 0 {name=l67 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 1420 600 0 0 {name=l68 sig_type=std_logic lab=vneg}
T {as M11} 1460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=M23
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 570 0 0 {name=l69 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1780 600 0 0 {name=l70 sig_type=std_logic lab=gp21}
C {lab_pin.sym} 1820 630 0 0 {name=l71 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1820 600 0 0 {name=l72 sig_type=std_logic lab=n1}
T {as M11} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=M24
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 570 0 0 {name=l73 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2180 600 0 0 {name=l74 sig_type=std_logic lab=gp22}
C {lab_pin.sym} 2220 630 0 0 {name=l75 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2220 600 0 0 {name=l76 sig_type=std_logic lab=n1}
T {as M11} 2260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 600 0 0 {name=R21 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 570 0 0 {name=l77 sig_type=std_logic lab=gn21}
C {lab_pin.sym} 2600 630 0 0 {name=l78 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2580 600 0 0 {name=l79 sig_type=std_logic lab=vss}
T {as R11} 2660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 600 0 0 {name=R22 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 570 0 0 {name=l80 sig_type=std_logic lab=gn22}
C {lab_pin.sym} 3000 630 0 0 {name=l81 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2980 600 0 0 {name=l82 sig_type=std_logic lab=vss}
T {as R11} 3060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R23 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l83 sig_type=std_logic lab=gp21}
C {lab_pin.sym} 200 830 0 0 {name=l84 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 180 800 0 0 {name=l85 sig_type=std_logic lab=vss}
T {as R13} 260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=R24 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 0 0 {name=l86 sig_type=std_logic lab=gp22}
C {lab_pin.sym} 600 830 0 0 {name=l87 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 580 800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {as R13} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 800 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 770 0 0 {name=l97 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3000 830 0 0 {name=l98 sig_type=std_logic lab=vss}
T {100 fF, keeps the ripple under 10 mV at the rail load} 3060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l99 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 200 1030 0 0 {name=l100 sig_type=std_logic lab=vss}
T {as C1} 260 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M1
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l101 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 580 1000 0 0 {name=l102 sig_type=std_logic lab=nr}
C {lab_pin.sym} 620 1030 0 0 {name=l103 sig_type=std_logic lab=nr}
C {lab_pin.sym} 620 1000 0 0 {name=l104 sig_type=std_logic lab=vstore}
T {longest valid length, since 0.42/20 has a bad bin at ss} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M2
W=40
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 970 0 0 {name=l105 sig_type=std_logic lab=nr}
C {lab_pin.sym} 980 1000 0 0 {name=l106 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1020 1030 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l108 sig_type=std_logic lab=vss}
T {wide, so the rail gate level sits just below threshold at the reference current} 1060 980 0 0 0.2 0.2 {}
T {stage 2, charge from vneg up to n1} 1400 400 0 0 0.2 0.2 {}
T {storage and gate level} 2600 800 0 0 0.2 0.2 {}
