v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -700 0 0 {name=p1 lab=rfp}
C {iopin.sym} 40 -670 0 0 {name=p2 lab=rfn}
C {iopin.sym} 40 -640 0 0 {name=p3 lab=vout}
C {iopin.sym} 40 -610 0 0 {name=p4 lab=vstore}
C {iopin.sym} 40 -580 0 0 {name=p5 lab=vss}
C {xschem/rectifier_stage.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 120 -10 0 0 {name=l2 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 200 70 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -70 0 0 {name=l4 sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 -40 0 0 {name=l5 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 280 -20 0 0 {name=l6 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 280 20 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 280 40 0 0 {name=l9 sig_type=std_logic lab=vss}
C {xschem/rectifier_stage.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 520 -30 0 0 {name=l10 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 520 -10 0 0 {name=l11 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 600 70 0 0 {name=l12 sig_type=std_logic lab=s1}
C {lab_pin.sym} 600 -70 0 0 {name=l13 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 -40 0 0 {name=l14 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 680 -20 0 0 {name=l15 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 680 0 0 0 {name=l16 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 680 20 0 0 {name=l17 sig_type=std_logic lab=vout}
C {lab_pin.sym} 680 40 0 0 {name=l18 sig_type=std_logic lab=vss}
C {xschem/rectifier_stage.sym} 1000 0 0 0 {name=x3}
C {lab_pin.sym} 920 -30 0 0 {name=l19 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 920 -10 0 0 {name=l20 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1000 70 0 0 {name=l21 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1000 -70 0 0 {name=l22 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1080 -40 0 0 {name=l23 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 1080 -20 0 0 {name=l24 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 1080 0 0 0 {name=l25 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1080 20 0 0 {name=l26 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1080 40 0 0 {name=l27 sig_type=std_logic lab=vss}
C {xschem/negative_rail.sym} 1400 0 0 0 {name=xrail}
C {lab_pin.sym} 1320 -30 0 0 {name=l28 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1320 -10 0 0 {name=l29 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1480 -40 0 0 {name=l30 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 1480 -20 0 0 {name=l31 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1480 0 0 0 {name=l32 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 1480 20 0 0 {name=l33 sig_type=std_logic lab=vss}
T {pmos gate levels of the stages sit one replica below their outputs, down to this rail} 1460 -20 0 0 0.2 0.2 {}
T {nmos reference, on only while the rail is below vss} 1800 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M1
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
C {lab_pin.sym} 2220 -30 0 0 {name=l34 sig_type=std_logic lab=vstore}
C {lab_pin.sym} 2180 0 0 0 {name=l35 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2220 30 0 0 {name=l36 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2220 0 0 0 {name=l37 sig_type=std_logic lab=vstore}
T {long for a few nA, 0.5 um since 0.42/20 has a bad bin at ss} 2260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -30 0 0 {name=l38 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2580 0 0 0 {name=l39 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2620 30 0 0 {name=l40 sig_type=std_logic lab=ven}
C {lab_pin.sym} 2620 0 0 0 {name=l41 sig_type=std_logic lab=ven}
T {as M1, own pocket since ven goes below vss} 2660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M3
W=0.42
L=2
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
C {lab_pin.sym} 3020 -30 0 0 {name=l42 sig_type=std_logic lab=ven}
C {lab_pin.sym} 2980 0 0 0 {name=l43 sig_type=std_logic lab=nr}
C {lab_pin.sym} 3020 30 0 0 {name=l44 sig_type=std_logic lab=vneg}
C {lab_pin.sym} 3020 0 0 0 {name=l45 sig_type=std_logic lab=vneg}
T {own pocket, gate on the rail replica level, long so it passes little of the reference current until the rail falls} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l52 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1400 230 0 0 {name=l53 sig_type=std_logic lab=vss}
T {0.5 pF keeps the 6 fC a cycle to 12 mV of ripple} 1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 200 0 0 {name=C2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l54 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1800 230 0 0 {name=l55 sig_type=std_logic lab=vss}
T {as C1} 1860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 200 0 0 {name=C3 model=cap_mim_m3_1 W=15.75 L=15.75 MF=4 spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l56 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2200 230 0 0 {name=l57 sig_type=std_logic lab=vss}
T {2 pF output capacitor, four equal units so each fits the generator} 2260 180 0 0 0.2 0.2 {}
