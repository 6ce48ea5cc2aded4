v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 0 70 0 60 {}
L 4 0 -70 0 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=rfp dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rfn dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vin dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vout dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vneg dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=vstore dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vbias dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vdn dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {rfp} -55 -35 0 0 0.15 0.15 {}
T {rfn} -55 -15 0 0 0.15 0.15 {}
T {vin} 5 45 0 0 0.15 0.15 {}
T {vout} 5 -55 0 0 0.15 0.15 {}
T {vneg} 20 -45 0 0 0.15 0.15 {}
T {vstore} 20 -25 0 0 0.15 0.15 {}
T {vbias} 20 -5 0 0 0.15 0.15 {}
T {vdn} 20 15 0 0 0.15 0.15 {}
T {vss} 20 35 0 0 0.15 0.15 {}
