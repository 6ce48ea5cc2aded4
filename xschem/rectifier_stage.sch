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
C {iopin.sym} 40 -580 0 0 {name=p5 lab=vhi}
C {iopin.sym} 40 -550 0 0 {name=p6 lab=vlo}
C {iopin.sym} 40 -520 0 0 {name=p7 lab=vdn}
C {iopin.sym} 40 -490 0 0 {name=p8 lab=vss}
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
T {60 fF, six times the gate and clamp load} 830 -410 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 220 -70 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 -130 0 0 {name=l14 sig_type=std_logic lab=vout}
C {lab_pin.sym} 180 -100 0 0 {name=l15 sig_type=std_logic lab=gp1}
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
C {lab_pin.sym} 620 -70 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -130 0 0 {name=l18 sig_type=std_logic lab=vout}
C {lab_pin.sym} 580 -100 0 0 {name=l19 sig_type=std_logic lab=gp2}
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
C {lab_pin.sym} 220 180 0 0 {name=l22 sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 150 0 0 {name=l23 sig_type=std_logic lab=gn1}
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
C {lab_pin.sym} 620 180 0 0 {name=l26 sig_type=std_logic lab=vin}
C {lab_pin.sym} 580 150 0 0 {name=l27 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 620 150 0 0 {name=l28 sig_type=std_logic lab=vin}
T {matches M1} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=M5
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
C {lab_pin.sym} 1020 120 0 0 {name=l29 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1020 180 0 0 {name=l30 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 980 150 0 0 {name=l31 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1020 150 0 0 {name=l32 sig_type=std_logic lab=vhi}
T {clamp, only restores the gate charge} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M6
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
C {lab_pin.sym} 1420 120 0 0 {name=l33 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 1420 180 0 0 {name=l34 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1380 150 0 0 {name=l35 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1420 150 0 0 {name=l36 sig_type=std_logic lab=vhi}
T {matches M5} 1460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M7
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
C {lab_pin.sym} 1020 -70 0 0 {name=l37 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1020 -130 0 0 {name=l38 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 980 -100 0 0 {name=l39 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1020 -100 0 0 {name=l40 sig_type=std_logic lab=vlo}
T {clamp, only restores the gate charge} 1060 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=M8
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
C {lab_pin.sym} 1420 -70 0 0 {name=l41 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 1420 -130 0 0 {name=l42 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1380 -100 0 0 {name=l43 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1420 -100 0 0 {name=l44 sig_type=std_logic lab=vlo}
T {matches M7} 1460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 400 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=28 perim=22 spiceprefix=X}
C {lab_pin.sym} 200 430 0 0 {name=l45 sig_type=std_logic lab=vin}
C {lab_pin.sym} 200 370 0 0 {name=l46 sig_type=std_logic lab=vdn}
T {M1 p-well pocket 7 x 4 um} 230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 450 400 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=28 perim=22 spiceprefix=X}
C {lab_pin.sym} 450 430 0 0 {name=l47 sig_type=std_logic lab=vin}
C {lab_pin.sym} 450 370 0 0 {name=l48 sig_type=std_logic lab=vdn}
T {M2 p-well pocket 7 x 4 um} 480 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 700 400 0 0 {name=D3 model=model__parasitic__diode_ps2dn area=70 perim=34 spiceprefix=X}
C {lab_pin.sym} 700 430 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 370 0 0 {name=l50 sig_type=std_logic lab=vdn}
T {M1 deep n-well 10 x 7 um} 730 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 950 400 0 0 {name=D4 model=model__parasitic__diode_ps2dn area=70 perim=34 spiceprefix=X}
C {lab_pin.sym} 950 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 370 0 0 {name=l52 sig_type=std_logic lab=vdn}
T {M2 deep n-well 10 x 7 um} 980 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 400 0 0 {name=D5 model=model__parasitic__diode_pw2dn area=12 perim=14 spiceprefix=X}
C {lab_pin.sym} 1200 430 0 0 {name=l53 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1200 370 0 0 {name=l54 sig_type=std_logic lab=vdn}
T {M5 and M6 share a p-well pocket 4 x 3 um} 1230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1450 400 0 0 {name=D6 model=model__parasitic__diode_ps2dn area=42 perim=26 spiceprefix=X}
C {lab_pin.sym} 1450 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1450 370 0 0 {name=l56 sig_type=std_logic lab=vdn}
T {deep n-well of M5 and M6, 7 x 6 um} 1480 390 0 0 0.2 0.2 {}
C {capa.sym} 1900 -100 0 0 {name=Cwire_a
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1900 -130 0 0 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 1900 -70 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wire estimate} 1930 -110 0 0 0.2 0.2 {}
C {capa.sym} 2000 -100 0 0 {name=Cwire_b
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2000 -130 0 0 {name=l59 sig_type=std_logic lab=b}
C {lab_pin.sym} 2000 -70 0 0 {name=l60 sig_type=std_logic lab=vss}
T {wire estimate} 2030 -110 0 0 0.2 0.2 {}
C {capa.sym} 1900 150 0 0 {name=Cwire_gn1
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1900 120 0 0 {name=l61 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 1900 180 0 0 {name=l62 sig_type=std_logic lab=vss}
T {wire estimate} 1930 140 0 0 0.2 0.2 {}
C {capa.sym} 2000 150 0 0 {name=Cwire_gn2
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2000 120 0 0 {name=l63 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 2000 180 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wire estimate} 2030 140 0 0 0.2 0.2 {}
C {capa.sym} 1900 400 0 0 {name=Cwire_gp1
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1900 370 0 0 {name=l65 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 1900 430 0 0 {name=l66 sig_type=std_logic lab=vss}
T {wire estimate} 1930 390 0 0 0.2 0.2 {}
C {capa.sym} 2000 400 0 0 {name=Cwire_gp2
m=1
value=2f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 2000 370 0 0 {name=l67 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 2000 430 0 0 {name=l68 sig_type=std_logic lab=vss}
T {wire estimate} 2030 390 0 0 0.2 0.2 {}
