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
T {min size, inverts trk} 40 40 0 0 0.2 0.2 {}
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
T {min size, squares trk for the gates below} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPi2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNstka L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=stk}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {stack phase, first to fall when trk falls} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNstkb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=stk}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=pard}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {waits for the parallel phase to end} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPstka L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=nstk}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vstore}
T {series pull-up, twice the nmos} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPstkb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=stk}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=pard}
C {devices/lab_pin.sym} 320 170 0 0 {name=l31 sig_type=std_logic lab=nstk}
C {devices/lab_pin.sym} 320 200 0 0 {name=l32 sig_type=std_logic lab=vstore}
T {series pull-up, twice the nmos} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNpara L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=par}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {parallel phase, ends at once when trk rises} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNparb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 sig_type=std_logic lab=par}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 sig_type=std_logic lab=stkd}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {waits for the stack phase to end} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNparc L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l41 sig_type=std_logic lab=par}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {waits for the gate nmos to turn off} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MPpara L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=npar}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l47 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 sig_type=std_logic lab=vstore}
T {series pull-up, twice the nmos} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPparb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=npar2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=stkd}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=npar}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vstore}
T {series pull-up, twice the nmos} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPparc L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l53 sig_type=std_logic lab=par}
C {devices/lab_pin.sym} 280 400 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 370 0 0 {name=l55 sig_type=std_logic lab=npar2}
C {devices/lab_pin.sym} 320 400 0 0 {name=l56 sig_type=std_logic lab=vstore}
T {series pull-up, twice the nmos} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNi6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l57 sig_type=std_logic lab=stkn}
C {devices/lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=stk}
C {devices/lab_pin.sym} 620 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {min size, delays the stack phase} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPi6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 430 0 0 {name=l61 sig_type=std_logic lab=stkn}
C {devices/lab_pin.sym} 880 400 0 0 {name=l62 sig_type=std_logic lab=stk}
C {devices/lab_pin.sym} 920 370 0 0 {name=l63 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 920 400 0 0 {name=l64 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNi7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l65 sig_type=std_logic lab=stkm}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l66 sig_type=std_logic lab=stkn}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {min size} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPi7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l69 sig_type=std_logic lab=stkm}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l70 sig_type=std_logic lab=stkn}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l71 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l72 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNi10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=stkp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=stkm}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {min size} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MPi10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l77 sig_type=std_logic lab=stkp}
C {devices/lab_pin.sym} 280 600 0 0 {name=l78 sig_type=std_logic lab=stkm}
C {devices/lab_pin.sym} 320 570 0 0 {name=l79 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 320 600 0 0 {name=l80 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNi11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l81 sig_type=std_logic lab=stkd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=stkp}
C {devices/lab_pin.sym} 620 630 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {min size} 640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPi11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l85 sig_type=std_logic lab=stkd}
C {devices/lab_pin.sym} 880 600 0 0 {name=l86 sig_type=std_logic lab=stkp}
C {devices/lab_pin.sym} 920 570 0 0 {name=l87 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 920 600 0 0 {name=l88 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNi8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l89 sig_type=std_logic lab=parn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l90 sig_type=std_logic lab=par}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {min size, delays the parallel phase} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPi8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l93 sig_type=std_logic lab=parn}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l94 sig_type=std_logic lab=par}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l95 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l96 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNi9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 sig_type=std_logic lab=parm}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=parn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vss}
T {min size} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MPi9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=l101 sig_type=std_logic lab=parm}
C {devices/lab_pin.sym} 280 800 0 0 {name=l102 sig_type=std_logic lab=parn}
C {devices/lab_pin.sym} 320 770 0 0 {name=l103 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 320 800 0 0 {name=l104 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNi12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l105 sig_type=std_logic lab=parp}
C {devices/lab_pin.sym} 580 800 0 0 {name=l106 sig_type=std_logic lab=parm}
C {devices/lab_pin.sym} 620 830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {min size} 640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPi12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 830 0 0 {name=l109 sig_type=std_logic lab=parp}
C {devices/lab_pin.sym} 880 800 0 0 {name=l110 sig_type=std_logic lab=parm}
C {devices/lab_pin.sym} 920 770 0 0 {name=l111 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 920 800 0 0 {name=l112 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNi13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l113 sig_type=std_logic lab=pard}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l114 sig_type=std_logic lab=parp}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {min size} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPi13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l117 sig_type=std_logic lab=pard}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l118 sig_type=std_logic lab=parp}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l119 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l120 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 1540 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNena L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l123 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {gate turns off one gate after the stack link opens} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MNenb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l125 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l126 sig_type=std_logic lab=stkd}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l128 sig_type=std_logic lab=vss}
T {gate turns on only after the stack link} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPena L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l129 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l130 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 970 0 0 {name=l131 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l132 sig_type=std_logic lab=vstore}
T {parallel pull-up, small load} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MPenb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l133 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l134 sig_type=std_logic lab=stkd}
C {devices/lab_pin.sym} 920 970 0 0 {name=l135 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l136 sig_type=std_logic lab=vstore}
T {parallel pull-up, small load} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNi5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l137 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l138 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {twice min, turns the 8 um gate nmos off fast} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MPi5 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l141 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l142 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l143 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l144 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNi3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l145 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l148 sig_type=std_logic lab=vss}
T {min size, drives the delay} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MPi3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l149 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l150 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l151 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l152 sig_type=std_logic lab=vstore}
T {twice the nmos width for equal edges} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=Rsh W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l153 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l154 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l155 sig_type=std_logic lab=vss}
T {0.35 x 500 um, delays reset release and share} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=Csh model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 0 {name=l156 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 900 1230 0 0 {name=l157 sig_type=std_logic lab=vss}
T {share 13 ns after trk falls at tt, once the comparator reset kick has gone} 940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNi4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l158 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l159 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l161 sig_type=std_logic lab=vss}
T {long channel, limits crowbar on the slow edge} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MPi4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l162 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l163 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l164 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l165 sig_type=std_logic lab=vstore}
T {matched to the nmos} 1540 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNsha L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l166 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l167 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l169 sig_type=std_logic lab=vss}
T {share ends at once when trk rises} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MNshb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l170 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l171 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l173 sig_type=std_logic lab=vss}
T {share waits for the reset to release} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPsha L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l174 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l175 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l176 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l177 sig_type=std_logic lab=vstore}
T {series pull-up, twice the nmos} 640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1400 0 0 {name=MPshb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l178 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l179 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l180 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l181 sig_type=std_logic lab=vstore}
T {series pull-up, twice the nmos} 940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNtg L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l182 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l183 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l184 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l185 sig_type=std_logic lab=vss}
T {W=8, tracks up to 0.9 V at ss_cold} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MPtg L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l186 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l187 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l188 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l189 sig_type=std_logic lab=vstore}
T {W=16, carries vout above 0.85 V where the nmos fades} 1540 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNs1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l190 sig_type=std_logic lab=abot}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l191 sig_type=std_logic lab=stk}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l192 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l193 sig_type=std_logic lab=vss}
T {W=3, stack link in the tracking path, mid up to 0.6 V} 40 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MNs2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l194 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l195 sig_type=std_logic lab=par}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l196 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l197 sig_type=std_logic lab=vss}
T {W=1, moves only the difference of the two halves} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MNs3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l198 sig_type=std_logic lab=abot}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l199 sig_type=std_logic lab=par}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l201 sig_type=std_logic lab=vss}
T {W=1, grounds the floating lower plate of Ctop} 640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MNsha2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l202 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l203 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l204 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l205 sig_type=std_logic lab=vss}
T {W=1, charges out within a ns} 940 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNshb2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l206 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l207 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l208 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l209 sig_type=std_logic lab=vss}
T {second half, takes the reset kick below vss} 1240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MNsx L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=l210 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l211 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=l213 sig_type=std_logic lab=vss}
T {holds the switch middle at vss while out is kicked} 1540 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNr1 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l214 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l215 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l216 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l217 sig_type=std_logic lab=vss}
T {stacked, off at negative vgs while holding} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MNr2 L=0.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l218 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l219 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l220 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l221 sig_type=std_logic lab=vss}
T {lower half of the reset stack} 340 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPr L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l222 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l223 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l224 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l225 sig_type=std_logic lab=vstore}
T {lifts the stack middle to cut droop} 640 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1800 0 0 {name=Ctop model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 0 {name=l226 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 900 1830 0 0 {name=l227 sig_type=std_logic lab=abot}
T {15 x 15 um, upper half of the stack, equal to Cbot} 940 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=Cbot model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l228 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l229 sig_type=std_logic lab=vss}
T {15 x 15 um, about 0.47 pF, over ten times the comparator input} 1240 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1800 0 0 {name=Cwire_in m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1770 0 0 {name=l230 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1500 1830 0 0 {name=l231 sig_type=std_logic lab=vss}
T {wire estimate of in} 1540 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2000 0 0 {name=Cwire_trk m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l232 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l233 sig_type=std_logic lab=vss}
T {wire estimate of trk} 40 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2000 0 0 {name=Cwire_out m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l234 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l235 sig_type=std_logic lab=vss}
T {wire estimate of out} 340 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2000 0 0 {name=Cwire_vstore m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1970 0 0 {name=l236 sig_type=std_logic lab=vstore}
C {devices/lab_pin.sym} 600 2030 0 0 {name=l237 sig_type=std_logic lab=vss}
T {wire estimate of vstore} 640 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2000 0 0 {name=Cwire_top m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1970 0 0 {name=l238 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 900 2030 0 0 {name=l239 sig_type=std_logic lab=vss}
T {wire estimate of top} 940 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2000 0 0 {name=Cwire_abot m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l240 sig_type=std_logic lab=abot}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l241 sig_type=std_logic lab=vss}
T {wire estimate of abot} 1240 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2000 0 0 {name=Cwire_mid m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1970 0 0 {name=l242 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1500 2030 0 0 {name=l243 sig_type=std_logic lab=vss}
T {wire estimate of mid} 1540 2040 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2200 0 0 {name=Cwire_sx m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l244 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l245 sig_type=std_logic lab=vss}
T {wire estimate of sx} 40 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2200 0 0 {name=Cwire_d1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l246 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 300 2230 0 0 {name=l247 sig_type=std_logic lab=vss}
T {wire estimate of d1} 340 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2200 0 0 {name=Cwire_d2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2170 0 0 {name=l248 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 600 2230 0 0 {name=l249 sig_type=std_logic lab=vss}
T {wire estimate of d2} 640 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2200 0 0 {name=Cwire_d3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2170 0 0 {name=l250 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 900 2230 0 0 {name=l251 sig_type=std_logic lab=vss}
T {wire estimate of d3} 940 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2200 0 0 {name=Cwire_rd m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=l252 sig_type=std_logic lab=rd}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=l253 sig_type=std_logic lab=vss}
T {wire estimate of rd} 1240 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2200 0 0 {name=Cwire_d4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2170 0 0 {name=l254 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 1500 2230 0 0 {name=l255 sig_type=std_logic lab=vss}
T {wire estimate of d4} 1540 2240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2400 0 0 {name=Cwire_stk m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l256 sig_type=std_logic lab=stk}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l257 sig_type=std_logic lab=vss}
T {wire estimate of stk} 40 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2400 0 0 {name=Cwire_nstk m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l258 sig_type=std_logic lab=nstk}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l259 sig_type=std_logic lab=vss}
T {wire estimate of nstk} 340 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2400 0 0 {name=Cwire_par m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l260 sig_type=std_logic lab=par}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l261 sig_type=std_logic lab=vss}
T {wire estimate of par} 640 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2400 0 0 {name=Cwire_npar m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l262 sig_type=std_logic lab=npar}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l263 sig_type=std_logic lab=vss}
T {wire estimate of npar} 940 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2400 0 0 {name=Cwire_npar2 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l264 sig_type=std_logic lab=npar2}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l265 sig_type=std_logic lab=vss}
T {wire estimate of npar2} 1240 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2400 0 0 {name=Cwire_stkn m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l266 sig_type=std_logic lab=stkn}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l267 sig_type=std_logic lab=vss}
T {wire estimate of stkn} 1540 2440 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2600 0 0 {name=Cwire_stkm m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l268 sig_type=std_logic lab=stkm}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l269 sig_type=std_logic lab=vss}
T {wire estimate of stkm} 40 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2600 0 0 {name=Cwire_stkp m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l270 sig_type=std_logic lab=stkp}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l271 sig_type=std_logic lab=vss}
T {wire estimate of stkp} 340 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2600 0 0 {name=Cwire_stkd m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l272 sig_type=std_logic lab=stkd}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l273 sig_type=std_logic lab=vss}
T {wire estimate of stkd} 640 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2600 0 0 {name=Cwire_parn m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2570 0 0 {name=l274 sig_type=std_logic lab=parn}
C {devices/lab_pin.sym} 900 2630 0 0 {name=l275 sig_type=std_logic lab=vss}
T {wire estimate of parn} 940 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2600 0 0 {name=Cwire_parm m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l276 sig_type=std_logic lab=parm}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l277 sig_type=std_logic lab=vss}
T {wire estimate of parm} 1240 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2600 0 0 {name=Cwire_parp m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2570 0 0 {name=l278 sig_type=std_logic lab=parp}
C {devices/lab_pin.sym} 1500 2630 0 0 {name=l279 sig_type=std_logic lab=vss}
T {wire estimate of parp} 1540 2640 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2800 0 0 {name=Cwire_pard m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l280 sig_type=std_logic lab=pard}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l281 sig_type=std_logic lab=vss}
T {wire estimate of pard} 40 2840 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2800 0 0 {name=Cwire_enb m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2770 0 0 {name=l282 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 300 2830 0 0 {name=l283 sig_type=std_logic lab=vss}
T {wire estimate of enb} 340 2840 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2800 0 0 {name=Cwire_nen m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2770 0 0 {name=l284 sig_type=std_logic lab=nen}
C {devices/lab_pin.sym} 600 2830 0 0 {name=l285 sig_type=std_logic lab=vss}
T {wire estimate of nen} 640 2840 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2800 0 0 {name=Cwire_en m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 2770 0 0 {name=l286 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 900 2830 0 0 {name=l287 sig_type=std_logic lab=vss}
T {wire estimate of en} 940 2840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2800 0 0 {name=Cwire_shr m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2770 0 0 {name=l288 sig_type=std_logic lab=shr}
C {devices/lab_pin.sym} 1200 2830 0 0 {name=l289 sig_type=std_logic lab=vss}
T {wire estimate of shr} 1240 2840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2800 0 0 {name=Cwire_nmid m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 2770 0 0 {name=l290 sig_type=std_logic lab=nmid}
C {devices/lab_pin.sym} 1500 2830 0 0 {name=l291 sig_type=std_logic lab=vss}
T {wire estimate of nmid} 1540 2840 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3000 0 0 {name=Cwire_rmid m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l292 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l293 sig_type=std_logic lab=vss}
T {wire estimate of rmid} 40 3040 0 0 0.2 0.2 {}
