v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=in_p}
C {ipin.sym} -900 -560 0 0 {name=p2 lab=in_n}
C {opin.sym} -900 -520 0 0 {name=p3 lab=out_p}
C {opin.sym} -900 -480 0 0 {name=p4 lab=out_n}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=vg_driver}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=vdd_driver}
C {iopin.sym} -900 -360 0 0 {name=p7 lab=vss}
C {ipin.sym} -900 -320 0 0 {name=p8 lab=vcg}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -300 0 0 {name=M2_p l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l8 lab=out_p}
C {lab_pin.sym} -220 -300 2 0 {name=l9 lab=c_p}
C {lab_pin.sym} -180 -270 0 0 {name=l10 lab=s_p}
C {lab_pin.sym} -180 -300 0 0 {name=l11 lab=s_p}
T {80u/40f: Vgs 0.58 to 0.73 V over the corners,
the density of its replica} -160 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M1_p l=0.13u w=48u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l14 lab=s_p}
C {lab_pin.sym} -220 -100 2 0 {name=l15 lab=g_p}
C {lab_pin.sym} -180 -70 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -180 -100 0 0 {name=l17 lab=vss}
T {48u/48f: 1 um fingers like the replica,
about 2.9 mA at tt with its drain at vdd_driver / 2} -160 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -500 -100 0 0 {name=Cin_p model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -500 -130 0 0 {name=l20 lab=in_p}
C {lab_pin.sym} -500 -70 0 0 {name=l21 lab=g_p}
T {1.9 pF: 35 ohm at 2.4 GHz} -660 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -400 -200 0 0 {name=Rb_p w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -230 0 0 {name=l24 lab=vg_driver}
C {lab_pin.sym} -400 -170 0 0 {name=l25 lab=g_p}
T {5 k: bias feed} -470 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -350 50 0 0 {name=Rf_p w=1u l=8.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -350 20 0 0 {name=l28 lab=out_p}
C {lab_pin.sym} -350 80 0 0 {name=l29 lab=f_p}
T {2.3 k: loaded Q near 4} -330 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -350 150 0 0 {name=Cf_p model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -350 120 0 0 {name=l32 lab=f_p}
C {lab_pin.sym} -350 180 0 0 {name=l33 lab=g_p}
T {0.6 pF: DC block only} -330 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 -450 0 0 {name=R1_p w=0.5u l=37.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -480 0 0 {name=l36 lab=out_p}
C {lab_pin.sym} 0 -420 0 0 {name=l37 lab=c_p}
C {sg13g2_pr/rhigh.sym} 0 -330 0 0 {name=R2_p w=0.5u l=37.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -360 0 0 {name=l39 lab=c_p}
C {lab_pin.sym} 0 -300 0 0 {name=l40 lab=vcg}
T {100 k each from the drain and from vcg, two Vgs of the bias cell's replica:
gate DC at vdd_driver / 2 + Vgs, so the CS drain idles at vdd_driver / 2 at any threshold} 20 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 -330 0 0 {name=Cb_p model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -360 0 0 {name=l43 lab=c_p}
C {lab_pin.sym} 100 -300 0 0 {name=l44 lab=vss}
T {0.22 pF: holds the gate against Cgd and Cc,
so it follows only part of the drain swing} 120 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -500 300 0 0 {name=Cw_in_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -500 270 0 0 {name=l47 lab=in_p}
C {lab_pin.sym} -500 330 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -420 300 0 0 {name=Cw_g_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -420 270 0 0 {name=l50 lab=g_p}
C {lab_pin.sym} -420 330 0 0 {name=l51 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -340 300 0 0 {name=Cw_f_p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -340 270 0 0 {name=l53 lab=f_p}
C {lab_pin.sym} -340 330 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -260 300 0 0 {name=Cw_s_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -260 270 0 0 {name=l56 lab=s_p}
C {lab_pin.sym} -260 330 0 0 {name=l57 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -180 300 0 0 {name=Cw_c_p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l59 lab=c_p}
C {lab_pin.sym} -180 330 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 300 0 0 {name=Cw_out_p model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -100 270 0 0 {name=l62 lab=out_p}
C {lab_pin.sym} -100 330 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=M2_n l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l65 lab=out_n}
C {lab_pin.sym} 980 -300 2 0 {name=l66 lab=c_n}
C {lab_pin.sym} 1020 -270 0 0 {name=l67 lab=s_n}
C {lab_pin.sym} 1020 -300 0 0 {name=l68 lab=s_n}
T {80u/40f: Vgs 0.58 to 0.73 V over the corners,
the density of its replica} 1040 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M1_n l=0.13u w=48u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l71 lab=s_n}
C {lab_pin.sym} 980 -100 2 0 {name=l72 lab=g_n}
C {lab_pin.sym} 1020 -70 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1020 -100 0 0 {name=l74 lab=vss}
T {48u/48f: 1 um fingers like the replica,
about 2.9 mA at tt with its drain at vdd_driver / 2} 1040 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=Cin_n model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l77 lab=in_n}
C {lab_pin.sym} 700 -70 0 0 {name=l78 lab=g_n}
T {1.9 pF: 35 ohm at 2.4 GHz} 540 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=Rb_n w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l81 lab=vg_driver}
C {lab_pin.sym} 800 -170 0 0 {name=l82 lab=g_n}
T {5 k: bias feed} 730 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 850 50 0 0 {name=Rf_n w=1u l=8.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 20 0 0 {name=l85 lab=out_n}
C {lab_pin.sym} 850 80 0 0 {name=l86 lab=f_n}
T {2.3 k: loaded Q near 4} 870 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 850 150 0 0 {name=Cf_n model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 850 120 0 0 {name=l89 lab=f_n}
C {lab_pin.sym} 850 180 0 0 {name=l90 lab=g_n}
T {0.6 pF: DC block only} 870 160 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1200 -450 0 0 {name=R1_n w=0.5u l=37.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -480 0 0 {name=l93 lab=out_n}
C {lab_pin.sym} 1200 -420 0 0 {name=l94 lab=c_n}
C {sg13g2_pr/rhigh.sym} 1200 -330 0 0 {name=R2_n w=0.5u l=37.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -360 0 0 {name=l96 lab=c_n}
C {lab_pin.sym} 1200 -300 0 0 {name=l97 lab=vcg}
T {100 k each from the drain and from vcg, two Vgs of the bias cell's replica:
gate DC at vdd_driver / 2 + Vgs, so the CS drain idles at vdd_driver / 2 at any threshold} 1220 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -330 0 0 {name=Cb_n model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -360 0 0 {name=l100 lab=c_n}
C {lab_pin.sym} 1300 -300 0 0 {name=l101 lab=vss}
T {0.22 pF: holds the gate against Cgd and Cc,
so it follows only part of the drain swing} 1320 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=Cw_in_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l104 lab=in_n}
C {lab_pin.sym} 700 330 0 0 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 300 0 0 {name=Cw_g_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 270 0 0 {name=l107 lab=g_n}
C {lab_pin.sym} 780 330 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 300 0 0 {name=Cw_f_n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 860 270 0 0 {name=l110 lab=f_n}
C {lab_pin.sym} 860 330 0 0 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 300 0 0 {name=Cw_s_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 940 270 0 0 {name=l113 lab=s_n}
C {lab_pin.sym} 940 330 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 300 0 0 {name=Cw_c_n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l116 lab=c_n}
C {lab_pin.sym} 1020 330 0 0 {name=l117 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=Cw_out_n model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l119 lab=out_n}
C {lab_pin.sym} 1100 330 0 0 {name=l120 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 -700 0 0 {name=Cdec model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -730 0 0 {name=l122 lab=vdd_driver}
C {lab_pin.sym} -300 -670 0 0 {name=l123 lab=vdd_dec}
C {sg13g2_pr/rppd.sym} -300 -600 0 0 {name=Rdec w=4u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -630 0 0 {name=l125 lab=vdd_dec}
C {lab_pin.sym} -300 -570 0 0 {name=l126 lab=vss}
T {1.8 pF decap, 50 ohm leg damps
the bond-wire resonance} -280 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -100 -700 0 0 {name=Cvg model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -730 0 0 {name=l129 lab=vg_driver}
C {lab_pin.sym} -100 -670 0 0 {name=l130 lab=vss}
T {1 pF: holds vg_driver quiet} -80 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 100 -700 0 0 {name=Cw_vg_driver model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 -730 0 0 {name=l133 lab=vg_driver}
C {lab_pin.sym} 100 -670 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 180 -700 0 0 {name=Cw_vdd_driver model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 180 -730 0 0 {name=l136 lab=vdd_driver}
C {lab_pin.sym} 180 -670 0 0 {name=l137 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 -700 0 0 {name=Cw_vdd_dec model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 -730 0 0 {name=l139 lab=vdd_dec}
C {lab_pin.sym} 260 -670 0 0 {name=l140 lab=vss}
C {sg13g2_pr/isolbox.sym} 200 -150 0 0 {name=D_p model=isolbox l=6u w=26u spiceprefix=X}
C {lab_pin.sym} 200 -210 0 0 {name=ld1_p lab=s_p}
C {lab_pin.sym} 200 -150 0 0 {name=ld2_p lab=vdd_driver}
C {lab_pin.sym} 200 -90 0 0 {name=ld3_p lab=vss}
T {cascode in an isolated p-well on its source,
so its gate can follow the drain above vdd_driver} 220 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/isolbox.sym} 1400 -150 0 0 {name=D_n model=isolbox l=6u w=26u spiceprefix=X}
C {lab_pin.sym} 1400 -210 0 0 {name=ld1_n lab=s_n}
C {lab_pin.sym} 1400 -150 0 0 {name=ld2_n lab=vdd_driver}
C {lab_pin.sym} 1400 -90 0 0 {name=ld3_n lab=vss}
T {cascode in an isolated p-well on its source,
so its gate can follow the drain above vdd_driver} 1420 -130 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -330 0 0 {name=Cc_p model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -360 0 0 {name=lc1_p lab=out_p}
C {lab_pin.sym} 300 -300 0 0 {name=lc2_p lab=c_p}
T {27 fF: with Cgd the gate follows a quarter of the drain, which splits
the drain's peak between the cascode and the CS} 320 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -330 0 0 {name=Cc_n model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -360 0 0 {name=lc1_n lab=out_n}
C {lab_pin.sym} 1500 -300 0 0 {name=lc2_n lab=c_n}
T {27 fF: with Cgd the gate follows a quarter of the drain, which splits
the drain's peak between the cascode and the CS} 1520 -400 0 0 0.3 0.3 {}
