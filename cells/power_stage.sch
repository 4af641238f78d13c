v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p_in_p lab=in_p}
C {ipin.sym} -900 -360 0 0 {name=p_in_n lab=in_n}
C {iopin.sym} -900 -320 0 0 {name=p_gate_p lab=gate_p}
C {iopin.sym} -900 -280 0 0 {name=p_gate_n lab=gate_n}
C {iopin.sym} -900 -240 0 0 {name=p_drain_p lab=drain_p}
C {iopin.sym} -900 -200 0 0 {name=p_drain_n lab=drain_n}
C {ipin.sym} -900 -160 0 0 {name=p_vg_pa lab=vg_pa}
C {ipin.sym} -900 -120 0 0 {name=p_vcas lab=vcas}
C {ipin.sym} -900 -80 0 0 {name=p_vcas_sw lab=vcas_sw}
C {iopin.sym} -900 -40 0 0 {name=p_gnd_pa lab=gnd_pa}
C {sg13g2_pr/cap_cmim.sym} -600 0 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -30 0 0 {name=l11 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -600 30 0 0 {name=l12 sig_type=std_logic lab=gate_p}
C {sg13g2_pr/rppd.sym} -450 0 0 0 {name=R1 w=0.5e-6 l=9.5e-6 model=rppd body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 -30 0 0 {name=l14 sig_type=std_logic lab=vg_pa}
C {lab_pin.sym} -450 30 0 0 {name=l15 sig_type=std_logic lab=gate_p}
C {ps_segment.sym} -200 0 0 0 {name=xp1}
C {lab_pin.sym} -280 -30 0 0 {name=l17 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -120 -10 0 1 {name=l18 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -280 10 0 0 {name=l19 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -120 30 0 1 {name=l20 sig_type=std_logic lab=gnd_pa}
C {ps_segment.sym} 20 0 0 0 {name=xp2}
C {lab_pin.sym} -60 -30 0 0 {name=l22 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 100 -10 0 1 {name=l23 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -60 10 0 0 {name=l24 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 100 30 0 1 {name=l25 sig_type=std_logic lab=gnd_pa}
C {ps_segment.sym} 240 0 0 0 {name=xp3}
C {lab_pin.sym} 160 -30 0 0 {name=l27 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 320 -10 0 1 {name=l28 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 160 10 0 0 {name=l29 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 320 30 0 1 {name=l30 sig_type=std_logic lab=gnd_pa}
C {ps_segment.sym} 460 0 0 0 {name=xp4}
C {lab_pin.sym} 380 -30 0 0 {name=l32 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 540 -10 0 1 {name=l33 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 380 10 0 0 {name=l34 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 540 30 0 1 {name=l35 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cmim.sym} -600 600 0 0 {name=C2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 570 0 0 {name=l37 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -600 630 0 0 {name=l38 sig_type=std_logic lab=gate_n}
C {sg13g2_pr/rppd.sym} -450 600 0 0 {name=R2 w=0.5e-6 l=9.5e-6 model=rppd body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -450 570 0 0 {name=l40 sig_type=std_logic lab=vg_pa}
C {lab_pin.sym} -450 630 0 0 {name=l41 sig_type=std_logic lab=gate_n}
C {ps_segment.sym} -200 600 0 0 {name=xn1}
C {lab_pin.sym} -280 570 0 0 {name=l43 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -120 590 0 1 {name=l44 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -280 610 0 0 {name=l45 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -120 630 0 1 {name=l46 sig_type=std_logic lab=gnd_pa}
C {ps_segment.sym} 20 600 0 0 {name=xn2}
C {lab_pin.sym} -60 570 0 0 {name=l48 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 100 590 0 1 {name=l49 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -60 610 0 0 {name=l50 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 100 630 0 1 {name=l51 sig_type=std_logic lab=gnd_pa}
C {ps_segment.sym} 240 600 0 0 {name=xn3}
C {lab_pin.sym} 160 570 0 0 {name=l53 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 590 0 1 {name=l54 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 160 610 0 0 {name=l55 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 320 630 0 1 {name=l56 sig_type=std_logic lab=gnd_pa}
C {ps_segment.sym} 460 600 0 0 {name=xn4}
C {lab_pin.sym} 380 570 0 0 {name=l58 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 540 590 0 1 {name=l59 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 380 610 0 0 {name=l60 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 540 630 0 1 {name=l61 sig_type=std_logic lab=gnd_pa}
T {C1, C2 5 pF: 9x the CS gate C, 90% of the swing reaches the gate} -700 -120 0 0 0.25 0.25 {}
T {R1, R2 5 k: bias feed, light load on the interstage} -700 -95 0 0 0.25 0.25 {}
T {segments 3, 4 of each side off in the low range (vcas_sw at 0)} -200 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 1300 0 0 {name=R3 w=20e-6 l=0.5e-6 model=rppd body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1270 0 0 {name=l66 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 700 1330 0 0 {name=l67 sig_type=std_logic lab=vcas_decap}
C {sg13g2_pr/cap_cmim.sym} 700 1400 0 0 {name=C3 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1370 0 0 {name=l69 sig_type=std_logic lab=vcas_decap}
C {lab_pin.sym} 700 1430 0 0 {name=l70 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/rppd.sym} 900 1300 0 0 {name=R4 w=20e-6 l=0.5e-6 model=rppd body=gnd_pa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1270 0 0 {name=l72 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 900 1330 0 0 {name=l73 sig_type=std_logic lab=vcas_sw_decap}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=C4 model=cap_cmim w=82e-6 l=82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l75 sig_type=std_logic lab=vcas_sw_decap}
C {lab_pin.sym} 900 1430 0 0 {name=l76 sig_type=std_logic lab=gnd_pa}
T {C3, C4 10 pF with R3, R4 10 ohm: damps the bond wire near 1 GHz} 650 1480 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -600 1700 0 0 {name=Cin_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -600 1670 0 0 {name=l79 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -600 1730 0 0 {name=l80 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} -520 1700 0 0 {name=Cin_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -520 1670 0 0 {name=l82 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -520 1730 0 0 {name=l83 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} -440 1700 0 0 {name=Cgate_p model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -440 1670 0 0 {name=l85 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -440 1730 0 0 {name=l86 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} -360 1700 0 0 {name=Cgate_n model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -360 1670 0 0 {name=l88 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -360 1730 0 0 {name=l89 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} -280 1700 0 0 {name=Cdrain_p model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} -280 1670 0 0 {name=l91 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -280 1730 0 0 {name=l92 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} -200 1700 0 0 {name=Cdrain_n model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} -200 1670 0 0 {name=l94 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -200 1730 0 0 {name=l95 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} -120 1700 0 0 {name=Cvg_pa model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -120 1670 0 0 {name=l97 sig_type=std_logic lab=vg_pa}
C {lab_pin.sym} -120 1730 0 0 {name=l98 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} -40 1700 0 0 {name=Cvcas model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -40 1670 0 0 {name=l100 sig_type=std_logic lab=vcas}
C {lab_pin.sym} -40 1730 0 0 {name=l101 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} 40 1700 0 0 {name=Cvcas_sw model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 40 1670 0 0 {name=l103 sig_type=std_logic lab=vcas_sw}
C {lab_pin.sym} 40 1730 0 0 {name=l104 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} 120 1700 0 0 {name=Cvcas_decap model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 1670 0 0 {name=l106 sig_type=std_logic lab=vcas_decap}
C {lab_pin.sym} 120 1730 0 0 {name=l107 sig_type=std_logic lab=gnd_pa}
C {sg13g2_pr/cap_cpara.sym} 200 1700 0 0 {name=Cvcas_sw_decap model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=l109 sig_type=std_logic lab=vcas_sw_decap}
C {lab_pin.sym} 200 1730 0 0 {name=l110 sig_type=std_logic lab=gnd_pa}
T {wire loads} -600 1750 0 0 0.25 0.25 {}
