v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -100 120 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=in_p dir=in}
L 4 -140 -60 -120 -60 {}
T {in_p} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=in_n dir=in}
L 4 -140 -20 -120 -20 {}
T {in_n} -115 -26 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=out_p dir=out}
L 4 120 -60 140 -60 {}
T {out_p} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=out_n dir=out}
L 4 120 -20 140 -20 {}
T {out_n} 115 -26 0 1 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vg_driver dir=in}
L 4 -140 20 -120 20 {}
T {vg_driver} -115 14 0 0 0.2 0.2 {}
B 5 -42.5 117.5 -37.5 122.5 {name=vdd_driver dir=inout}
L 4 -40 100 -40 120 {}
T {vdd_driver} -60 80 0 0 0.2 0.2 {}
B 5 37.5 117.5 42.5 122.5 {name=vss dir=inout}
L 4 40 100 40 120 {}
T {vss} 20 80 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=vcg dir=in}
L 4 -140 60 -120 60 {}
T {vcg} -115 54 0 0 0.2 0.2 {}
T {@name} -120 -120 0 0 0.25 0.25 {}
T {driver} -30 -10 0 0 0.3 0.3 {}
