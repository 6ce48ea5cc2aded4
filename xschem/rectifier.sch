v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -460 0 0 {name=p1 lab=rfp}
C {iopin.sym} 40 -430 0 0 {name=p2 lab=rfn}
C {iopin.sym} 40 -400 0 0 {name=p3 lab=vout}
C {iopin.sym} 40 -370 0 0 {name=p4 lab=vss}
C {xschem/rectifier_stage.sym} 300 400 0 0 {name=x1}
T {clamps two rungs up and down, so each gate gains up to two stage voltages} 420 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 0 {name=l_x1_1 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 390 0 0 {name=l_x1_2 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 300 470 0 0 {name=l_x1_3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 330 0 0 {name=l_x1_4 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 370 0 0 {name=l_x1_5 sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 390 0 0 {name=l_x1_7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 410 0 0 {name=l_x1_8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 430 0 0 {name=l_x1_6 sig_type=std_logic lab=vss}
C {xschem/rectifier_stage.sym} 300 100 0 0 {name=x2}
C {lab_pin.sym} 220 70 0 0 {name=l_x2_1 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 90 0 0 {name=l_x2_2 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 300 170 0 0 {name=l_x2_3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 300 30 0 0 {name=l_x2_4 sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 70 0 0 {name=l_x2_5 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 90 0 0 {name=l_x2_7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 110 0 0 {name=l_x2_8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 130 0 0 {name=l_x2_6 sig_type=std_logic lab=vss}
C {xschem/rectifier_stage.sym} 300 -200 0 0 {name=x3}
C {lab_pin.sym} 220 -230 0 0 {name=l_x3_1 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 220 -210 0 0 {name=l_x3_2 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 300 -130 0 0 {name=l_x3_3 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 -270 0 0 {name=l_x3_4 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 -230 0 0 {name=l_x3_5 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 -210 0 0 {name=l_x3_7 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 -190 0 0 {name=l_x3_8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 380 -170 0 0 {name=l_x3_6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l_C1_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 430 0 0 {name=l_C1_2 sig_type=std_logic lab=vss}
T {0.5 pF keeps the 6 fC a cycle to 12 mV of ripple} 730 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 0 {name=l_C2_1 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 130 0 0 {name=l_C2_2 sig_type=std_logic lab=vss}
T {as C1} 730 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -200 0 0 {name=C3 model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l_C3_1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 700 -170 0 0 {name=l_C3_2 sig_type=std_logic lab=vss}
T {2 pF output capacitor} 730 -210 0 0 0.2 0.2 {}
C {capa.sym} 1100 -300 0 0 {name=Cwire_rfp
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 -330 0 0 {name=l_w_rfp_1 sig_type=std_logic lab=rfp}
C {lab_pin.sym} 1100 -270 0 0 {name=l_w_rfp_2 sig_type=std_logic lab=vss}
T {wire estimate} 1130 -310 0 0 0.2 0.2 {}
C {capa.sym} 1100 -100 0 0 {name=Cwire_rfn
m=1
value=10f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 -130 0 0 {name=l_w_rfn_1 sig_type=std_logic lab=rfn}
C {lab_pin.sym} 1100 -70 0 0 {name=l_w_rfn_2 sig_type=std_logic lab=vss}
T {wire estimate} 1130 -110 0 0 0.2 0.2 {}
C {capa.sym} 1100 100 0 0 {name=Cwire_s1
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 70 0 0 {name=l_w_s1_1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1100 130 0 0 {name=l_w_s1_2 sig_type=std_logic lab=vss}
T {wire estimate} 1130 90 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=Cwire_s2
m=1
value=3f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 270 0 0 {name=l_w_s2_1 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1100 330 0 0 {name=l_w_s2_2 sig_type=std_logic lab=vss}
T {wire estimate} 1130 290 0 0 0.2 0.2 {}
C {capa.sym} 1100 500 0 0 {name=Cwire_vout
m=1
value=5f
footprint=1206
device="wire estimate"}
C {lab_pin.sym} 1100 470 0 0 {name=l_w_vout_1 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1100 530 0 0 {name=l_w_vout_2 sig_type=std_logic lab=vss}
T {wire estimate} 1130 490 0 0 0.2 0.2 {}
