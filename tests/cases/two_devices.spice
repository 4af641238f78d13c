* two rated devices in one cell, for the netlist walker
.subckt pair a b c gnd
XM1 a b gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 c b a gnd sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XC1 a gnd cparasitic C=1f
.ends
.subckt top x y gnd
X1 x y inner gnd pair
X2 y x inner gnd pair
.ends
