v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 0 70 0 50 {}
L 4 0 -70 0 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=rfp dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rfn dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vin dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vout dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=vhi dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=vlo dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=vdn dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {rfp} -55 -35 0 0 0.15 0.15 {}
T {rfn} -55 -15 0 0 0.15 0.15 {}
T {vin} 5 35 0 0 0.15 0.15 {}
T {vout} 5 -45 0 0 0.15 0.15 {}
T {vhi} 30 -35 0 0 0.15 0.15 {}
T {vlo} 30 -15 0 0 0.15 0.15 {}
T {vdn} 30 5 0 0 0.15 0.15 {}
T {vss} 30 25 0 0 0.15 0.15 {}
