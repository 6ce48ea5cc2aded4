v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -460 0 0 {name=p1 lab=rfp}
C {iopin.sym} 40 -430 0 0 {name=p2 lab=rfn}
C {iopin.sym} 40 -400 0 0 {name=p3 lab=vout}
C {iopin.sym} 40 -370 0 0 {name=p4 lab=vstore}
C {iopin.sym} 40 -340 0 0 {name=p5 lab=vss}
C {xschem/rectifier_stage.sym} 300 400 0 0 {name=x1}
C {lab_pin.sym} 220 370 0 0 {name=l1 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 390 0 0 {name=l2 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 300 470 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 330 0 0 {name=l4 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 360 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 380 0 0 {name=l6 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 380 400 0 0 {name=l7 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 380 420 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 440 0 0 {name=l9 sig_type=std_logic lab=vss}
C {xschem/rectifier_stage.sym} 300 100 0 0 {name=x2}
C {lab_pin.sym} 220 70 0 0 {name=l10 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 90 0 0 {name=l11 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 300 170 0 0 {name=l12 sig_type=std_logic lab=s1}
C {lab_pin.sym} 300 30 0 0 {name=l13 sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 60 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 80 0 0 {name=l15 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 380 100 0 0 {name=l16 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 380 120 0 0 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 140 0 0 {name=l18 sig_type=std_logic lab=vss}
C {xschem/rectifier_stage.sym} 300 -200 0 0 {name=x3}
C {lab_pin.sym} 220 -230 0 0 {name=l19 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 -210 0 0 {name=l20 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 300 -130 0 0 {name=l21 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 -270 0 0 {name=l22 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 -240 0 0 {name=l23 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 -220 0 0 {name=l24 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 380 -200 0 0 {name=l25 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 380 -180 0 0 {name=l26 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 -160 0 0 {name=l27 sig_type=std_logic lab=vss}
T {each stage takes its NMOS gate bias from a replica on its own input} 420 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M1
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
C {lab_pin.sym} 1520 70 0 0 {name=l28 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 1480 100 0 0 {name=l29 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1520 130 0 0 {name=l30 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1520 100 0 0 {name=l31 sig_type=std_logic lab=vstore}
T {reference, sets the replica current with the stage mirrors} 1560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 0 {name=l32 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1480 400 0 0 {name=l33 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1520 430 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l35 sig_type=std_logic lab=vss}
T {long diode under M1} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l36 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 430 0 0 {name=l37 sig_type=std_logic lab=vss}
T {0.5 pF keeps the 6 fC a cycle to 12 mV of ripple} 730 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l38 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 130 0 0 {name=l39 sig_type=std_logic lab=vss}
T {as C1} 730 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C3 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l40 sig_type=std_logic lab=vout}
C {lab_pin.sym} 700 -170 0 0 {name=l41 sig_type=std_logic lab=vss}
T {2 pF output capacitor} 730 -210 0 0 0.2 0.2 {}
C {capa.sym} 1100 -300 0 0 {name=Cwire_rfp
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 -330 0 0 {name=l42 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1100 -270 0 0 {name=l43 sig_type=std_logic lab=vss}
T {wire estimate} 1130 -310 0 0 0.2 0.2 {}
C {capa.sym} 1100 -100 0 0 {name=Cwire_rfn
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 -130 0 0 {name=l44 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1100 -70 0 0 {name=l45 sig_type=std_logic lab=vss}
T {wire estimate} 1130 -110 0 0 0.2 0.2 {}
C {capa.sym} 1100 100 0 0 {name=Cwire_s1
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 70 0 0 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1100 130 0 0 {name=l47 sig_type=std_logic lab=vss}
T {wire estimate} 1130 90 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=Cwire_s2
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 270 0 0 {name=l48 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1100 330 0 0 {name=l49 sig_type=std_logic lab=vss}
T {wire estimate} 1130 290 0 0 0.2 0.2 {}
C {capa.sym} 1100 500 0 0 {name=Cwire_vout
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 470 0 0 {name=l50 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1100 530 0 0 {name=l51 sig_type=std_logic lab=vss}
T {wire estimate} 1130 490 0 0 0.2 0.2 {}
C {capa.sym} 1100 700 0 0 {name=Cwire_vbias
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 670 0 0 {name=l52 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1100 730 0 0 {name=l53 sig_type=std_logic lab=vss}
T {wire estimate} 1130 690 0 0 0.2 0.2 {}
