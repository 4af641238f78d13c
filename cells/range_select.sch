v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=range_hi}
C {ipin.sym} -900 -560 0 0 {name=p2 lab=vcas}
C {opin.sym} -900 -520 0 0 {name=p3 lab=vcas_sw}
C {iopin.sym} -900 -480 0 0 {name=p4 lab=vdd_driver}
C {iopin.sym} -900 -440 0 0 {name=p5 lab=vdd_pa}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rhigh.sym} -600 -200 0 0 {name=Rpd w=0.5u l=250u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -230 0 0 {name=l1 lab=range_hi}
C {lab_pin.sym} -600 -170 0 0 {name=l2 lab=vss}
T {740 k: open pin reads low} -580 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=Minv_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -270 0 0 {name=l3 lab=range_lo}
C {lab_pin.sym} -320 -300 2 0 {name=l4 lab=range_hi}
C {lab_pin.sym} -280 -330 0 0 {name=l5 lab=vdd_driver}
C {lab_pin.sym} -280 -300 0 0 {name=l6 lab=vdd_driver}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -150 0 0 {name=Minv_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 0 {name=l7 lab=range_lo}
C {lab_pin.sym} -320 -150 2 0 {name=l8 lab=range_hi}
C {lab_pin.sym} -280 -120 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -280 -150 0 0 {name=l10 lab=vss}
T {thick-oxide inverter: its pair spans
vdd_driver and sees the supply's ripple} -260 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 100 -400 0 0 {name=Rgate w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 0 {name=l11 lab=vdd_pa}
C {lab_pin.sym} 100 -370 0 0 {name=l12 lab=switch_gate}
T {300 k: gate pull-up, 9 uA at fast in high range} 120 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -250 0 0 {name=Mgate l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -280 0 0 {name=l13 lab=switch_gate}
C {lab_pin.sym} 60 -250 2 0 {name=l14 lab=range_hi}
C {lab_pin.sym} 100 -220 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 100 -250 0 0 {name=l16 lab=vss}
T {2u: under 20 mV against Rgate at ss, 1.08 V} 120 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=Msw l=0.45u w=24u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 0 {name=l17 lab=vcas_sw}
C {lab_pin.sym} 480 -300 2 0 {name=l18 lab=switch_gate}
C {lab_pin.sym} 520 -330 0 0 {name=l19 lab=vcas}
C {lab_pin.sym} 520 -300 0 0 {name=l20 lab=vcas}
T {24u/12f: about 500 ohm at 1.43 V,
well on vcas to skip body effect} 540 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=Mclamp l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l21 lab=vcas_sw}
C {lab_pin.sym} 480 -100 2 0 {name=l22 lab=switch_gate}
C {lab_pin.sym} 520 -70 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l24 lab=vss}
T {2u: on whenever the switch is off,
also with vdd_driver down} 540 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=Mlow l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l25 lab=vcas_sw}
C {lab_pin.sym} 480 100 2 0 {name=l26 lab=range_lo}
C {lab_pin.sym} 520 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l28 lab=vss}
T {long: holds low range without
fighting Msw while its gate rises} 540 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -500 350 0 0 {name=Cw_range_hi model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -500 320 0 0 {name=l29 lab=range_hi}
C {lab_pin.sym} -500 380 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 350 0 0 {name=Cw_range_lo model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -400 320 0 0 {name=l31 lab=range_lo}
C {lab_pin.sym} -400 380 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 350 0 0 {name=Cw_switch_gate model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -300 320 0 0 {name=l33 lab=switch_gate}
C {lab_pin.sym} -300 380 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 350 0 0 {name=Cw_vcas model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -200 320 0 0 {name=l35 lab=vcas}
C {lab_pin.sym} -200 380 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 350 0 0 {name=Cw_vcas_sw model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -100 320 0 0 {name=l37 lab=vcas_sw}
C {lab_pin.sym} -100 380 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=Cw_vdd_driver model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l39 lab=vdd_driver}
C {lab_pin.sym} 0 380 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 350 0 0 {name=Cw_vdd_pa model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 320 0 0 {name=l41 lab=vdd_pa}
C {lab_pin.sym} 100 380 0 0 {name=l42 lab=vss}
