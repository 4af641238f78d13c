bias block testbench: outputs on their real loads, start-up, supply current and the unbiased states

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_pa=1.8
.param vdd_driver=1.2
.param range_hi=1

.include bias.spice
.include ps_core.spice
.include power_stage.spice

.param pa_level={vdd_pa} driver_level={vdd_driver} iref_level=50u switch_load=1
.option method=gear reltol=1e-4 noinit

* supplies and reference, ramped together
vpa vdd_pa 0 pwl(0 0 100n {pa_level})
vdrv vdd_driver 0 pwl(0 0 100n {driver_level})
vrange range_hi 0 pwl(0 0 100n {range_hi*driver_level})
iref vdd_driver iref pwl(0 0 100n {iref_level})

xdut iref vdd_driver vdd_pa range_hi vg_driver vg_pa vcas vlin 0 vcg bias

* driver CS pair with its drains at vdd_driver / 2, with the driver's own 1 pF on vg_driver
vdrain_p drain_p 0 {driver_level/2}
vdrain_n drain_n 0 {driver_level/2}
xrb_p vg_driver gd_p 0 rppd w=0.5u l=10u b=0 m=1
xrb_n vg_driver gd_n 0 rppd w=0.5u l=10u b=0 m=1
xm1_p drain_p gd_p 0 0 sg13_lv_nmos w=48u l=0.13u ng=48 m=1
xm1_n drain_n gd_n 0 0 sg13_lv_nmos w=48u l=0.13u ng=48 m=1
xcvg vg_driver 0 cap_cmim w=26u l=26u m=1

* one PS CS at Vds 0.9 V and the linearizer pair on its gate
vdrain_pa drain_pa 0 0.9
xrg vg_pa gate 0 rppd w=0.5u l=9.5u b=0 m=1
xcs drain_pa gate 0 0 sg13_lv_nmos w=102u l=0.26u ng=24 m=1
xlin_p vlin gate vlin vlin sg13_lv_pmos w=140u l=0.5u ng=70 m=1
xlin_n vlin gate vlin vlin sg13_lv_pmos w=140u l=0.5u ng=70 m=1

* the driver cascode gates' dividers on vcg, each 100 k to its drain at vdd_driver
xrc_p vdd_driver cg_p 0 rhigh w=0.5u l=37.5u b=0 m=1
xrv_p cg_p vcg 0 rhigh w=0.5u l=37.5u b=0 m=1
xrc_n vdd_driver cg_n 0 rhigh w=0.5u l=37.5u b=0 m=1
xrv_n cg_n vcg 0 rhigh w=0.5u l=37.5u b=0 m=1

* cascode gates: four on vcas with the power stage's decap, four more behind the range switch
* The cascode channels sit on a fixed 0.7 V node, so the gates show their full capacitance.
vcs cas_node 0 0.7
xcas1 cas_node vcas cas_node 0 sg13_hv_nmos w=512u l=0.45u ng=64 m=1
xcas2 cas_node vcas cas_node 0 sg13_hv_nmos w=512u l=0.45u ng=64 m=1
xcas3 cas_node vcas cas_node 0 sg13_hv_nmos w=512u l=0.45u ng=64 m=1
xcas4 cas_node vcas cas_node 0 sg13_hv_nmos w=512u l=0.45u ng=64 m=1
xdecap vcas 0 cascode_decap
rswitch vcas vcas_sw {range_hi*switch_load > 0.5 ? 1k : 1e12}
rswitch_leak vcas 0 {switch_load > 0.5 ? 750k : 1e12}
xcas5 cas_node vcas_sw cas_node 0 sg13_hv_nmos w=512u l=0.45u ng=64 m=1
xcas6 cas_node vcas_sw cas_node 0 sg13_hv_nmos w=512u l=0.45u ng=64 m=1
xcas7 cas_node vcas_sw cas_node 0 sg13_hv_nmos w=512u l=0.45u ng=64 m=1
xcas8 cas_node vcas_sw cas_node 0 sg13_hv_nmos w=512u l=0.45u ng=64 m=1
xdecap_sw vcas_sw 0 cascode_decap

* one power-stage side at the drain trough on a copy of vcas
* Its gate ramps after the outputs have settled, to find the CS drain at 43 mA with the bias's own vcas.
vstack_gate stack_gate 0 pwl(0 0 1.9u 0 2u 0.3 3u 1.32)
estack_cas stack_cas 0 vcas 0 1
vstack_drain stack_drain 0 {vdd_pa-0.85}
vstack_gate_off stack_gate_off 0 0
vstack_drain_off stack_drain_off 0 {vdd_pa}
xstack stack_gate stack_gate_off stack_drain stack_drain_off stack_cas stack_cas 0 ps_core

.control
set num_threads=1
set names = ( high low unbiased_a unbiased_b )

* 1 high range, 2 low range, 3 no vdd_driver and no iref, 4 no iref
foreach state 1 2 3 4
  if $state = 1
    alterparam range_hi = 1
  end
  if $state = 2
    alterparam range_hi = 0
  end
  if $state = 3
    alterparam pa_level = 1.98
    alterparam driver_level = 0
    alterparam iref_level = 0
    alterparam switch_load = 0
  end
  if $state = 4
    alterparam driver_level = 1.32
    alterparam range_hi = 1
  end
  reset
  tran 1n 3u 0

  * final values and load currents
  meas tran vg_driver_v avg v(vg_driver) from=1.9u to=2u
  meas tran vg_pa_v avg v(vg_pa) from=1.9u to=2u
  meas tran vcas_v avg v(vcas) from=1.9u to=2u
  meas tran vlin_v avg v(vlin) from=1.9u to=2u
  let idrv_cs = -i(vdrain_p)
  let ips_cs = -i(vdrain_pa)
  let ipa = -i(vpa)
  let idriver = -i(vdrv)
  meas tran driver_cs_a avg idrv_cs from=1.9u to=2u
  meas tran ps_cs_a avg ips_cs from=1.9u to=2u
  meas tran vdd_pa_a avg ipa from=1.9u to=2u
  meas tran vdd_driver_a avg idriver from=1.9u to=2u
  let driver_cs_ma = driver_cs_a*1e3
  let ps_cs_ma = ps_cs_a*1e3
  let vdd_pa_ua = vdd_pa_a*1e6
  let vdd_driver_ua = vdd_driver_a*1e6
  let power_uw = (vdd_pa_a*v(vdd_pa)[length(time)-1] + vdd_driver_a*v(vdd_driver)[length(time)-1])*1e6
  let vlin_offset_v = vlin_v - vg_pa_v

  * settling to 2 percent, from the start of the ramp
  let early = time lt 1.9u
  let s_vg_driver = vecmax(early*(abs(v(vg_driver) - vg_driver_v) gt 0.02*abs(vg_driver_v))*time)
  let s_vg_pa = vecmax(early*(abs(v(vg_pa) - vg_pa_v) gt 0.02*abs(vg_pa_v))*time)
  let s_vcas = vecmax(early*(abs(v(vcas) - vcas_v) gt 0.02*abs(vcas_v))*time)
  let s_vlin = vecmax(early*(abs(v(vlin) - vlin_v) gt 0.02*abs(vlin_v))*time)
  let s_driver_cs = vecmax(early*(abs(idrv_cs - driver_cs_a) gt 0.02*abs(driver_cs_a))*time)
  let s_ps_cs = vecmax(early*(abs(ips_cs - ps_cs_a) gt 0.02*abs(ps_cs_a))*time)
  let settle_us = max(max(max(s_vg_driver, s_vg_pa), max(s_vcas, s_vlin)), max(s_driver_cs, s_ps_cs))*1e6

  * device voltages over the whole run
  let pk_mref = max(max(vecmax(abs(v(iref))), vecmax(abs(v(iref)-v(iref)))), max(vecmax(abs(v(iref))), vecmax(abs(v(iref)))))
  let pk_mdrep = max(max(vecmax(abs(v(vg_driver))), vecmax(abs(v(vg_driver)-v(vg_driver)))), max(vecmax(abs(v(vg_driver))), vecmax(abs(v(vg_driver)))))
  let pk_mpref = max(max(vecmax(abs(v(iref))), vecmax(abs(v(iref)-v(xdut.ph_leg)))), max(vecmax(abs(v(iref))), vecmax(abs(v(xdut.ph_leg)))))
  let pk_mphc = max(max(vecmax(abs(v(vdd_driver)-v(xdut.ph_leg))), vecmax(abs(v(vdd_driver)-v(xdut.ph_gate)))), max(vecmax(abs(v(vdd_driver))), vecmax(abs(v(xdut.ph_gate)-v(xdut.ph_leg)))))
  let pk_mph = max(max(vecmax(abs(v(xdut.ph_gate)-v(vdd_pa))), vecmax(abs(v(xdut.ph_gate)-v(xdut.ph_gate)))), max(vecmax(abs(v(xdut.ph_gate)-v(vdd_pa))), vecmax(abs(v(xdut.ph_gate)-v(vdd_pa)))))
  let pk_mls = max(max(vecmax(abs(v(xdut.ph_gate)-v(vdd_pa))), vecmax(abs(v(xdut.ph_gate)-v(vlin)))), max(vecmax(abs(v(xdut.ph_gate)-v(vdd_pa))), vecmax(abs(v(vlin)-v(vdd_pa)))))
  let pk_men = max(max(vecmax(abs(v(iref))), vecmax(abs(v(iref)-v(xdut.en_leg)))), max(vecmax(abs(v(iref))), vecmax(abs(v(xdut.en_leg)))))
  let pk_menc = max(max(vecmax(abs(v(vdd_driver)-v(xdut.en_leg))), vecmax(abs(v(vdd_driver)-v(xdut.en_gate)))), max(vecmax(abs(v(vdd_driver))), vecmax(abs(v(xdut.en_gate)-v(xdut.en_leg)))))
  let pk_mpull = max(max(vecmax(abs(v(xdut.en_gate))), vecmax(abs(v(xdut.en_gate)-v(vcas)))), max(vecmax(abs(v(xdut.en_gate))), vecmax(abs(v(vcas)))))
  let pk_mlr = max(max(vecmax(abs(v(xdut.lin_mid))), vecmax(abs(v(xdut.lin_mid)-v(xdut.lin_mid)))), max(vecmax(abs(v(xdut.lin_mid))), vecmax(abs(v(xdut.lin_mid)))))
  let pk_mpr = max(max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(xdut.pr_gate)-v(xdut.pr_gate)))), max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(xdut.pr_gate)-v(vdd_pa)))))
  let pk_mcu = max(max(vecmax(abs(v(xdut.cas_bias)-v(xdut.ref_leg))), vecmax(abs(v(xdut.cas_bias)-v(xdut.pr_gate)))), max(vecmax(abs(v(xdut.cas_bias))), vecmax(abs(v(xdut.pr_gate)-v(xdut.ref_leg)))))
  let pk_mu = max(max(vecmax(abs(v(iref))), vecmax(abs(v(iref)-v(xdut.ref_leg)))), max(vecmax(abs(v(iref))), vecmax(abs(v(xdut.ref_leg)))))
  let pk_mbs = max(max(vecmax(abs(v(xdut.ph_gate)-v(vdd_pa))), vecmax(abs(v(xdut.ph_gate)-v(xdut.cas_bias)))), max(vecmax(abs(v(xdut.ph_gate)-v(vdd_pa))), vecmax(abs(v(xdut.cas_bias)-v(vdd_pa)))))
  let pk_mbp = max(max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(xdut.pr_gate)-v(xdut.cas_bias)))), max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(xdut.cas_bias)-v(vdd_pa)))))
  let pk_mbh = max(max(vecmax(abs(v(xdut.cas_bias)-v(xdut.bias_mid))), vecmax(abs(v(xdut.cas_bias)-v(xdut.cas_bias)))), max(vecmax(abs(v(xdut.cas_bias))), vecmax(abs(v(xdut.cas_bias)-v(xdut.bias_mid)))))
  let pk_mbb = max(max(vecmax(abs(v(xdut.bias_mid))), vecmax(abs(v(xdut.bias_mid)-v(xdut.bias_mid)))), max(vecmax(abs(v(xdut.bias_mid))), vecmax(abs(v(xdut.bias_mid)))))
  let pk_mdf = max(max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(xdut.pr_gate)-v(vg_driver)))), max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(vg_driver)-v(vdd_pa)))))
  let pk_mbsw = max(max(vecmax(abs(v(range_hi)-v(vg_driver))), vecmax(abs(v(range_hi)-v(xdut.bleed)))), max(vecmax(abs(v(range_hi)-v(vg_driver))), vecmax(abs(v(xdut.bleed)-v(vg_driver)))))
  let pk_mbl = max(max(vecmax(abs(v(iref))), vecmax(abs(v(iref)-v(xdut.bleed)))), max(vecmax(abs(v(iref))), vecmax(abs(v(xdut.bleed)))))
  let pk_mrf = max(max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(xdut.pr_gate)-v(xdut.rep)))), max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(xdut.rep)-v(vdd_pa)))))
  let pk_mrep = max(max(vecmax(abs(v(xdut.rep))), vecmax(abs(v(xdut.rep)-v(xdut.rep)))), max(vecmax(abs(v(xdut.rep))), vecmax(abs(v(xdut.rep)))))
  let pk_mfol = max(max(vecmax(abs(v(xdut.rep)-v(xdut.level))), vecmax(abs(v(xdut.rep)-v(vdd_driver)))), max(vecmax(abs(v(xdut.rep))), vecmax(abs(v(vdd_driver)-v(xdut.level)))))
  let pk_msk = max(max(vecmax(abs(v(iref))), vecmax(abs(v(iref)-v(xdut.level)))), max(vecmax(abs(v(iref))), vecmax(abs(v(xdut.level)))))
  let pk_mvf = max(max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(xdut.pr_gate)-v(vcas)))), max(vecmax(abs(v(xdut.pr_gate)-v(vdd_pa))), vecmax(abs(v(vcas)-v(vdd_pa)))))
  let pk_mout = max(max(vecmax(abs(v(xdut.level)-v(vcas))), vecmax(abs(v(xdut.level)))), max(vecmax(abs(v(xdut.level)-v(vcas))), vecmax(abs(v(vcas)))))
  let peak_lv = max(max(max(max(pk_mref, pk_mdrep), max(pk_mpref, pk_men)), max(max(pk_mlr, pk_mu), max(pk_mbb, pk_mbsw))), max(max(pk_mbl, pk_mfol), pk_msk))
  let peak_hv = max(max(max(max(pk_mphc, pk_mph), max(pk_mls, pk_menc)), max(max(pk_mpull, pk_mpr), max(pk_mcu, pk_mbs))), max(max(max(pk_mbp, pk_mbh), max(pk_mdf, pk_mrf)), max(max(pk_mrep, pk_mvf), pk_mout)))
  echo "state $names[$state]"
  echo "  vg_driver_v = $&vg_driver_v"
  echo "  vg_pa_v = $&vg_pa_v"
  echo "  vcas_v = $&vcas_v"
  echo "  vlin_v = $&vlin_v (offset $&vlin_offset_v)"
  echo "  driver_cs_ma = $&driver_cs_ma"
  echo "  ps_cs_ma = $&ps_cs_ma"
  echo "  vdd_pa_ua = $&vdd_pa_ua"
  echo "  vdd_driver_ua = $&vdd_driver_ua (iref included)"
  echo "  power_uw = $&power_uw"
  if $state < 3
    echo "  settle_us = $&settle_us"
    echo "  settle_s by output: vg_driver $&s_vg_driver vg_pa $&s_vg_pa vcas $&s_vcas vlin $&s_vlin"
  end
  echo "  peak_lv_v = $&peak_lv"
  echo "  peak_hv_v = $&peak_hv"

  * CS drain at 43 mA a side with this vcas, and the target of cascode Vgs plus 0.33 V
  if $state < 3
    let stack_side = -i(vstack_drain)
    let stack_cas_gs = v(stack_cas) - v(xstack.mid_p1)
    meas tran cs_drain_43ma_v find v(xstack.mid_p1) when stack_side=43m rise=1
    meas tran cas_vgs_43ma_v find stack_cas_gs when stack_side=43m rise=1
    let vcas_target_v = cas_vgs_43ma_v + 0.33
    echo "  cs_drain_43ma_v = $&cs_drain_43ma_v"
    echo "  vcas_target_v = $&vcas_target_v (cascode Vgs at 43 mA + 0.33)"
  end
  destroy all
end
.endc
.end
