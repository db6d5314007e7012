v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 230 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.500000 -77.5 12.500000 {name=VDD dir=inout}
T {VDD} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.500000 -77.5 32.500000 {name=VSS dir=inout}
T {VSS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.500000 -77.5 52.500000 {name=VRET dir=inout}
T {VRET} -55 44 0 0 0.2 0.2 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.500000 -77.5 72.500000 {name=RET_EN dir=inout}
T {RET_EN} -55 64 0 0 0.2 0.2 {}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.500000 -77.5 92.500000 {name=RTRIM4 dir=inout}
T {RTRIM4} -55 84 0 0 0.2 0.2 {}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.500000 -77.5 112.500000 {name=RTRIM3 dir=inout}
T {RTRIM3} -55 104 0 0 0.2 0.2 {}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.500000 -77.5 132.500000 {name=RTRIM2 dir=inout}
T {RTRIM2} -55 124 0 0 0.2 0.2 {}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.500000 -77.5 152.500000 {name=RTRIM1 dir=inout}
T {RTRIM1} -55 144 0 0 0.2 0.2 {}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.500000 -77.5 172.500000 {name=RTRIM0 dir=inout}
T {RTRIM0} -55 164 0 0 0.2 0.2 {}
L 4 -80 190 -60 190 {}
B 5 -82.5 187.500000 -77.5 192.500000 {name=HYS dir=inout}
T {HYS} -55 184 0 0 0.2 0.2 {}
L 4 -80 210 -60 210 {}
B 5 -82.5 207.500000 -77.5 212.500000 {name=VTAP dir=inout}
T {VTAP} -55 204 0 0 0.2 0.2 {}
T {@symname} -50 235 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
