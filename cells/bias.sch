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
C {opin.sym} -900 -240 0 0 {name=p10 lab=vcg}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -100 0 0 {name=Mref l=0.26u w=6.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -620 -100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -580 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -580 -100 0 1 {name=l4 lab=vss}
T {PS replica, 1/15 of a 102u CS segment} -540 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -400 -100 0 0 {name=Rpa w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -130 0 1 {name=l5 lab=iref}
C {lab_pin.sym} -400 -70 0 1 {name=l6 lab=vg_pa}
T {2 k: keeps RF off the mirror} -380 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -250 -100 0 0 {name=Cpa w=36u l=36u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} -250 -130 0 1 {name=l7 lab=vg_pa}
C {lab_pin.sym} -250 -70 0 1 {name=l8 lab=vss}
T {1.9 pF} -230 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Mdrep l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l29 lab=vg_driver}
C {lab_pin.sym} 680 100 0 0 {name=l30 lab=vg_driver}
C {lab_pin.sym} 720 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l32 lab=vss}
T {driver replica: 75 uA gives 2.9 mA in 48u at tt, its drain at vdd_driver / 2} 760 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=Cdrv w=26u l=26u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l33 lab=vg_driver}
C {lab_pin.sym} 1000 130 0 1 {name=l34 lab=vss}
T {1 pF} 1020 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 450 0 0 {name=Mpref l=0.26u w=1.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=Mls l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l51 lab=vdd_pa}
C {lab_pin.sym} 380 400 0 0 {name=l52 lab=ph_gate}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=vlin}
C {lab_pin.sym} 420 400 0 1 {name=l54 lab=vdd_pa}
T {vlin leg, 16 uA} 460 380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 750 0 0 {name=Men l=0.26u w=1.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {400 k: lifts en_gate when unbiased} -230 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=Mpull l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l69 lab=vcas}
C {lab_pin.sym} 380 700 0 0 {name=l70 lab=en_gate}
C {lab_pin.sym} 420 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l72 lab=vss}
T {vcas clamp when unbiased} 460 680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 450 1000 0 0 {name=Ccas w=36u l=36u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 450 970 0 1 {name=l85 lab=vcas}
C {lab_pin.sym} 450 1030 0 1 {name=l86 lab=vss}
T {1.9 pF} 470 990 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -600 1300 0 0 {name=Roff w=0.5u l=30.77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 1270 0 1 {name=l87 lab=vlin}
C {lab_pin.sym} -600 1330 0 1 {name=l88 lab=lin_mid}
T {16 k sets the 0.26 V offset} -580 1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=Mlr l=0.26u w=2.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cpara.sym} 760 1550 0 0 {name=Cw_lin_mid model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 1520 0 1 {name=l129 lab=lin_mid}
C {lab_pin.sym} 760 1580 0 1 {name=l130 lab=vss}
T {reference leg and cascode bias} 1300 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=Mpr l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l131 lab=vdd_pa}
C {lab_pin.sym} 1380 -100 0 0 {name=l132 lab=pr_gate}
C {lab_pin.sym} 1420 -70 0 1 {name=l133 lab=pr_gate}
C {lab_pin.sym} 1420 -100 0 1 {name=l134 lab=vdd_pa}
T {25 uA in 80u, L 1u: weak inversion, so Mvf keeps its current with 0.1 V left at slow} 1460 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 50 0 0 {name=Mcu l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 1 {name=l135 lab=pr_gate}
C {lab_pin.sym} 1380 50 0 0 {name=l136 lab=cas_bias}
C {lab_pin.sym} 1420 80 0 1 {name=l137 lab=ref_leg}
C {lab_pin.sym} 1420 50 0 1 {name=l138 lab=vss}
T {Mbh density: holds ref_leg at bias_mid} 1460 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=Mu l=0.26u w=3.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l139 lab=ref_leg}
C {lab_pin.sym} 1380 200 0 0 {name=l140 lab=iref}
C {lab_pin.sym} 1420 230 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l142 lab=vss}
T {one Mref finger, 25 uA} 1460 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -100 0 0 {name=Mbs l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l143 lab=vdd_pa}
C {lab_pin.sym} 1980 -100 0 0 {name=l144 lab=ph_gate}
C {lab_pin.sym} 2020 -70 0 1 {name=l145 lab=cas_bias}
C {lab_pin.sym} 2020 -100 0 1 {name=l146 lab=vdd_pa}
T {start-up, 2 uA} 2060 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=Mbp l=1u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l147 lab=vdd_pa}
C {lab_pin.sym} 2380 -100 0 0 {name=l148 lab=pr_gate}
C {lab_pin.sym} 2420 -70 0 1 {name=l149 lab=cas_bias}
C {lab_pin.sym} 2420 -100 0 1 {name=l150 lab=vdd_pa}
T {9 uA} 2460 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 50 0 0 {name=Mbh l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 20 0 1 {name=l151 lab=cas_bias}
C {lab_pin.sym} 1980 50 0 0 {name=l152 lab=cas_bias}
C {lab_pin.sym} 2020 80 0 1 {name=l153 lab=bias_mid}
C {lab_pin.sym} 2020 50 0 1 {name=l154 lab=vss}
T {Mcu replica} 2060 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=Mbb l=0.26u w=1.61u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l155 lab=bias_mid}
C {lab_pin.sym} 1980 200 0 0 {name=l156 lab=bias_mid}
C {lab_pin.sym} 2020 230 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l158 lab=vss}
T {Mref density, so bias_mid sits at vg_pa} 2060 180 0 0 0.25 0.25 {}
T {Mcu holds Mu at Mref's Vds, so every current taken from pr_gate is a ratio of iref to within 3 percent.} 1300 -205 0 0 0.25 0.25 {}
T {driver feed and low range} 1300 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 450 0 0 {name=Mdf l=1u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 1 {name=l159 lab=vdd_pa}
C {lab_pin.sym} 1380 450 0 0 {name=l160 lab=pr_gate}
C {lab_pin.sym} 1420 480 0 1 {name=l161 lab=vg_driver}
C {lab_pin.sym} 1420 450 0 1 {name=l162 lab=vdd_pa}
T {3 x Mpr, 75 uA into Mdrep} 1460 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 450 0 0 {name=Mbsw l=0.45u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l163 lab=vg_driver}
C {lab_pin.sym} 1980 450 0 0 {name=l164 lab=range_hi}
C {lab_pin.sym} 2020 480 0 1 {name=l165 lab=bleed}
C {lab_pin.sym} 2020 450 0 1 {name=l166 lab=vg_driver}
T {on in the low range. sg13_hv: in the high range it holds vdd_driver from gate to drain.} 2060 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Mbl l=0.26u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l167 lab=bleed}
C {lab_pin.sym} 1980 600 0 0 {name=l168 lab=iref}
C {lab_pin.sym} 2020 630 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l170 lab=vss}
T {8 uA off Mdrep: 2.6 mA a side in the low range} 2060 580 0 0 0.25 0.25 {}
T {vg_driver is fed from vdd_pa. At vdd_driver 1.08 V a PMOS diode leaves no room for the cascode under Mu.} 1300 365 0 0 0.25 0.25 {}
T {vcas} 1300 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 850 0 0 {name=Mrf l=1u w=130u ng=13 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l171 lab=vdd_pa}
C {lab_pin.sym} 1380 850 0 0 {name=l172 lab=pr_gate}
C {lab_pin.sym} 1420 880 0 1 {name=l173 lab=rep}
C {lab_pin.sym} 1420 850 0 1 {name=l174 lab=vdd_pa}
T {41 uA} 1460 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=Mrep l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l175 lab=rep}
C {lab_pin.sym} 1380 1000 0 0 {name=l176 lab=rep}
C {lab_pin.sym} 1420 1030 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1420 1000 0 1 {name=l178 lab=vss}
T {cascode density at 43 mA a side, 21 uA/um} 1460 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 850 0 0 {name=Mfol l=0.5u w=100u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 820 0 1 {name=l179 lab=vdd_driver}
C {lab_pin.sym} 1980 850 0 0 {name=l180 lab=rep}
C {lab_pin.sym} 2020 880 0 1 {name=l181 lab=level}
C {lab_pin.sym} 2020 850 0 1 {name=l182 lab=vss}
T {0.28 uA/um, L 0.5u for low DIBL: deep weak inversion lifts vcas 45 mV} 2060 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=Msk l=0.26u w=3.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l183 lab=level}
C {lab_pin.sym} 1980 1000 0 0 {name=l184 lab=iref}
C {lab_pin.sym} 2020 1030 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l186 lab=vss}
T {one Mref finger, 28 uA} 2060 980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 850 0 0 {name=Mvf l=1u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 820 0 1 {name=l187 lab=vdd_pa}
C {lab_pin.sym} 2580 850 0 0 {name=l188 lab=pr_gate}
C {lab_pin.sym} 2620 880 0 1 {name=l189 lab=vcas}
C {lab_pin.sym} 2620 850 0 1 {name=l190 lab=vdd_pa}
T {4 x Mpr, 100 uA: pull-up} 2660 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1000 0 0 {name=Mout l=0.45u w=64u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l191 lab=vcas}
C {lab_pin.sym} 2580 1000 0 0 {name=l192 lab=level}
C {lab_pin.sym} 2620 1030 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2620 1000 0 1 {name=l194 lab=vcas}
T {sinks the 100 uA: pull-down} 2660 980 0 0 0.25 0.25 {}
T {vcas = Vgs(Mrep) - Vgs(Mfol) + Vsg(Mout). Mrep gives the cascode's Vgs at the 43 mA peak, and Vsg(Mout) - Vgs(Mfol) is a CS drain of 0.35 to 0.38 V at the 43 mA peak (slow to fast_hot), which holds P1dB at slow and PAE at fast_hot.} 1300 1120 0 0 0.25 0.25 {}
T {That difference stays within 10 mV over temperature and the tt, ss and ff corners, but it pits an hv PMOS against an lv NMOS and moves about 50 mV at mos_sf and mos_fs.} 1300 1145 0 0 0.25 0.25 {}
T {Mvf's 100 uA settles vcas with its 20 pF of decaps within 0.6 us of the supply ramp. Without iref or vdd_driver, Rg lifts en_gate to vdd_pa, the feeds carry no current and Mpull grounds vcas.} 1300 1170 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 40 1550 0 0 {name=Cw_ref_leg model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 40 1520 0 1 {name=l195 lab=ref_leg}
C {lab_pin.sym} 40 1580 0 1 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1550 0 0 {name=Cw_pr_gate model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 120 1520 0 1 {name=l197 lab=pr_gate}
C {lab_pin.sym} 120 1580 0 1 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 1550 0 0 {name=Cw_cas_bias model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1520 0 1 {name=l199 lab=cas_bias}
C {lab_pin.sym} 520 1580 0 1 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1550 0 0 {name=Cw_bias_mid model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1520 0 1 {name=l201 lab=bias_mid}
C {lab_pin.sym} 600 1580 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 1550 0 0 {name=Cw_bleed model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 1520 0 1 {name=l203 lab=bleed}
C {lab_pin.sym} 680 1580 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1550 0 0 {name=Cw_rep model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 1520 0 1 {name=l205 lab=rep}
C {lab_pin.sym} 840 1580 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 1550 0 0 {name=Cw_level model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 1520 0 1 {name=l207 lab=level}
C {lab_pin.sym} 920 1580 0 1 {name=l208 lab=vss}
T {driver cascode gate} 2560 1230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1300 0 0 {name=Mcg l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=lcg1 lab=vdd_pa}
C {lab_pin.sym} 2580 1300 0 0 {name=lcg2 lab=pr_gate}
C {lab_pin.sym} 2620 1330 0 1 {name=lcg3 lab=vcg}
C {lab_pin.sym} 2620 1300 0 1 {name=lcg4 lab=vdd_pa}
T {1.25 x Mpr, 31 uA} 2660 1280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1450 0 0 {name=Mc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1420 0 1 {name=lcg5 lab=vcg}
C {lab_pin.sym} 2580 1450 0 0 {name=lcg6 lab=vcg}
C {lab_pin.sym} 2620 1480 0 1 {name=lcg7 lab=cg_mid}
C {lab_pin.sym} 2620 1450 0 1 {name=lcg8 lab=cg_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=Mc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=lcg9 lab=cg_mid}
C {lab_pin.sym} 2580 1600 0 0 {name=lcg10 lab=cg_mid}
C {lab_pin.sym} 2620 1630 0 1 {name=lcg11 lab=vss}
C {lab_pin.sym} 2620 1600 0 1 {name=lcg12 lab=vss}
T {driver cascode replicas at its 2.9 mA in 80u, bulk on source like it} 2660 1520 0 0 0.25 0.25 {}
C {sg13g2_pr/isolbox.sym} 2900 1450 0 0 {name=D_cg model=isolbox l=4u w=4u spiceprefix=X}
C {lab_pin.sym} 2900 1390 0 0 {name=lcg13 lab=cg_mid}
C {lab_pin.sym} 2900 1450 0 0 {name=lcg14 lab=vdd_driver}
C {lab_pin.sym} 2900 1510 0 0 {name=lcg15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3100 1450 0 0 {name=Ccg w=10u l=10u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 3100 1420 0 1 {name=lcg16 lab=vcg}
C {lab_pin.sym} 3100 1480 0 1 {name=lcg17 lab=vss}
T {150 fF} 3120 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3200 1450 0 0 {name=Cw_vcg model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3200 1420 0 1 {name=lcg18 lab=vcg}
C {lab_pin.sym} 3200 1480 0 1 {name=lcg19 lab=vss}
T {vcg = Vgs(Mc1) + Vgs(Mc2). The driver takes its cascode gate halfway between its drain and vcg, at vdd_driver / 2 + Vgs,} 2560 1680 0 0 0.25 0.25 {}
T {so the cascode's source idles at vdd_driver / 2 at any threshold and its drain's peak at 1.98 V is split between it and the CS.} 2560 1705 0 0 0.25 0.25 {}
