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
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=Ca0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l1 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 200 -270 0 0 {name=l2 sig_type=std_logic lab=rfp}
T {unit, 65 fF, so on it adds 32 fF across the legs} 230 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=Cb0 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 0 {name=l3 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 800 -270 0 0 {name=l4 sig_type=std_logic lab=rfn}
T {matches Ca0} 830 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=Ms0
W=18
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
C {lab_pin.sym} 520 -130 0 0 {name=l5 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 520 -70 0 0 {name=l6 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 480 -100 0 0 {name=l7 sig_type=std_logic lab=g0}
C {lab_pin.sym} 520 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {18 um in two fingers for 50 kohm across the legs at code 15} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=Rpa0 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 0 {name=l9 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 200 130 0 0 {name=l10 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 180 100 0 0 {name=l11 sig_type=std_logic lab=vss}
T {440 kohm, one length for every bit so the poly capacitance scales with the bit} 230 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 100 0 0 {name=Rpb0 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 70 0 0 {name=l12 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 800 130 0 0 {name=l13 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 780 100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {matches Rpa0} 830 90 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 430 0 0 {name=l15 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 220 370 0 0 {name=l16 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 180 400 0 0 {name=l17 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 400 0 0 {name=l18 sig_type=std_logic lab=vstore}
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
C {lab_pin.sym} 220 570 0 0 {name=l19 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 220 630 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l21 sig_type=std_logic lab=b0}
C {lab_pin.sym} 220 600 0 0 {name=l22 sig_type=std_logic lab=vss}
T {minimum driver} 260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=Mk0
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
C {lab_pin.sym} 520 430 0 0 {name=l23 sig_type=std_logic lab=g0}
C {lab_pin.sym} 520 370 0 0 {name=l24 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 480 400 0 0 {name=l25 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 520 400 0 0 {name=l26 sig_type=std_logic lab=vstore}
T {drives 18 um of switch gate} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=Ml0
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
C {lab_pin.sym} 520 570 0 0 {name=l27 sig_type=std_logic lab=g0}
C {lab_pin.sym} 520 630 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l29 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 520 600 0 0 {name=l30 sig_type=std_logic lab=vss}
T {drives 18 um of switch gate} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=Mu0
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
C {lab_pin.sym} 820 370 0 0 {name=l31 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 820 430 0 0 {name=l32 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 780 400 0 0 {name=l33 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 820 400 0 0 {name=l34 sig_type=std_logic lab=vss}
T {follower, off level one threshold below vstore without static current} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Md0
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
C {lab_pin.sym} 820 570 0 0 {name=l35 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 820 630 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l37 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 600 0 0 {name=l38 sig_type=std_logic lab=vss}
T {pulls the bias to vss when the bit is on} 860 580 0 0 0.2 0.2 {}
C {capa.sym} 1100 -300 0 0 {name=Cwire_pa0
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 -330 0 0 {name=l39 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 1100 -270 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire estimate} 1130 -310 0 0 0.2 0.2 {}
C {capa.sym} 1200 -300 0 0 {name=Cwire_pb0
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1200 -330 0 0 {name=l41 sig_type=std_logic lab=pb0}
C {lab_pin.sym} 1200 -270 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire estimate} 1230 -310 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=Cwire_g0
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 -30 0 0 {name=l43 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1100 30 0 0 {name=l44 sig_type=std_logic lab=vss}
T {wire estimate} 1130 -10 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cwire_bitb0
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1200 -30 0 0 {name=l45 sig_type=std_logic lab=bitb0}
C {lab_pin.sym} 1200 30 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire estimate} 1230 -10 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=Cwire_bias0
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 270 0 0 {name=l47 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 1100 330 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire estimate} 1130 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -300 0 0 {name=Ca1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 0 {name=l49 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1600 -270 0 0 {name=l50 sig_type=std_logic lab=rfp}
T {2 units} 1630 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -300 0 0 {name=Cb1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 2200 -330 0 0 {name=l51 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2200 -270 0 0 {name=l52 sig_type=std_logic lab=rfn}
T {matches Ca1} 2230 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=Ms1
W=36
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
C {lab_pin.sym} 1920 -130 0 0 {name=l53 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1920 -70 0 0 {name=l54 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 1880 -100 0 0 {name=l55 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1920 -100 0 0 {name=l56 sig_type=std_logic lab=vss}
T {2 units of 18 um} 1960 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=Rpa1 W=0.69 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 70 0 0 {name=l57 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1600 130 0 0 {name=l58 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 1580 100 0 0 {name=l59 sig_type=std_logic lab=vss}
T {width scaled, 2 units} 1630 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 100 0 0 {name=Rpb1 W=0.69 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 70 0 0 {name=l60 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2200 130 0 0 {name=l61 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 2180 100 0 0 {name=l62 sig_type=std_logic lab=vss}
T {matches Rpa1} 2230 90 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1620 430 0 0 {name=l63 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 1620 370 0 0 {name=l64 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 1580 400 0 0 {name=l65 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1620 400 0 0 {name=l66 sig_type=std_logic lab=vstore}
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
C {lab_pin.sym} 1620 570 0 0 {name=l67 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 1620 630 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 600 0 0 {name=l69 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1620 600 0 0 {name=l70 sig_type=std_logic lab=vss}
T {minimum driver} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=Mk1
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
C {lab_pin.sym} 1920 430 0 0 {name=l71 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1920 370 0 0 {name=l72 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 1880 400 0 0 {name=l73 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 1920 400 0 0 {name=l74 sig_type=std_logic lab=vstore}
T {drives 36 um of switch gate} 1960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=Ml1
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
C {lab_pin.sym} 1920 570 0 0 {name=l75 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1920 630 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 600 0 0 {name=l77 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 1920 600 0 0 {name=l78 sig_type=std_logic lab=vss}
T {drives 36 um of switch gate} 1960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=Mu1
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
C {lab_pin.sym} 2220 370 0 0 {name=l79 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 2220 430 0 0 {name=l80 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 2180 400 0 0 {name=l81 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 2220 400 0 0 {name=l82 sig_type=std_logic lab=vss}
T {follower, off level one threshold below vstore without static current} 2260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=Md1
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
C {lab_pin.sym} 2220 570 0 0 {name=l83 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 2220 630 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 600 0 0 {name=l85 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2220 600 0 0 {name=l86 sig_type=std_logic lab=vss}
T {pulls the bias to vss when the bit is on} 2260 580 0 0 0.2 0.2 {}
C {capa.sym} 2500 -300 0 0 {name=Cwire_pa1
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2500 -330 0 0 {name=l87 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 2500 -270 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire estimate} 2530 -310 0 0 0.2 0.2 {}
C {capa.sym} 2600 -300 0 0 {name=Cwire_pb1
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2600 -330 0 0 {name=l89 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 2600 -270 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wire estimate} 2630 -310 0 0 0.2 0.2 {}
C {capa.sym} 2500 0 0 0 {name=Cwire_g1
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2500 -30 0 0 {name=l91 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2500 30 0 0 {name=l92 sig_type=std_logic lab=vss}
T {wire estimate} 2530 -10 0 0 0.2 0.2 {}
C {capa.sym} 2600 0 0 0 {name=Cwire_bitb1
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2600 -30 0 0 {name=l93 sig_type=std_logic lab=bitb1}
C {lab_pin.sym} 2600 30 0 0 {name=l94 sig_type=std_logic lab=vss}
T {wire estimate} 2630 -10 0 0 0.2 0.2 {}
C {capa.sym} 2500 300 0 0 {name=Cwire_bias1
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2500 270 0 0 {name=l95 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 2500 330 0 0 {name=l96 sig_type=std_logic lab=vss}
T {wire estimate} 2530 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -300 0 0 {name=Ca2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=l97 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3000 -270 0 0 {name=l98 sig_type=std_logic lab=rfp}
T {4 units} 3030 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 -300 0 0 {name=Cb2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 3600 -330 0 0 {name=l99 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3600 -270 0 0 {name=l100 sig_type=std_logic lab=rfn}
T {matches Ca2} 3630 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -100 0 0 {name=Ms2
W=72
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
C {lab_pin.sym} 3320 -130 0 0 {name=l101 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3320 -70 0 0 {name=l102 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3280 -100 0 0 {name=l103 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3320 -100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {4 units of 18 um} 3360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 100 0 0 {name=Rpa2 W=1.41 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 70 0 0 {name=l105 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3000 130 0 0 {name=l106 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 2980 100 0 0 {name=l107 sig_type=std_logic lab=vss}
T {width scaled, 4 units} 3030 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 100 0 0 {name=Rpb2 W=1.41 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 70 0 0 {name=l108 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 3600 130 0 0 {name=l109 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3580 100 0 0 {name=l110 sig_type=std_logic lab=vss}
T {matches Rpa2} 3630 90 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 3020 430 0 0 {name=l111 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 3020 370 0 0 {name=l112 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 2980 400 0 0 {name=l113 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3020 400 0 0 {name=l114 sig_type=std_logic lab=vstore}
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
C {lab_pin.sym} 3020 570 0 0 {name=l115 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 3020 630 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 600 0 0 {name=l117 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3020 600 0 0 {name=l118 sig_type=std_logic lab=vss}
T {minimum driver} 3060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 400 0 0 {name=Mk2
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
C {lab_pin.sym} 3320 430 0 0 {name=l119 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3320 370 0 0 {name=l120 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 3280 400 0 0 {name=l121 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 3320 400 0 0 {name=l122 sig_type=std_logic lab=vstore}
T {drives 72 um of switch gate} 3360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 600 0 0 {name=Ml2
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
C {lab_pin.sym} 3320 570 0 0 {name=l123 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3320 630 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 600 0 0 {name=l125 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 3320 600 0 0 {name=l126 sig_type=std_logic lab=vss}
T {drives 72 um of switch gate} 3360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=Mu2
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
C {lab_pin.sym} 3620 370 0 0 {name=l127 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 3620 430 0 0 {name=l128 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3580 400 0 0 {name=l129 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 3620 400 0 0 {name=l130 sig_type=std_logic lab=vss}
T {follower, off level one threshold below vstore without static current} 3660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=Md2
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
C {lab_pin.sym} 3620 570 0 0 {name=l131 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3620 630 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 600 0 0 {name=l133 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3620 600 0 0 {name=l134 sig_type=std_logic lab=vss}
T {pulls the bias to vss when the bit is on} 3660 580 0 0 0.2 0.2 {}
C {capa.sym} 3900 -300 0 0 {name=Cwire_pa2
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 3900 -330 0 0 {name=l135 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 3900 -270 0 0 {name=l136 sig_type=std_logic lab=vss}
T {wire estimate} 3930 -310 0 0 0.2 0.2 {}
C {capa.sym} 4000 -300 0 0 {name=Cwire_pb2
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 4000 -330 0 0 {name=l137 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 4000 -270 0 0 {name=l138 sig_type=std_logic lab=vss}
T {wire estimate} 4030 -310 0 0 0.2 0.2 {}
C {capa.sym} 3900 0 0 0 {name=Cwire_g2
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 3900 -30 0 0 {name=l139 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3900 30 0 0 {name=l140 sig_type=std_logic lab=vss}
T {wire estimate} 3930 -10 0 0 0.2 0.2 {}
C {capa.sym} 4000 0 0 0 {name=Cwire_bitb2
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 4000 -30 0 0 {name=l141 sig_type=std_logic lab=bitb2}
C {lab_pin.sym} 4000 30 0 0 {name=l142 sig_type=std_logic lab=vss}
T {wire estimate} 4030 -10 0 0 0.2 0.2 {}
C {capa.sym} 3900 300 0 0 {name=Cwire_bias2
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 3900 270 0 0 {name=l143 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3900 330 0 0 {name=l144 sig_type=std_logic lab=vss}
T {wire estimate} 3930 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -300 0 0 {name=Ca3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 4400 -330 0 0 {name=l145 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4400 -270 0 0 {name=l146 sig_type=std_logic lab=rfp}
T {8 units} 4430 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 -300 0 0 {name=Cb3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 5000 -330 0 0 {name=l147 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 5000 -270 0 0 {name=l148 sig_type=std_logic lab=rfn}
T {matches Ca3} 5030 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -100 0 0 {name=Ms3
W=144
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
C {lab_pin.sym} 4720 -130 0 0 {name=l149 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4720 -70 0 0 {name=l150 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 4680 -100 0 0 {name=l151 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4720 -100 0 0 {name=l152 sig_type=std_logic lab=vss}
T {8 units of 18 um} 4760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 100 0 0 {name=Rpa3 W=2.85 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 70 0 0 {name=l153 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 4400 130 0 0 {name=l154 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 4380 100 0 0 {name=l155 sig_type=std_logic lab=vss}
T {width scaled, 8 units} 4430 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5000 100 0 0 {name=Rpb3 W=2.85 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 70 0 0 {name=l156 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 5000 130 0 0 {name=l157 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 4980 100 0 0 {name=l158 sig_type=std_logic lab=vss}
T {matches Rpa3} 5030 90 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 4420 430 0 0 {name=l159 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 4420 370 0 0 {name=l160 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 4380 400 0 0 {name=l161 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4420 400 0 0 {name=l162 sig_type=std_logic lab=vstore}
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
C {lab_pin.sym} 4420 570 0 0 {name=l163 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 4420 630 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4380 600 0 0 {name=l165 sig_type=std_logic lab=b3}
C {lab_pin.sym} 4420 600 0 0 {name=l166 sig_type=std_logic lab=vss}
T {minimum driver} 4460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 400 0 0 {name=Mk3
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
C {lab_pin.sym} 4720 430 0 0 {name=l167 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4720 370 0 0 {name=l168 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 4680 400 0 0 {name=l169 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 4720 400 0 0 {name=l170 sig_type=std_logic lab=vstore}
T {drives 144 um of switch gate} 4760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 600 0 0 {name=Ml3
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
C {lab_pin.sym} 4720 570 0 0 {name=l171 sig_type=std_logic lab=g3}
C {lab_pin.sym} 4720 630 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4680 600 0 0 {name=l173 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 4720 600 0 0 {name=l174 sig_type=std_logic lab=vss}
T {drives 144 um of switch gate} 4760 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 400 0 0 {name=Mu3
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
C {lab_pin.sym} 5020 370 0 0 {name=l175 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 5020 430 0 0 {name=l176 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 4980 400 0 0 {name=l177 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 5020 400 0 0 {name=l178 sig_type=std_logic lab=vss}
T {follower, off level one threshold below vstore without static current} 5060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 600 0 0 {name=Md3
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
C {lab_pin.sym} 5020 570 0 0 {name=l179 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 5020 630 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4980 600 0 0 {name=l181 sig_type=std_logic lab=g3}
C {lab_pin.sym} 5020 600 0 0 {name=l182 sig_type=std_logic lab=vss}
T {pulls the bias to vss when the bit is on} 5060 580 0 0 0.2 0.2 {}
C {capa.sym} 5300 -300 0 0 {name=Cwire_pa3
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 5300 -330 0 0 {name=l183 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 5300 -270 0 0 {name=l184 sig_type=std_logic lab=vss}
T {wire estimate} 5330 -310 0 0 0.2 0.2 {}
C {capa.sym} 5400 -300 0 0 {name=Cwire_pb3
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 5400 -330 0 0 {name=l185 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 5400 -270 0 0 {name=l186 sig_type=std_logic lab=vss}
T {wire estimate} 5430 -310 0 0 0.2 0.2 {}
C {capa.sym} 5300 0 0 0 {name=Cwire_g3
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 5300 -30 0 0 {name=l187 sig_type=std_logic lab=g3}
C {lab_pin.sym} 5300 30 0 0 {name=l188 sig_type=std_logic lab=vss}
T {wire estimate} 5330 -10 0 0 0.2 0.2 {}
C {capa.sym} 5400 0 0 0 {name=Cwire_bitb3
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 5400 -30 0 0 {name=l189 sig_type=std_logic lab=bitb3}
C {lab_pin.sym} 5400 30 0 0 {name=l190 sig_type=std_logic lab=vss}
T {wire estimate} 5430 -10 0 0 0.2 0.2 {}
C {capa.sym} 5300 300 0 0 {name=Cwire_bias3
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 5300 270 0 0 {name=l191 sig_type=std_logic lab=bias3}
C {lab_pin.sym} 5300 330 0 0 {name=l192 sig_type=std_logic lab=vss}
T {wire estimate} 5330 290 0 0 0.2 0.2 {}
C {capa.sym} 200 -700 0 0 {name=Cwire_rfp
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 200 -730 0 0 {name=l193 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 200 -670 0 0 {name=l194 sig_type=std_logic lab=vss}
T {wire estimate} 230 -710 0 0 0.2 0.2 {}
C {capa.sym} 400 -700 0 0 {name=Cwire_rfn
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 400 -730 0 0 {name=l195 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 400 -670 0 0 {name=l196 sig_type=std_logic lab=vss}
T {wire estimate} 430 -710 0 0 0.2 0.2 {}
C {capa.sym} 600 -700 0 0 {name=Cwire_vstore
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 600 -730 0 0 {name=l197 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 600 -670 0 0 {name=l198 sig_type=std_logic lab=vss}
T {wire estimate} 630 -710 0 0 0.2 0.2 {}
