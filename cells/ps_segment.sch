v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p_gate lab=gate}
C {iopin.sym} -400 -160 0 0 {name=p_drain lab=drain}
C {ipin.sym} -400 -120 0 0 {name=p_cas lab=cas}
C {iopin.sym} -400 -80 0 0 {name=p_gnd_pa lab=gnd_pa}
C {sg13g2_pr/rsil.sym} -200 0 0 0 {name=R1 w=2e-6 l=2e-6 model=rsil body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} -200 30 0 0 {name=l6 sig_type=std_logic lab=cs_gate}
T {R1 11 ohm: damps the gate loop} -330 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.26u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=cs_gate}
C {lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=gnd_pa}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=gnd_pa}
T {M1 64u: 43 mA peak a side over 4 segments at slow} 60 120 0 0 0.25 0.25 {}
T {L 0.26u: twice minimum, less DIBL and leakage} 60 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M2 l=0.45u w=512u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l16 sig_type=std_logic lab=drain}
C {lab_pin.sym} -20 -100 0 0 {name=l17 sig_type=std_logic lab=cas}
C {lab_pin.sym} 20 -70 0 1 {name=l18 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -100 0 1 {name=l19 sig_type=std_logic lab=gnd_pa}
T {M2 512u: Vgs near 1.2 V at 10.75 mA, slow} 60 -80 0 0 0.25 0.25 {}
T {hv cascode takes the 2.8 V drain peak} 60 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=Cgate model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 300 330 0 0 {name=l24 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} 380 300 0 0 {name=Ccs_gate model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=l26 sig_type=std_logic lab=cs_gate}
C {lab_pin.sym} 380 330 0 0 {name=l27 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} 460 300 0 0 {name=Cmid model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 460 270 0 0 {name=l29 sig_type=std_logic lab=mid}
C {lab_pin.sym} 460 330 0 0 {name=l30 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} 540 300 0 0 {name=Cdrain model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l32 sig_type=std_logic lab=drain}
C {lab_pin.sym} 540 330 0 0 {name=l33 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} 620 300 0 0 {name=Ccas model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l35 sig_type=std_logic lab=cas}
C {lab_pin.sym} 620 330 0 0 {name=l36 sig_type=std_logic lab=gnd_pa}
T {wire loads} 300 350 0 0 0.25 0.25 {}
