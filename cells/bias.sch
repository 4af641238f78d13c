v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=iref}
C {iopin.sym} -900 -560 0 0 {name=p2 lab=vdd_driver}
C {iopin.sym} -900 -520 0 0 {name=p3 lab=vdd_pa}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=range_hi}
C {opin.sym} -900 -440 0 0 {name=p5 lab=vg_driver}
C {opin.sym} -900 -400 0 0 {name=p6 lab=vg_pa}
C {opin.sym} -900 -360 0 0 {name=p7 lab=vcas}
C {opin.sym} -900 -320 0 0 {name=p8 lab=vlin}
C {iopin.sym} -900 -280 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -100 0 0 {name=Mref l=0.26u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -620 -100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -580 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -580 -100 0 1 {name=l4 lab=vss}
T {PS replica: 0.875 mA in 64u at Vds 0.9 V} -540 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -400 -100 0 0 {name=Rpa w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -130 0 1 {name=l5 lab=iref}
C {lab_pin.sym} -400 -70 0 1 {name=l6 lab=vg_pa}
T {2 k: keeps RF off the mirror} -380 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -250 -100 0 0 {name=Cpa w=36u l=36u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} -250 -130 0 1 {name=l7 lab=vg_pa}
C {lab_pin.sym} -250 -70 0 1 {name=l8 lab=vss}
T {1.9 pF} -230 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 150 0 0 {name=Mda l=0.26u w=1.56u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 120 0 1 {name=l9 lab=pd_gate}
C {lab_pin.sym} -620 150 0 0 {name=l10 lab=iref}
C {lab_pin.sym} -580 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -580 150 0 1 {name=l12 lab=vss}
T {low range, 15.6 uA} -540 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 250 0 0 {name=Mdb l=0.26u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 220 0 1 {name=l13 lab=leg_b}
C {lab_pin.sym} -270 250 0 0 {name=l14 lab=iref}
C {lab_pin.sym} -230 280 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -230 250 0 1 {name=l16 lab=vss}
T {high range step, 3.6 uA} -190 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 150 0 0 {name=Mrs l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 120 0 1 {name=l17 lab=pd_gate}
C {lab_pin.sym} -270 150 0 0 {name=l18 lab=range_hi}
C {lab_pin.sym} -230 180 0 1 {name=l19 lab=leg_b}
C {lab_pin.sym} -230 150 0 1 {name=l20 lab=vss}
T {range switch} -190 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=Mpd l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l21 lab=vdd_driver}
C {lab_pin.sym} 80 100 0 0 {name=l22 lab=pd_gate}
C {lab_pin.sym} 120 130 0 1 {name=l23 lab=pd_gate}
C {lab_pin.sym} 120 100 0 1 {name=l24 lab=vdd_driver}
T {mirror 1:4} 160 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=Mpo l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=vdd_driver}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=pd_gate}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=vg_driver}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=vdd_driver}
T {wide for 0.3 V headroom at slow} 460 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Mdrep l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l29 lab=vg_driver}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=vg_driver}
C {lab_pin.sym} 720 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l32 lab=vss}
T {driver replica: 75 uA gives 3.0 mA in 48u at 0.38 V} 760 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cdrv w=26u l=26u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l33 lab=vg_driver}
C {lab_pin.sym} 1000 130 0 1 {name=l34 lab=vss}
T {1 pF} 1020 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 450 0 0 {name=Mpref l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 420 0 1 {name=l35 lab=ph_leg}
C {lab_pin.sym} -620 450 0 0 {name=l36 lab=iref}
C {lab_pin.sym} -580 480 0 1 {name=l37 lab=vss}
C {lab_pin.sym} -580 450 0 1 {name=l38 lab=vss}
T {10 uA} -540 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 350 0 0 {name=Mphc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 320 0 1 {name=l39 lab=ph_gate}
C {lab_pin.sym} -620 350 0 0 {name=l40 lab=vdd_driver}
C {lab_pin.sym} -580 380 0 1 {name=l41 lab=ph_leg}
C {lab_pin.sym} -580 350 0 1 {name=l42 lab=vss}
T {shields Mpref from vdd_pa} -540 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 400 0 0 {name=Mph l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -230 370 0 1 {name=l43 lab=vdd_pa}
C {lab_pin.sym} -270 400 0 0 {name=l44 lab=ph_gate}
C {lab_pin.sym} -230 430 0 1 {name=l45 lab=ph_gate}
C {lab_pin.sym} -230 400 0 1 {name=l46 lab=vdd_pa}
T {weak inversion, low Vdsat} -190 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=Mhs l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l47 lab=vdd_pa}
C {lab_pin.sym} 80 400 0 0 {name=l48 lab=ph_gate}
C {lab_pin.sym} 120 430 0 1 {name=l49 lab=stack_top}
C {lab_pin.sym} 120 400 0 1 {name=l50 lab=vdd_pa}
T {stack feed, 15 uA} 160 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=Mls l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l51 lab=vdd_pa}
C {lab_pin.sym} 380 400 0 0 {name=l52 lab=ph_gate}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=vlin}
C {lab_pin.sym} 420 400 0 1 {name=l54 lab=vdd_pa}
T {vlin leg, 16 uA} 460 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 750 0 0 {name=Men l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 720 0 1 {name=l55 lab=en_leg}
C {lab_pin.sym} -620 750 0 0 {name=l56 lab=iref}
C {lab_pin.sym} -580 780 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -580 750 0 1 {name=l58 lab=vss}
T {10 uA, twice the Rg current} -540 730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 650 0 0 {name=Menc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 620 0 1 {name=l59 lab=en_gate}
C {lab_pin.sym} -620 650 0 0 {name=l60 lab=vdd_driver}
C {lab_pin.sym} -580 680 0 1 {name=l61 lab=en_leg}
C {lab_pin.sym} -580 650 0 1 {name=l62 lab=vss}
T {off without vdd_driver} -540 630 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -250 650 0 0 {name=Rg w=0.5u l=153.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 620 0 1 {name=l63 lab=vdd_pa}
C {lab_pin.sym} -250 680 0 1 {name=l64 lab=en_gate}
T {400 k: holds the switch off} -230 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 700 0 0 {name=Msw l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l65 lab=vdd_pa}
C {lab_pin.sym} 80 700 0 0 {name=l66 lab=en_gate}
C {lab_pin.sym} 120 730 0 1 {name=l67 lab=div_top}
C {lab_pin.sym} 120 700 0 1 {name=l68 lab=vdd_pa}
T {divider switch} 160 680 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=Mpull l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l69 lab=vcas}
C {lab_pin.sym} 380 700 0 0 {name=l70 lab=en_gate}
C {lab_pin.sym} 420 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l72 lab=vss}
T {vcas clamp when unbiased} 460 680 0 0 0.25 0.25 {}
T {Without iref or vdd_driver, Rg lifts en_gate to vdd_pa. Msw then opens the divider and Mpull grounds vcas, which keeps the PS CS drains low.} -600 820 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -600 1000 0 0 {name=Rtop w=1u l=31.73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 970 0 1 {name=l73 lab=div_top}
C {lab_pin.sym} -600 1030 0 1 {name=l74 lab=vcas}
T {8.25 k} -580 990 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -400 1000 0 0 {name=Rbot w=1u l=25.96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 970 0 1 {name=l75 lab=vcas}
C {lab_pin.sym} -400 1030 0 1 {name=l76 lab=stack_top}
T {6.75 k: 0.45 of vdd_pa above the stack} -380 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 950 0 0 {name=Mx2 l=0.45u w=256u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 920 0 1 {name=l77 lab=stack_top}
C {lab_pin.sym} -170 950 0 0 {name=l78 lab=stack_top}
C {lab_pin.sym} -130 980 0 1 {name=l79 lab=stack_mid}
C {lab_pin.sym} -130 950 0 1 {name=l80 lab=vss}
T {hv replica, upper} -90 930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 1100 0 0 {name=Mx1 l=0.45u w=256u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 1070 0 1 {name=l81 lab=stack_mid}
C {lab_pin.sym} -170 1100 0 0 {name=l82 lab=stack_mid}
C {lab_pin.sym} -130 1130 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -130 1100 0 1 {name=l84 lab=vss}
T {hv replica, lower} -90 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 450 1000 0 0 {name=Ccas w=36u l=36u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 450 970 0 1 {name=l85 lab=vcas}
C {lab_pin.sym} 450 1030 0 1 {name=l86 lab=vss}
T {1.9 pF} 470 990 0 0 0.25 0.25 {}
T {vcas = 0.45 vdd_pa + 0.55 stack_top, so the two hv diodes (1.27 V at tt) give the 0.7 V offset and its full threshold tracking.} -600 1180 0 0 0.25 0.25 {}
T {The divider drives vcas both ways. A replica on vcas itself could only pull it up with its feed current and took several us to charge the PS decap.} -600 1205 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -600 1300 0 0 {name=Roff w=0.5u l=26.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 1270 0 1 {name=l87 lab=vlin}
C {lab_pin.sym} -600 1330 0 1 {name=l88 lab=lin_mid}
T {14 k sets the 0.22 V offset} -580 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=Mlr l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1270 0 1 {name=l89 lab=lin_mid}
C {lab_pin.sym} -420 1300 0 0 {name=l90 lab=lin_mid}
C {lab_pin.sym} -380 1330 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -380 1300 0 1 {name=l92 lab=vss}
T {vg_pa replica density} -340 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -100 1300 0 0 {name=Clin w=60u l=60u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} -100 1270 0 1 {name=l93 lab=vlin}
C {lab_pin.sym} -100 1330 0 1 {name=l94 lab=vss}
T {5.4 pF} -80 1290 0 0 0.25 0.25 {}
T {wire loads} -600 1450 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -600 1550 0 0 {name=Cw_iref model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -600 1520 0 1 {name=l95 lab=iref}
C {lab_pin.sym} -600 1580 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -520 1550 0 0 {name=Cw_vdd_driver model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -520 1520 0 1 {name=l97 lab=vdd_driver}
C {lab_pin.sym} -520 1580 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -440 1550 0 0 {name=Cw_vdd_pa model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -440 1520 0 1 {name=l99 lab=vdd_pa}
C {lab_pin.sym} -440 1580 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -360 1550 0 0 {name=Cw_range_hi model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -360 1520 0 1 {name=l101 lab=range_hi}
C {lab_pin.sym} -360 1580 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -280 1550 0 0 {name=Cw_vg_driver model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -280 1520 0 1 {name=l103 lab=vg_driver}
C {lab_pin.sym} -280 1580 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 1550 0 0 {name=Cw_vg_pa model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -200 1520 0 1 {name=l105 lab=vg_pa}
C {lab_pin.sym} -200 1580 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -120 1550 0 0 {name=Cw_vcas model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -120 1520 0 1 {name=l107 lab=vcas}
C {lab_pin.sym} -120 1580 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 1550 0 0 {name=Cw_vlin model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -40 1520 0 1 {name=l109 lab=vlin}
C {lab_pin.sym} -40 1580 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 40 1550 0 0 {name=Cw_pd_gate model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 40 1520 0 1 {name=l111 lab=pd_gate}
C {lab_pin.sym} 40 1580 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1550 0 0 {name=Cw_leg_b model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 1520 0 1 {name=l113 lab=leg_b}
C {lab_pin.sym} 120 1580 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1550 0 0 {name=Cw_ph_gate model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 1520 0 1 {name=l115 lab=ph_gate}
C {lab_pin.sym} 200 1580 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 1550 0 0 {name=Cw_ph_leg model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 280 1520 0 1 {name=l117 lab=ph_leg}
C {lab_pin.sym} 280 1580 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1550 0 0 {name=Cw_en_gate model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 1520 0 1 {name=l119 lab=en_gate}
C {lab_pin.sym} 360 1580 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1550 0 0 {name=Cw_en_leg model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 1520 0 1 {name=l121 lab=en_leg}
C {lab_pin.sym} 440 1580 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1550 0 0 {name=Cw_div_top model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1520 0 1 {name=l123 lab=div_top}
C {lab_pin.sym} 520 1580 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1550 0 0 {name=Cw_stack_top model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1520 0 1 {name=l125 lab=stack_top}
C {lab_pin.sym} 600 1580 0 1 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 1550 0 0 {name=Cw_stack_mid model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 1520 0 1 {name=l127 lab=stack_mid}
C {lab_pin.sym} 680 1580 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 1550 0 0 {name=Cw_lin_mid model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 1520 0 1 {name=l129 lab=lin_mid}
C {lab_pin.sym} 760 1580 0 1 {name=l130 lab=vss}
