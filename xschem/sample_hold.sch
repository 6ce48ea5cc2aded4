v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=trk}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vstore}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNi1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {min size, local copy of trk} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPi1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNi2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {min size} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPi2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNi3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {min size, drives the delay} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPi3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=Rsh W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 sig_type=std_logic lab=vss}
T {0.35 x 240 um, delays reset, share and gate turn-on} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=Csh model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l28 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 300 230 0 0 {name=l29 sig_type=std_logic lab=vss}
T {share waits until the comparator's reset kick has passed} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNi4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l30 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 580 200 0 0 {name=l31 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 620 230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {long channel, limits crowbar on the slow edge} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPi4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l34 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 880 200 0 0 {name=l35 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 920 170 0 0 {name=l36 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 920 200 0 0 {name=l37 sig_type=std_logic lab=vstore}
T {matched to the nmos} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNena L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l40 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l41 sig_type=std_logic lab=vss}
T {gate opens at once, closes only after the delay} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNenb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l42 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l43 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l45 sig_type=std_logic lab=vss}
T {same as the upper nmos of the stack} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPena L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l47 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l48 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 20 400 0 0 {name=l49 sig_type=std_logic lab=vstore}
T {parallel pull-up, small load} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPenb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l50 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 400 0 0 {name=l51 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 320 370 0 0 {name=l52 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 320 400 0 0 {name=l53 sig_type=std_logic lab=vstore}
T {parallel pull-up, small load} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNi5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 400 0 0 {name=l55 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 430 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l57 sig_type=std_logic lab=vss}
T {drives the gate nmos} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPi5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 880 400 0 0 {name=l59 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 920 370 0 0 {name=l60 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 920 400 0 0 {name=l61 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNsha L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l62 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l63 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l65 sig_type=std_logic lab=vss}
T {share waits for the reset to release} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNshb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l66 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l67 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l69 sig_type=std_logic lab=vss}
T {parallel pull-down, min size} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPsha L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l70 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} -20 600 0 0 {name=l71 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 570 0 0 {name=l72 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 20 600 0 0 {name=l73 sig_type=std_logic lab=vstore}
T {series pull-up, twice the nmos} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPshb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l74 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 280 600 0 0 {name=l75 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 320 570 0 0 {name=l76 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 320 600 0 0 {name=l77 sig_type=std_logic lab=vstore}
T {series pull-up, twice the nmos} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNtg L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l78 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 580 600 0 0 {name=l79 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 630 0 0 {name=l80 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 620 600 0 0 {name=l81 sig_type=std_logic lab=vss}
T {W=8, tracks up to 0.9 V at ss_cold} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPtg L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l82 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 880 600 0 0 {name=l83 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 920 570 0 0 {name=l84 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 920 600 0 0 {name=l85 sig_type=std_logic lab=vstore}
T {W=16, carries vout above 0.85 V where the nmos fades} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNsh L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l86 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l87 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l88 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l89 sig_type=std_logic lab=vss}
T {W=1, shares at 0.1 to 0.6 V within a ns} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNr1 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l90 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l91 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l92 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l93 sig_type=std_logic lab=vss}
T {stacked, off at negative vgs while holding} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNr2 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l94 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} -20 800 0 0 {name=l95 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 20 830 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l97 sig_type=std_logic lab=vss}
T {lower half of the reset stack} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPr L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=l98 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 280 800 0 0 {name=l99 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 320 770 0 0 {name=l100 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 320 800 0 0 {name=l101 sig_type=std_logic lab=vstore}
T {lifts the stack middle to cut droop} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=Chold model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 770 0 0 {name=l102 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 600 830 0 0 {name=l103 sig_type=std_logic lab=vss}
T {15 x 15 um, about 0.47 pF, over ten times the comparator input} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 800 0 0 {name=Cshare model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 770 0 0 {name=l104 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 830 0 0 {name=l105 sig_type=std_logic lab=vss}
T {equal to Chold, so out is half the held level} 940 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 800 0 0 {name=Cwire_in m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l106 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l107 sig_type=std_logic lab=vss}
T {wire estimate of in} 1240 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 800 0 0 {name=Cwire_trk m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l108 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l109 sig_type=std_logic lab=vss}
T {wire estimate of trk} 1540 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1000 0 0 {name=Cwire_out m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 970 0 0 {name=l110 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l111 sig_type=std_logic lab=vss}
T {wire estimate of out} 40 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1000 0 0 {name=Cwire_vstore m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 970 0 0 {name=l112 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l113 sig_type=std_logic lab=vss}
T {wire estimate of vstore} 340 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1000 0 0 {name=Cwire_hold m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 970 0 0 {name=l114 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l115 sig_type=std_logic lab=vss}
T {wire estimate of hold} 640 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1000 0 0 {name=Cwire_d1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 970 0 0 {name=l116 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l117 sig_type=std_logic lab=vss}
T {wire estimate of d1} 940 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1000 0 0 {name=Cwire_d2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 970 0 0 {name=l118 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l119 sig_type=std_logic lab=vss}
T {wire estimate of d2} 1240 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1000 0 0 {name=Cwire_d3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l120 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l121 sig_type=std_logic lab=vss}
T {wire estimate of d3} 1540 1040 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cwire_d4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l122 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l123 sig_type=std_logic lab=vss}
T {wire estimate of d4} 40 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1200 0 0 {name=Cwire_shr m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l124 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l125 sig_type=std_logic lab=vss}
T {wire estimate of shr} 340 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1200 0 0 {name=Cwire_nmid m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l126 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l127 sig_type=std_logic lab=vss}
T {wire estimate of nmid} 640 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1200 0 0 {name=Cwire_rmid m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l128 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l129 sig_type=std_logic lab=vss}
T {wire estimate of rmid} 940 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=Cwire_rd m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l130 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l131 sig_type=std_logic lab=vss}
T {wire estimate of rd} 1240 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1200 0 0 {name=Cwire_en m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l132 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l133 sig_type=std_logic lab=vss}
T {wire estimate of en} 1540 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=Cwire_enb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l134 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l135 sig_type=std_logic lab=vss}
T {wire estimate of enb} 40 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1400 0 0 {name=Cwire_nen m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l136 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l137 sig_type=std_logic lab=vss}
T {wire estimate of nen} 340 1440 0 0 0.2 0.2 {}
