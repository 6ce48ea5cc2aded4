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
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=rfp dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=rfn dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=vneg dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=nr dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vstore dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {rfp} -55 -35 0 0 0.15 0.15 {}
T {rfn} -55 -15 0 0 0.15 0.15 {}
T {vneg} 20 -45 0 0 0.15 0.15 {}
T {nr} 20 -25 0 0 0.15 0.15 {}
T {vstore} 20 -5 0 0 0.15 0.15 {}
T {vss} 20 15 0 0 0.15 0.15 {}
