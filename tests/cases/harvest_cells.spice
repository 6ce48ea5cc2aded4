* small rectifier and bank for the harvest bench tests
.subckt rectifier rfp rfn vout vstore vss
x1 rfp rfn vss s1 vstore vss rectifier_stage
x2 rfp rfn s1 vout vstore vss rectifier_stage
XM1 vbias vbias vstore vstore sky130_fd_pr__pfet_01v8 L=1 W=1
Cwire_vbias vbias vss 3f
.ends

.subckt rectifier_stage rfp rfn vin vout vstore vss
XC1 a rfp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XM1 a g vin vin sky130_fd_pr__nfet_01v8 L=0.15 W=5
XM2 a g vout vout sky130_fd_pr__pfet_01v8 L=0.15 W=5
XR1 g vin vss sky130_fd_pr__res_high_po W=0.35 L=40
Cwire_g g rfn 2f
.ends

.subckt cap_bank rfp rfn b0 b1 b2 b3 vstore vss
XCa0 pa0 rfp sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 MF=1
XMs0 pa0 b0 rfn vss sky130_fd_pr__nfet_01v8 L=0.15 W=18
.ends

.subckt sample_hold in trk out vstore vss
.ends

.subckt comparator inp inn clk up done ready vstore vss
.ends
