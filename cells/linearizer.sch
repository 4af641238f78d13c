v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p_gate_p lab=gate_p}
C {iopin.sym} -400 -160 0 0 {name=p_gate_n lab=gate_n}
C {ipin.sym} -400 -120 0 0 {name=p_vlin lab=vlin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=140u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=vlin}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=vlin}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=vlin}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=140u ng=70 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 sig_type=std_logic lab=vlin}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 30 0 1 {name=l11 sig_type=std_logic lab=vlin}
C {lab_pin.sym} 320 0 0 1 {name=l12 sig_type=std_logic lab=vlin}
T {M1, M2 70 um2: overcompensate the CS gate C rise, so the tank's} -60 60 0 0 0.25 0.25 {}
T {phase falls as far as the power stage's own phase rises} -60 35 0 0 0.25 0.25 {}
T {vlin near vg_pa + 0.26 V puts the inversion edge just over the gate bias,} -60 85 0 0 0.25 0.25 {}
T {so the tank's phase falls from the levels where the stage's phase rises} -60 110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=Cgate_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l17 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 300 330 0 0 {name=l18 sig_type=std_logic lab=vlin}
C {sg13g2_pr/cap_cpara.sym} 380 300 0 0 {name=Cgate_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=l20 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 380 330 0 0 {name=l21 sig_type=std_logic lab=vlin}
T {wire loads: gates run over the vlin well} 300 350 0 0 0.25 0.25 {}
