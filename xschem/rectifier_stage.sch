v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -700 0 0 {name=p1 lab=rfp}
C {iopin.sym} 40 -670 0 0 {name=p2 lab=rfn}
C {iopin.sym} 40 -640 0 0 {name=p3 lab=vin}
C {iopin.sym} 40 -610 0 0 {name=p4 lab=vout}
C {iopin.sym} 40 -580 0 0 {name=p5 lab=vneg}
C {iopin.sym} 40 -550 0 0 {name=p6 lab=vstore}
C {iopin.sym} 40 -520 0 0 {name=p7 lab=vbias}
C {iopin.sym} 40 -490 0 0 {name=p8 lab=vdn}
C {iopin.sym} 40 -460 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=rfp}
T {200 fF, eight times the node load} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 600 30 0 0 {name=l4 sig_type=std_logic lab=rfn}
T {matches C1} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C3 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l5 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1000 30 0 0 {name=l6 sig_type=std_logic lab=rfn}
T {60 fF, six times the gate load} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C4 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l7 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1400 30 0 0 {name=l8 sig_type=std_logic lab=rfp}
T {matches C3} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C5 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l9 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1800 30 0 0 {name=l10 sig_type=std_logic lab=rfn}
T {matches C3} 1860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=C6 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l11 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2200 30 0 0 {name=l12 sig_type=std_logic lab=rfp}
T {matches C3} 2260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M3
W=5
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
C {lab_pin.sym} 2620 -30 0 0 {name=l13 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2580 0 0 0 {name=l14 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2620 30 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 2620 0 0 0 {name=l16 sig_type=std_logic lab=vout}
T {5 um: wider loads a and b and leaks more} 2660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M4
W=5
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
C {lab_pin.sym} 3020 -30 0 0 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2980 0 0 0 {name=l18 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 3020 30 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 3020 0 0 0 {name=l20 sig_type=std_logic lab=vout}
T {matches M3} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1
W=5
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
C {lab_pin.sym} 220 170 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 220 230 0 0 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=vin}
T {5 um, as the PMOS, since both conduct below threshold} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2
W=5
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
C {lab_pin.sym} 620 170 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 620 230 0 0 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=vin}
T {matches M1} 660 180 0 0 0.2 0.2 {}
T {nmos gate level} 1000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=M5
W=1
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
C {lab_pin.sym} 1420 170 0 0 {name=l29 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 1380 200 0 0 {name=l30 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1420 230 0 0 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 200 0 0 {name=l32 sig_type=std_logic lab=vstore}
T {mirror of the reference, long for a low current, wide for the start-up at ss_cold} 1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M6
W=0.42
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
C {lab_pin.sym} 1820 170 0 0 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1780 200 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 230 0 0 {name=l35 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1820 200 0 0 {name=l36 sig_type=std_logic lab=vin}
T {replica in the pocket of M1, main length so it tracks the threshold} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=R1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l37 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 2200 230 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2180 200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {400 kohm, 24 ns with C3} 2260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=R2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l40 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2600 230 0 0 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2580 200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {as R1} 2660 180 0 0 0.2 0.2 {}
T {pmos gate level} 3000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M7
W=0.42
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
C {lab_pin.sym} 220 370 0 0 {name=l43 sig_type=std_logic lab=vout}
C {lab_pin.sym} 180 400 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 430 0 0 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 220 400 0 0 {name=l46 sig_type=std_logic lab=vout}
T {replica, main length so it tracks the threshold} 260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R3 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 0 {name=l47 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 600 430 0 0 {name=l48 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 400 0 0 {name=l49 sig_type=std_logic lab=vss}
T {as R1} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R4 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l50 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1000 430 0 0 {name=l51 sig_type=std_logic lab=pb}
C {lab_pin.sym} 980 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {as R1} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=R5 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 370 0 0 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1400 430 0 0 {name=l54 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1380 400 0 0 {name=l55 sig_type=std_logic lab=vss}
T {replica load to the negative rail, split in two to halve the voltage on each} 1460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R6 W=0.35 L=2000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 0 {name=l56 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1800 430 0 0 {name=l57 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 1780 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {as R5} 1860 380 0 0 0.2 0.2 {}
T {pocket junctions as their capacitance, biased as the middle stage at vout = 0.5 V} 2200 400 0 0 0.2 0.2 {}
