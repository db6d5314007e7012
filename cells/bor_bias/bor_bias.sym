v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 180 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.500000 -77.5 12.500000 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.500000 -77.5 32.500000 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.500000 -77.5 52.500000 {name=EN dir=inout}
T {EN} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.500000 -77.5 72.500000 {name=RET_EN dir=inout}
T {RET_EN} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.500000 -77.5 92.500000 {name=IB_REF dir=inout}
T {IB_REF} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.500000 -77.5 112.500000 {name=IB_COMP dir=inout}
T {IB_COMP} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.500000 -77.5 132.500000 {name=IB_HOLD dir=inout}
T {IB_HOLD} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.500000 -77.5 152.500000 {name=IB_RET dir=inout}
T {IB_RET} -55 144 0 0 0.2 0.2 {}
T {@symname} -50 185 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
