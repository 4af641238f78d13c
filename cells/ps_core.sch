v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p_gate_p lab=gate_p}
C {ipin.sym} -900 -360 0 0 {name=p_gate_n lab=gate_n}
C {iopin.sym} -900 -320 0 0 {name=p_drain_p lab=drain_p}
C {iopin.sym} -900 -280 0 0 {name=p_drain_n lab=drain_n}
C {ipin.sym} -900 -240 0 0 {name=p_vcas lab=vcas}
C {ipin.sym} -900 -200 0 0 {name=p_vcas_sw lab=vcas_sw}
C {iopin.sym} -900 -160 0 0 {name=p_gnd_pa lab=gnd_pa}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 0 0 0 {name=Mcas_p1 l=0.45u w=512u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 1 {name=l1 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -520 0 0 0 {name=l2 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -480 30 0 1 {name=l3 sig_type=std_logic lab=mid_p1}
C {lab_pin.sym} -480 0 0 1 {name=l4 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=Mcs_p1 l=0.26u w=102u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 170 0 1 {name=l5 sig_type=std_logic lab=mid_p1}
C {lab_pin.sym} -520 200 0 0 {name=l6 sig_type=std_logic lab=cs_gate_p1}
C {lab_pin.sym} -480 230 0 1 {name=l7 sig_type=std_logic lab=gnd_pa}
C {lab_pin.sym} -480 200 0 1 {name=l8 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/rsil.sym} -600 330 0 0 {name=R_p1 w=2e-6 l=2e-6 model=rsil body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 300 0 0 {name=l9 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -600 360 0 0 {name=l10 sig_type=std_logic lab=cs_gate_p1}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=Mcas_p2 l=0.45u w=512u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l11 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -220 0 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -180 30 0 1 {name=l13 sig_type=std_logic lab=mid_p2}
C {lab_pin.sym} -180 0 0 1 {name=l14 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=Mcs_p2 l=0.26u w=102u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l15 sig_type=std_logic lab=mid_p2}
C {lab_pin.sym} -220 200 0 0 {name=l16 sig_type=std_logic lab=cs_gate_p2}
C {lab_pin.sym} -180 230 0 1 {name=l17 sig_type=std_logic lab=gnd_pa}
C {lab_pin.sym} -180 200 0 1 {name=l18 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/rsil.sym} -300 330 0 0 {name=R_p2 w=2e-6 l=2e-6 model=rsil body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 300 0 0 {name=l19 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -300 360 0 0 {name=l20 sig_type=std_logic lab=cs_gate_p2}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=Mcas_p3 l=0.45u w=512u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l21 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 80 0 0 0 {name=l22 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 120 30 0 1 {name=l23 sig_type=std_logic lab=mid_p3}
C {lab_pin.sym} 120 0 0 1 {name=l24 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=Mcs_p3 l=0.26u w=102u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=mid_p3}
C {lab_pin.sym} 80 200 0 0 {name=l26 sig_type=std_logic lab=cs_gate_p3}
C {lab_pin.sym} 120 230 0 1 {name=l27 sig_type=std_logic lab=gnd_pa}
C {lab_pin.sym} 120 200 0 1 {name=l28 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/rsil.sym} 0 330 0 0 {name=R_p3 w=2e-6 l=2e-6 model=rsil body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 300 0 0 {name=l29 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 0 360 0 0 {name=l30 sig_type=std_logic lab=cs_gate_p3}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mcas_p4 l=0.45u w=512u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l31 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 380 0 0 0 {name=l32 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 420 30 0 1 {name=l33 sig_type=std_logic lab=mid_p4}
C {lab_pin.sym} 420 0 0 1 {name=l34 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mcs_p4 l=0.26u w=102u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l35 sig_type=std_logic lab=mid_p4}
C {lab_pin.sym} 380 200 0 0 {name=l36 sig_type=std_logic lab=cs_gate_p4}
C {lab_pin.sym} 420 230 0 1 {name=l37 sig_type=std_logic lab=gnd_pa}
C {lab_pin.sym} 420 200 0 1 {name=l38 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/rsil.sym} 300 330 0 0 {name=R_p4 w=2e-6 l=2e-6 model=rsil body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 300 0 0 {name=l39 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 300 360 0 0 {name=l40 sig_type=std_logic lab=cs_gate_p4}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 600 0 0 {name=Mcas_n1 l=0.45u w=512u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -480 570 0 1 {name=l41 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -520 600 0 0 {name=l42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -480 630 0 1 {name=l43 sig_type=std_logic lab=mid_n1}
C {lab_pin.sym} -480 600 0 1 {name=l44 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 800 0 0 {name=Mcs_n1 l=0.26u w=102u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 770 0 1 {name=l45 sig_type=std_logic lab=mid_n1}
C {lab_pin.sym} -520 800 0 0 {name=l46 sig_type=std_logic lab=cs_gate_n1}
C {lab_pin.sym} -480 830 0 1 {name=l47 sig_type=std_logic lab=gnd_pa}
C {lab_pin.sym} -480 800 0 1 {name=l48 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/rsil.sym} -600 930 0 0 {name=R_n1 w=2e-6 l=2e-6 model=rsil body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 900 0 0 {name=l49 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -600 960 0 0 {name=l50 sig_type=std_logic lab=cs_gate_n1}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 600 0 0 {name=Mcas_n2 l=0.45u w=512u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 570 0 1 {name=l51 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -220 600 0 0 {name=l52 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -180 630 0 1 {name=l53 sig_type=std_logic lab=mid_n2}
C {lab_pin.sym} -180 600 0 1 {name=l54 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 800 0 0 {name=Mcs_n2 l=0.26u w=102u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 770 0 1 {name=l55 sig_type=std_logic lab=mid_n2}
C {lab_pin.sym} -220 800 0 0 {name=l56 sig_type=std_logic lab=cs_gate_n2}
C {lab_pin.sym} -180 830 0 1 {name=l57 sig_type=std_logic lab=gnd_pa}
C {lab_pin.sym} -180 800 0 1 {name=l58 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/rsil.sym} -300 930 0 0 {name=R_n2 w=2e-6 l=2e-6 model=rsil body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 900 0 0 {name=l59 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -300 960 0 0 {name=l60 sig_type=std_logic lab=cs_gate_n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=Mcas_n3 l=0.45u w=512u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l61 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 80 600 0 0 {name=l62 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 120 630 0 1 {name=l63 sig_type=std_logic lab=mid_n3}
C {lab_pin.sym} 120 600 0 1 {name=l64 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 800 0 0 {name=Mcs_n3 l=0.26u w=102u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l65 sig_type=std_logic lab=mid_n3}
C {lab_pin.sym} 80 800 0 0 {name=l66 sig_type=std_logic lab=cs_gate_n3}
C {lab_pin.sym} 120 830 0 1 {name=l67 sig_type=std_logic lab=gnd_pa}
C {lab_pin.sym} 120 800 0 1 {name=l68 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/rsil.sym} 0 930 0 0 {name=R_n3 w=2e-6 l=2e-6 model=rsil body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 900 0 0 {name=l69 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 0 960 0 0 {name=l70 sig_type=std_logic lab=cs_gate_n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=Mcas_n4 l=0.45u w=512u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l71 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 380 600 0 0 {name=l72 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 420 630 0 1 {name=l73 sig_type=std_logic lab=mid_n4}
C {lab_pin.sym} 420 600 0 1 {name=l74 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mcs_n4 l=0.26u w=102u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l75 sig_type=std_logic lab=mid_n4}
C {lab_pin.sym} 380 800 0 0 {name=l76 sig_type=std_logic lab=cs_gate_n4}
C {lab_pin.sym} 420 830 0 1 {name=l77 sig_type=std_logic lab=gnd_pa}
C {lab_pin.sym} 420 800 0 1 {name=l78 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/rsil.sym} 300 930 0 0 {name=R_n4 w=2e-6 l=2e-6 model=rsil body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 900 0 0 {name=l79 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 300 960 0 0 {name=l80 sig_type=std_logic lab=cs_gate_n4}
T {R_* 11 ohm (rsil 2u x 2u): damps the gate loop} -700 -450 0 0 0.25 0.25 {}
T {Mcs_* 102u, 24 fingers: 20.6 mA of fundamental a side at slow from about 0.56 V of gate swing} -700 -425 0 0 0.25 0.25 {}
T {Mcs_* L 0.26u: twice minimum, less DIBL and leakage} -700 -400 0 0 0.25 0.25 {}
T {Mcas_* 512u, 64 fingers: Vgs near 1.2 V at 10.75 mA, slow} -700 -375 0 0 0.25 0.25 {}
T {Mcas_* sg13_hv, L 0.45u: takes the 2.8 V drain peak} -700 -350 0 0 0.25 0.25 {}
T {segments 3, 4 of each side off in the low range (vcas_sw at 0)} -700 -325 0 0 0.25 0.25 {}
T {no wire loads: the drawn cell is simulated from its extraction} -700 -300 0 0 0.25 0.25 {}
