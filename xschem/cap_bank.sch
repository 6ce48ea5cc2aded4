v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -600 0 0 {name=p1 lab=rfp}
C {iopin.sym} 40 -570 0 0 {name=p2 lab=rfn}
C {iopin.sym} 40 -540 0 0 {name=p3 lab=b0}
C {iopin.sym} 40 -510 0 0 {name=p4 lab=b1}
C {iopin.sym} 40 -480 0 0 {name=p5 lab=b2}
C {iopin.sym} 40 -450 0 0 {name=p6 lab=b3}
C {iopin.sym} 40 -420 0 0 {name=p7 lab=vstore}
C {iopin.sym} 40 -390 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1200 0 0 {name=Mr1
W=0.42
L=4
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
C {lab_pin.sym} 220 -1170 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 -1230 0 0 {name=l2 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 180 -1200 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 220 -1200 0 0 {name=l4 sig_type=std_logic lab=vstore}
T {0.42/4 um, holds the reference to a few nA at every corner} 260 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1200 0 0 {name=Mr2
W=0.5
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
C {lab_pin.sym} 620 -1230 0 0 {name=l5 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 -1170 0 0 {name=l6 sig_type=std_logic lab=vmid1}
C {lab_pin.sym} 580 -1200 0 0 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 -1200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {three narrow diodes set vref near 1.2 V at a few nA, 0.5 um because the 0.42 um bin warns of a negative Eta0 at ss} 660 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1200 0 0 {name=Mr3
W=0.5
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
C {lab_pin.sym} 1020 -1230 0 0 {name=l9 sig_type=std_logic lab=vmid1}
C {lab_pin.sym} 1020 -1170 0 0 {name=l10 sig_type=std_logic lab=vmid2}
C {lab_pin.sym} 980 -1200 0 0 {name=l11 sig_type=std_logic lab=vmid1}
C {lab_pin.sym} 1020 -1200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {as Mr2} 1060 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1200 0 0 {name=Mr4
W=0.5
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
C {lab_pin.sym} 1420 -1230 0 0 {name=l13 sig_type=std_logic lab=vmid2}
C {lab_pin.sym} 1420 -1170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -1200 0 0 {name=l15 sig_type=std_logic lab=vmid2}
C {lab_pin.sym} 1420 -1200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {as Mr2} 1460 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -1200 0 0 {name=Cref model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -1230 0 0 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1800 -1170 0 0 {name=l18 sig_type=std_logic lab=vss}
T {10 x 10 um, about 0.2 pF, holds vref against the followers' gate kick} 1830 -1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=Ca0_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l21 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 200 -270 0 0 {name=l22 sig_type=std_logic lab=rfp}
T {unit of 5.5 x 5.5 um, about 64 fF, sized for 20.5 fF LSB at ff_hot} 230 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -150 0 0 {name=Cb0_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l23 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 200 -120 0 0 {name=l24 sig_type=std_logic lab=rfn}
T {matches Ca} 230 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Ms0
W=24
L=0.15
nf=2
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
C {lab_pin.sym} 220 -30 0 0 {name=l25 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 220 30 0 0 {name=l26 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 180 0 0 0 {name=l27 sig_type=std_logic lab=g0}
C {lab_pin.sym} 220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {24 um a unit in fingers of 12 um, 50 kohm across the legs at code 15 and ss_cold} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=Rpa0 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l29 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 200 230 0 0 {name=l30 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 180 200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {440 kohm a unit, 0.35 um wide at every bit and shortened with the bit for less body capacitance at the same resistance} 230 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=Rpb0 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 170 0 0 {name=l32 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 500 230 0 0 {name=l33 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 480 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {matches Rpa} 530 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=Mi0
W=1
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
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 220 370 0 0 {name=l36 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 180 400 0 0 {name=l37 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 400 0 0 {name=l38 sig_type=std_logic lab=vstore}
T {minimum driver} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=Mj0
W=0.5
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
C {lab_pin.sym} 220 570 0 0 {name=l39 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 220 630 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l41 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 600 0 0 {name=l42 sig_type=std_logic lab=vss}
T {minimum driver} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mk0
W=2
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
C {lab_pin.sym} 620 430 0 0 {name=l43 sig_type=std_logic lab=g0}
C {lab_pin.sym} 620 370 0 0 {name=l44 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 580 400 0 0 {name=l45 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 620 400 0 0 {name=l46 sig_type=std_logic lab=vstore}
T {drives 24 um of switch gate} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Ml0
W=1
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
C {lab_pin.sym} 620 570 0 0 {name=l47 sig_type=std_logic lab=g0}
C {lab_pin.sym} 620 630 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l49 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 620 600 0 0 {name=l50 sig_type=std_logic lab=vss}
T {drives 24 um of switch gate} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=Mp0
W=2
L=0.3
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
C {lab_pin.sym} 1020 430 0 0 {name=l51 sig_type=std_logic lab=top0}
C {lab_pin.sym} 1020 370 0 0 {name=l52 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 980 400 0 0 {name=l53 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1020 400 0 0 {name=l54 sig_type=std_logic lab=vstore}
T {feeds the follower only while the bit is off, long for low leakage at ff_hot} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=Mu0
W=8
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
C {lab_pin.sym} 1020 570 0 0 {name=l55 sig_type=std_logic lab=top0}
C {lab_pin.sym} 1020 630 0 0 {name=l56 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 980 600 0 0 {name=l57 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1020 600 0 0 {name=l58 sig_type=std_logic lab=vss}
T {follower one threshold below vref, 8 um to lift the switch nodes within 100 ns} 1060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Md0
W=1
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
C {lab_pin.sym} 1020 770 0 0 {name=l59 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 1020 830 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l61 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1020 800 0 0 {name=l62 sig_type=std_logic lab=vss}
T {pulls the bias to vss when the bit is on} 1060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -300 0 0 {name=Ca1_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l75 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1600 -270 0 0 {name=l76 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -150 0 0 {name=Cb1_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -180 0 0 {name=l77 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1600 -120 0 0 {name=l78 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -300 0 0 {name=Ca1_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l79 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1720 -270 0 0 {name=l80 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -150 0 0 {name=Cb1_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 0 {name=l81 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1720 -120 0 0 {name=l82 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Ms1
W=48
L=0.15
nf=4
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
C {lab_pin.sym} 1620 -30 0 0 {name=l83 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1620 30 0 0 {name=l84 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1580 0 0 0 {name=l85 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1620 0 0 0 {name=l86 sig_type=std_logic lab=vss}
T {24 um a unit in fingers of 12 um, 50 kohm across the legs at code 15 and ss_cold} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=Rpa1 W=0.35 L=212.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l87 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 1600 230 0 0 {name=l88 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1580 200 0 0 {name=l89 sig_type=std_logic lab=vss}
T {length for 2 units, narrow for less body capacitance at the same resistance} 1630 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 200 0 0 {name=Rpb1 W=0.35 L=212.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 170 0 0 {name=l90 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 1900 230 0 0 {name=l91 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1880 200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {matches Rpa} 1930 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=Mi1
W=1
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
C {lab_pin.sym} 1620 430 0 0 {name=l93 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 1620 370 0 0 {name=l94 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 1580 400 0 0 {name=l95 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1620 400 0 0 {name=l96 sig_type=std_logic lab=vstore}
T {minimum driver} 1660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mj1
W=0.5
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
C {lab_pin.sym} 1620 570 0 0 {name=l97 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 1620 630 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l99 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1620 600 0 0 {name=l100 sig_type=std_logic lab=vss}
T {minimum driver} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=Mk1
W=2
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
C {lab_pin.sym} 2020 430 0 0 {name=l101 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 370 0 0 {name=l102 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 1980 400 0 0 {name=l103 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 2020 400 0 0 {name=l104 sig_type=std_logic lab=vstore}
T {drives 48 um of switch gate} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Ml1
W=1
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
C {lab_pin.sym} 2020 570 0 0 {name=l105 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2020 630 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l107 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 2020 600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {drives 48 um of switch gate} 2060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=Mp1
W=2
L=0.3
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
C {lab_pin.sym} 2420 430 0 0 {name=l109 sig_type=std_logic lab=top1}
C {lab_pin.sym} 2420 370 0 0 {name=l110 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 2380 400 0 0 {name=l111 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2420 400 0 0 {name=l112 sig_type=std_logic lab=vstore}
T {feeds the follower only while the bit is off, long for low leakage at ff_hot} 2460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=Mu1
W=8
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
C {lab_pin.sym} 2420 570 0 0 {name=l113 sig_type=std_logic lab=top1}
C {lab_pin.sym} 2420 630 0 0 {name=l114 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 2380 600 0 0 {name=l115 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2420 600 0 0 {name=l116 sig_type=std_logic lab=vss}
T {follower one threshold below vref, 8 um to lift the switch nodes within 100 ns} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=Md1
W=1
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
C {lab_pin.sym} 2420 770 0 0 {name=l117 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 2420 830 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 800 0 0 {name=l119 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2420 800 0 0 {name=l120 sig_type=std_logic lab=vss}
T {pulls the bias to vss when the bit is on} 2460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -300 0 0 {name=Ca2_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=l133 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3000 -270 0 0 {name=l134 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -150 0 0 {name=Cb2_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -180 0 0 {name=l135 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3000 -120 0 0 {name=l136 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 -300 0 0 {name=Ca2_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 0 {name=l137 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3120 -270 0 0 {name=l138 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 -150 0 0 {name=Cb2_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3120 -180 0 0 {name=l139 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3120 -120 0 0 {name=l140 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 -300 0 0 {name=Ca2_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3240 -330 0 0 {name=l141 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3240 -270 0 0 {name=l142 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 -150 0 0 {name=Cb2_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3240 -180 0 0 {name=l143 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3240 -120 0 0 {name=l144 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 -300 0 0 {name=Ca2_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3360 -330 0 0 {name=l145 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3360 -270 0 0 {name=l146 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 -150 0 0 {name=Cb2_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3360 -180 0 0 {name=l147 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3360 -120 0 0 {name=l148 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=Ms2
W=96
L=0.15
nf=8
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
C {lab_pin.sym} 3020 -30 0 0 {name=l149 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3020 30 0 0 {name=l150 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 2980 0 0 0 {name=l151 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3020 0 0 0 {name=l152 sig_type=std_logic lab=vss}
T {24 um a unit in fingers of 12 um, 50 kohm across the legs at code 15 and ss_cold} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=Rpa2 W=0.35 L=103.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 170 0 0 {name=l153 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3000 230 0 0 {name=l154 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 2980 200 0 0 {name=l155 sig_type=std_logic lab=vss}
T {length for 4 units, narrow for less body capacitance at the same resistance} 3030 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 200 0 0 {name=Rpb2 W=0.35 L=103.48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 170 0 0 {name=l156 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3300 230 0 0 {name=l157 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3280 200 0 0 {name=l158 sig_type=std_logic lab=vss}
T {matches Rpa} 3330 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=Mi2
W=1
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
C {lab_pin.sym} 3020 430 0 0 {name=l159 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 3020 370 0 0 {name=l160 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 2980 400 0 0 {name=l161 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3020 400 0 0 {name=l162 sig_type=std_logic lab=vstore}
T {minimum driver} 3060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=Mj2
W=0.5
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
C {lab_pin.sym} 3020 570 0 0 {name=l163 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 3020 630 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 600 0 0 {name=l165 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3020 600 0 0 {name=l166 sig_type=std_logic lab=vss}
T {minimum driver} 3060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 400 0 0 {name=Mk2
W=2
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
C {lab_pin.sym} 3420 430 0 0 {name=l167 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3420 370 0 0 {name=l168 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 3380 400 0 0 {name=l169 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 3420 400 0 0 {name=l170 sig_type=std_logic lab=vstore}
T {drives 96 um of switch gate} 3460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 600 0 0 {name=Ml2
W=1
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
C {lab_pin.sym} 3420 570 0 0 {name=l171 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3420 630 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 600 0 0 {name=l173 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 3420 600 0 0 {name=l174 sig_type=std_logic lab=vss}
T {drives 96 um of switch gate} 3460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 400 0 0 {name=Mp2
W=2
L=0.3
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
C {lab_pin.sym} 3820 430 0 0 {name=l175 sig_type=std_logic lab=top2}
C {lab_pin.sym} 3820 370 0 0 {name=l176 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 3780 400 0 0 {name=l177 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3820 400 0 0 {name=l178 sig_type=std_logic lab=vstore}
T {feeds the follower only while the bit is off, long for low leakage at ff_hot} 3860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 600 0 0 {name=Mu2
W=8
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
C {lab_pin.sym} 3820 570 0 0 {name=l179 sig_type=std_logic lab=top2}
C {lab_pin.sym} 3820 630 0 0 {name=l180 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3780 600 0 0 {name=l181 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3820 600 0 0 {name=l182 sig_type=std_logic lab=vss}
T {follower one threshold below vref, 8 um to lift the switch nodes within 100 ns} 3860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 800 0 0 {name=Md2
W=1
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
C {lab_pin.sym} 3820 770 0 0 {name=l183 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3820 830 0 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3780 800 0 0 {name=l185 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3820 800 0 0 {name=l186 sig_type=std_logic lab=vss}
T {pulls the bias to vss when the bit is on} 3860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -300 0 0 {name=Ca3_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 -330 0 0 {name=l199 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4400 -270 0 0 {name=l200 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -150 0 0 {name=Cb3_0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4400 -180 0 0 {name=l201 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 4400 -120 0 0 {name=l202 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4520 -300 0 0 {name=Ca3_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4520 -330 0 0 {name=l203 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4520 -270 0 0 {name=l204 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4520 -150 0 0 {name=Cb3_1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4520 -180 0 0 {name=l205 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 4520 -120 0 0 {name=l206 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4640 -300 0 0 {name=Ca3_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4640 -330 0 0 {name=l207 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4640 -270 0 0 {name=l208 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4640 -150 0 0 {name=Cb3_2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4640 -180 0 0 {name=l209 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 4640 -120 0 0 {name=l210 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 -300 0 0 {name=Ca3_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4760 -330 0 0 {name=l211 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4760 -270 0 0 {name=l212 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4760 -150 0 0 {name=Cb3_3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4760 -180 0 0 {name=l213 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 4760 -120 0 0 {name=l214 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4880 -300 0 0 {name=Ca3_4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4880 -330 0 0 {name=l215 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4880 -270 0 0 {name=l216 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4880 -150 0 0 {name=Cb3_4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4880 -180 0 0 {name=l217 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 4880 -120 0 0 {name=l218 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 -300 0 0 {name=Ca3_5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 -330 0 0 {name=l219 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 5000 -270 0 0 {name=l220 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 -150 0 0 {name=Cb3_5 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5000 -180 0 0 {name=l221 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 5000 -120 0 0 {name=l222 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5120 -300 0 0 {name=Ca3_6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5120 -330 0 0 {name=l223 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 5120 -270 0 0 {name=l224 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5120 -150 0 0 {name=Cb3_6 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5120 -180 0 0 {name=l225 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 5120 -120 0 0 {name=l226 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5240 -300 0 0 {name=Ca3_7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5240 -330 0 0 {name=l227 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 5240 -270 0 0 {name=l228 sig_type=std_logic lab=rfp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5240 -150 0 0 {name=Cb3_7 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 5240 -180 0 0 {name=l229 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 5240 -120 0 0 {name=l230 sig_type=std_logic lab=rfn}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=Ms3
W=192
L=0.15
nf=16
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
C {lab_pin.sym} 4420 -30 0 0 {name=l231 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4420 30 0 0 {name=l232 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 4380 0 0 0 {name=l233 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4420 0 0 0 {name=l234 sig_type=std_logic lab=vss}
T {24 um a unit in fingers of 12 um, 50 kohm across the legs at code 15 and ss_cold} 4460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 200 0 0 {name=Rpa3 W=0.35 L=50.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 170 0 0 {name=l235 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 4400 230 0 0 {name=l236 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4380 200 0 0 {name=l237 sig_type=std_logic lab=vss}
T {length for 8 units, narrow for less body capacitance at the same resistance} 4430 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4700 200 0 0 {name=Rpb3 W=0.35 L=50.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4700 170 0 0 {name=l238 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 4700 230 0 0 {name=l239 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 4680 200 0 0 {name=l240 sig_type=std_logic lab=vss}
T {matches Rpa} 4730 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 400 0 0 {name=Mi3
W=1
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
C {lab_pin.sym} 4420 430 0 0 {name=l241 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 4420 370 0 0 {name=l242 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 4380 400 0 0 {name=l243 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4420 400 0 0 {name=l244 sig_type=std_logic lab=vstore}
T {minimum driver} 4460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=Mj3
W=0.5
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
C {lab_pin.sym} 4420 570 0 0 {name=l245 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 4420 630 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 600 0 0 {name=l247 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4420 600 0 0 {name=l248 sig_type=std_logic lab=vss}
T {minimum driver} 4460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 400 0 0 {name=Mk3
W=2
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
C {lab_pin.sym} 4820 430 0 0 {name=l249 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4820 370 0 0 {name=l250 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 4780 400 0 0 {name=l251 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 4820 400 0 0 {name=l252 sig_type=std_logic lab=vstore}
T {drives 192 um of switch gate} 4860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=Ml3
W=1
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
C {lab_pin.sym} 4820 570 0 0 {name=l253 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4820 630 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4780 600 0 0 {name=l255 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 4820 600 0 0 {name=l256 sig_type=std_logic lab=vss}
T {drives 192 um of switch gate} 4860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 400 0 0 {name=Mp3
W=2
L=0.3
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
C {lab_pin.sym} 5220 430 0 0 {name=l257 sig_type=std_logic lab=top3}
C {lab_pin.sym} 5220 370 0 0 {name=l258 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 5180 400 0 0 {name=l259 sig_type=std_logic lab=g3}
C {lab_pin.sym} 5220 400 0 0 {name=l260 sig_type=std_logic lab=vstore}
T {feeds the follower only while the bit is off, long for low leakage at ff_hot} 5260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 600 0 0 {name=Mu3
W=8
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
C {lab_pin.sym} 5220 570 0 0 {name=l261 sig_type=std_logic lab=top3}
C {lab_pin.sym} 5220 630 0 0 {name=l262 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 5180 600 0 0 {name=l263 sig_type=std_logic lab=vref}
C {lab_pin.sym} 5220 600 0 0 {name=l264 sig_type=std_logic lab=vss}
T {follower one threshold below vref, 8 um to lift the switch nodes within 100 ns} 5260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 800 0 0 {name=Md3
W=1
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
C {lab_pin.sym} 5220 770 0 0 {name=l265 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 5220 830 0 0 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5180 800 0 0 {name=l267 sig_type=std_logic lab=g3}
C {lab_pin.sym} 5220 800 0 0 {name=l268 sig_type=std_logic lab=vss}
T {pulls the bias to vss when the bit is on} 5260 780 0 0 0.2 0.2 {}
