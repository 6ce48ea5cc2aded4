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
C {iopin.sym} 40 -580 0 0 {name=p5 lab=vlo}
C {iopin.sym} 40 -550 0 0 {name=p6 lab=vstore}
C {iopin.sym} 40 -520 0 0 {name=p7 lab=vbias}
C {iopin.sym} 40 -490 0 0 {name=p8 lab=vdn}
C {iopin.sym} 40 -460 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 -370 0 0 {name=l2 sig_type=std_logic lab=rfp}
T {200 fF, eight times the node's own load} 230 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -400 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 500 -370 0 0 {name=l4 sig_type=std_logic lab=rfn}
T {matches C1} 530 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=C3 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 0 {name=l5 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 800 -370 0 0 {name=l6 sig_type=std_logic lab=rfn}
T {60 fF, six times the gate load} 830 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -400 0 0 {name=C4 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l7 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1100 -370 0 0 {name=l8 sig_type=std_logic lab=rfp}
T {matches C3} 1130 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -400 0 0 {name=C5 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 0 {name=l9 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1400 -370 0 0 {name=l10 sig_type=std_logic lab=rfn}
T {matches C3} 1430 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -400 0 0 {name=C6 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -430 0 0 {name=l11 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1700 -370 0 0 {name=l12 sig_type=std_logic lab=rfp}
T {matches C3} 1730 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3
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
C {lab_pin.sym} 220 -130 0 0 {name=l13 sig_type=std_logic lab=vout}
C {lab_pin.sym} 180 -100 0 0 {name=l14 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 220 -70 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -100 0 0 {name=l16 sig_type=std_logic lab=vout}
T {5 um: wider loads a and b and leaks more} 260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M4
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
C {lab_pin.sym} 620 -130 0 0 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} 580 -100 0 0 {name=l18 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 620 -70 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -100 0 0 {name=l20 sig_type=std_logic lab=vout}
T {matches M3} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M1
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
C {lab_pin.sym} 220 120 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 150 0 0 {name=l22 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 220 180 0 0 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 220 150 0 0 {name=l24 sig_type=std_logic lab=vin}
T {5 um, as the PMOS, since both conduct below threshold} 260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M2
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
C {lab_pin.sym} 620 120 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 150 0 0 {name=l26 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 620 180 0 0 {name=l27 sig_type=std_logic lab=vin}
C {lab_pin.sym} 620 150 0 0 {name=l28 sig_type=std_logic lab=vin}
T {matches M1} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M5
W=0.42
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
C {lab_pin.sym} 1020 120 0 0 {name=l29 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 980 150 0 0 {name=l30 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1020 180 0 0 {name=l31 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1020 150 0 0 {name=l32 sig_type=std_logic lab=vstore}
T {mirror of the reference, long for a low current} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M6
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
C {lab_pin.sym} 1420 120 0 0 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1380 150 0 0 {name=l34 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 180 0 0 {name=l35 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1420 150 0 0 {name=l36 sig_type=std_logic lab=vin}
T {replica at the main device's length, so the bias tracks its threshold} 1460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -100 0 0 {name=R1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -130 0 0 {name=l37 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1000 -70 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 -100 0 0 {name=l39 sig_type=std_logic lab=vss}
T {400 kohm, 24 ns with C3 against the 1.25 ns RF period, so the RF is not lost into the bias} 1030 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -100 0 0 {name=R2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -130 0 0 {name=l40 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1300 -70 0 0 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1280 -100 0 0 {name=l42 sig_type=std_logic lab=vss}
T {matches R1} 1330 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -130 0 0 {name=l43 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1580 -100 0 0 {name=l44 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1620 -70 0 0 {name=l45 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1620 -100 0 0 {name=l46 sig_type=std_logic lab=vlo}
T {clamp, only restores the gate charge} 1660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -130 0 0 {name=l47 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1980 -100 0 0 {name=l48 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2020 -70 0 0 {name=l49 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2020 -100 0 0 {name=l50 sig_type=std_logic lab=vlo}
T {matches M7} 2060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 150 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 120 0 0 {name=l51 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1800 180 0 0 {name=l52 sig_type=std_logic lab=vin}
T {holds the bias against the gate feed-through} 1830 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 400 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=30 perim=23 spiceprefix=X}
C {lab_pin.sym} 200 430 0 0 {name=l53 sig_type=std_logic lab=vin}
C {lab_pin.sym} 200 370 0 0 {name=l54 sig_type=std_logic lab=vdn}
T {p-well pocket of M1 and the replica M6, 7.5 x 4 um} 230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 450 400 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=28 perim=22 spiceprefix=X}
C {lab_pin.sym} 450 430 0 0 {name=l55 sig_type=std_logic lab=vin}
C {lab_pin.sym} 450 370 0 0 {name=l56 sig_type=std_logic lab=vdn}
T {M2 p-well pocket 7 x 4 um} 480 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 700 400 0 0 {name=D3 model=model__parasitic__diode_ps2dn area=80 perim=36 spiceprefix=X}
C {lab_pin.sym} 700 430 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 370 0 0 {name=l58 sig_type=std_logic lab=vdn}
T {deep n-well of M1 and M6, 10 x 8 um} 730 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 950 400 0 0 {name=D4 model=model__parasitic__diode_ps2dn area=70 perim=34 spiceprefix=X}
C {lab_pin.sym} 950 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 370 0 0 {name=l60 sig_type=std_logic lab=vdn}
T {M2 deep n-well 10 x 7 um} 980 390 0 0 0.2 0.2 {}
C {capa.sym} 2200 -100 0 0 {name=Cwire_a
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 -130 0 0 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 2200 -70 0 0 {name=l62 sig_type=std_logic lab=vss}
T {wire estimate} 2230 -110 0 0 0.2 0.2 {}
C {capa.sym} 2200 0 0 0 {name=Cwire_b
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 -30 0 0 {name=l63 sig_type=std_logic lab=b}
C {lab_pin.sym} 2200 30 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate} 2230 -10 0 0 0.2 0.2 {}
C {capa.sym} 2200 100 0 0 {name=Cwire_gn1
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 70 0 0 {name=l65 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 2200 130 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire estimate} 2230 90 0 0 0.2 0.2 {}
C {capa.sym} 2200 200 0 0 {name=Cwire_gn2
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 170 0 0 {name=l67 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2200 230 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire estimate} 2230 190 0 0 0.2 0.2 {}
C {capa.sym} 2200 300 0 0 {name=Cwire_gp1
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 270 0 0 {name=l69 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 2200 330 0 0 {name=l70 sig_type=std_logic lab=vss}
T {wire estimate} 2230 290 0 0 0.2 0.2 {}
C {capa.sym} 2200 400 0 0 {name=Cwire_gp2
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 370 0 0 {name=l71 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2200 430 0 0 {name=l72 sig_type=std_logic lab=vss}
T {wire estimate} 2230 390 0 0 0.2 0.2 {}
C {capa.sym} 2200 500 0 0 {name=Cwire_nb
m=1
value=1f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2200 470 0 0 {name=l73 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2200 530 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire estimate} 2230 490 0 0 0.2 0.2 {}
