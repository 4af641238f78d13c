v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
L 7 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=gate_p dir=in}
T {gate_p} -55 -76 0 0 0.2 0.2 {}
L 7 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=gate_n dir=in}
T {gate_n} -55 -56 0 0 0.2 0.2 {}
L 7 60 -70 80 -70 {}
B 5 77.5 -72.5 82.5 -67.5 {name=drain_p dir=inout}
T {drain_p} 55 -76 0 1 0.2 0.2 {}
L 7 60 -50 80 -50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=drain_n dir=inout}
T {drain_n} 55 -56 0 1 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vcas dir=in}
T {vcas} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vcas_sw dir=in}
T {vcas_sw} -55 44 0 0 0.2 0.2 {}
L 7 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=gnd_pa dir=inout}
T {gnd_pa} 55 64 0 1 0.2 0.2 {}
T {@symname} 0 -110 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 95 0 0 0.25 0.25 {hcenter=true}
