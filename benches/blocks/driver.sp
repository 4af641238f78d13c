driver block testbench: gain, input impedance, compression into the power-stage gates, device voltages, start-up and kick

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd_pa=1.8
.param vdd_driver=1.2
.param range_hi=1

.include driver.spice
.include passives.spice
.include power_stage.spice
.include ps_core.spice
.include linearizer.spice
.include bias.spice
.include range_select.spice

.param amp=0 ramp=0 fc=2.4e9
.param ltune=4.88n ktune=0.9 rtune={6.2832*fc*ltune/20}
.option method=gear reltol=1e-4

* supplies, ramped together only in the start-up run
* The bias cell and range switch have sources of their own, so that i(vdd) stays the driver's.
vdd vdd 0 dc {vdd_driver} pwl(0 {vdd_driver*(1-ramp)} 100n {vdd_driver})
vpa vdd_pa 0 dc {vdd_pa} pwl(0 {vdd_pa*(1-ramp)} 100n {vdd_pa})
vbias_drv bias_drv 0 dc {vdd_driver} pwl(0 {vdd_driver*(1-ramp)} 100n {vdd_driver})
vbias_pa bias_pa 0 dc {vdd_pa} pwl(0 {vdd_pa*(1-ramp)} 100n {vdd_pa})
vrange range_pin 0 dc {range_hi*vdd_driver} pwl(0 {range_hi*vdd_driver*(1-ramp)} 100n {range_hi*vdd_driver})
iref bias_drv iref dc 50u pwl(0 {50u*(1-ramp)} 100n 50u)

* bias cell and range switch
xbias iref bias_drv bias_pa range_pin vg_driver vg_pa vcas vlin 0 vcg bias
xrange range_pin vcas vcas_sw bias_drv bias_pa 0 range_select

xdut in_p in_n out_p out_n vg_driver vdd 0 vcg driver

* 50 ohm differential source
vsp src_p 0 dc 0 sin(0 {amp} {fc}) ac 1
vsn src_n 0 dc 0 sin(0 {-amp} {fc}) ac -1
rsp src_p in_p 50
rsn src_n in_n 50

* interstage choke of the PA, tap on vdd_driver, and the core's wire loads on the drains
xchoke out_p out_n vdd interstage_choke lhalf=2.12n k=0.5
xwout_p out_p 0 cparasitic c=40f
xwout_n out_n 0 cparasitic c=40f

* power stage and linearizer
xps out_p out_n gate_p gate_n drain_p drain_n vg_pa vcas vcas_sw 0 power_stage
xlin gate_p gate_n vlin linearizer

* centre-tapped tuning inductor and 80 ohm differential load
ltp vdd_pa tp {ltune/(1+ktune)}
ltn tn vdd_pa {ltune/(1+ktune)}
ktune ltp ltn {ktune}
rtp tp drain_p {rtune}
rtn tn drain_n {rtune}
cbp drain_p op 50p
cbn drain_n on 50p
rload op on 80
rop_dc op 0 1meg
ron_dc on 0 1meg

* test currents and the output port, idle unless altered
itp 0 out_p dc 0 ac 0 pulse(0 0 1 10p 10p 1 2)
itn 0 out_n dc 0 ac 0
vop prt_p 0 dc 0 ac 0
von prt_n 0 dc 0 ac 0
rop prt_p pcp_p 1e12
ron prt_n pcp_n 1e12
cop pcp_p out_p 100p
con pcp_n out_n 100p

.save v(in_p) v(in_n) v(src_p) v(out_p) v(out_n) v(gate_p) v(gate_n) v(drain_p) v(drain_n)
.save v(vg_driver) v(vg_pa) v(vcas) v(vlin) v(vdd) i(vdd) v(xchoke.wp) v(xchoke.wn)
.save v(xdut.g_p) v(xdut.s_p) v(xdut.c_p) v(xdut.g_n) v(xdut.s_n) v(xdut.c_n)

.control
set num_threads=1
let w = 2*pi*2.4e9
* The levels past 0.24 V are for the chain to the power-stage drains, whose class-AB
* expansion holds its 1 dB point out to about 0.3 V. The last is about 3 dB beyond it.
set levels = ( 0.005 0.04 0.07 0.1 0.12 0.14 0.16 0.18 0.2 0.24 0.28 0.32 0.36 0.4 0.44 0.48 )
set tstop = 60e-9

* small signal, source driven
ac lin 401 1.4g 3.4g
let gain = (v(out_p)-v(out_n))/(v(in_p)-v(in_n))
let gain_emf = (v(out_p)-v(out_n))/2
let zin = (v(in_p)-v(in_n))/((v(src_p)-v(in_p))/50)
let gain_db = db(gain)
let gemf_db = db(gain_emf)
let zin_re = real(zin)
let zin_im = imag(zin)
let gain_ph = 180/pi*cph(gain)
meas ac gain_pin_db find gain_db at=2.4e9
meas ac gain_src_db find gemf_db at=2.4e9
meas ac gain_pin_deg find gain_ph at=2.4e9
meas ac zin_diff_re find zin_re at=2.4e9
meas ac zin_diff_im find zin_im at=2.4e9
meas ac gain_peak_hz max_at gain_db
echo "gain_pin_db = $&gain_pin_db"
echo "gain_src_db = $&gain_src_db"
echo "gain_pin_deg = $&gain_pin_deg"
echo "gain_peak_hz = $&gain_peak_hz"
echo "zin_diff_re_ohm = $&zin_diff_re"
echo "zin_diff_im_ohm = $&zin_diff_im"
destroy all

* output tank, current driven, input terminated
alter vsp acmag=0
alter vsn acmag=0
alter itp acmag=0.5
alter itn acmag=-0.5
ac lin 401 1.4g 3.4g
let zse = v(out_p)-v(out_n)
let zse_mag = mag(zse)
let zse_ph = cph(zse)
meas ac tank_peak_ohm max zse_mag
let zhalf = tank_peak_ohm/sqrt(2)
meas ac tank_f0_hz when zse_ph=0
meas ac tank_flo when zse_mag=zhalf rise=1
meas ac tank_fhi when zse_mag=zhalf fall=1
let tank_q = tank_f0_hz/(tank_fhi-tank_flo)
echo "tank_f0_hz = $&tank_f0_hz"
echo "tank_peak_ohm = $&tank_peak_ohm"
echo "tank_loaded_q = $&tank_q"
destroy all

* out node capacitance, the choke half taken out
ac lin 3 2.3g 2.5g
let lhalf = @l.xchoke.lp[inductance] + @k.xchoke.kpn[k]
let zchoke = @r.xchoke.rp[resistance] + j(2*pi*frequency)*lhalf
let yse = 1/(v(out_p)-v(out_n)) - 1/zchoke
let cse = imag(yse)/(2*pi*frequency)
meas ac c_out_node find cse at=2.4e9
echo "c_out_node_f = $&c_out_node"
destroy all
alter itp acmag=0
alter itn acmag=0

* reverse isolation, 100 ohm differential ports
alter rop = 50
alter ron = 50
alter vop acmag=1
alter von acmag=-1
ac lin 201 2.3g 2.6g
let s12 = v(in_p)-v(in_n)
let s12_db = db(s12)
meas ac s12_db_2g40 find s12_db at=2.4e9
meas ac s12_db_worst max s12_db from=2.4e9 to=2.4835e9
echo "s12_db_2g40 = $&s12_db_2g40"
echo "s12_db_worst_band = $&s12_db_worst"
destroy all
alter rop = 1e12
alter ron = 1e12
alter vop acmag=0
alter von acmag=0

* compression sweep, 2.4 GHz, 64 points a cycle, last 5 cycles
* Two 1 dB points are read against the lowest level: the driver's own, on its gain from
* the inputs to its drains, and the PA's, on the gain from the inputs to the power-stage
* drains. The power stage expands by 1 to 2 dB before it compresses, so the PA's point
* also carries some of the driver's compression.
set count = 0
set found_p1 = 0
set found_pa = 0
set found_55 = 0
foreach a $levels
  alterparam amp = $a
  reset
  tran 6.5104167p $tstop 0
  linearize v(out_p) v(out_n) v(in_p) v(in_n) v(gate_p) v(gate_n) v(drain_p) v(drain_n)
  let n = length(time)
  let m = 320
  let tw = time[n-m,n-1]
  let x = v(out_p)[n-m,n-1] - v(out_n)[n-m,n-1]
  let y = v(in_p)[n-m,n-1] - v(in_n)[n-m,n-1]
  let u = v(gate_p)[n-m,n-1] - v(gate_n)[n-m,n-1]
  let z = v(drain_p)[n-m,n-1] - v(drain_n)[n-m,n-1]
  let xa = sqrt((2*mean(x*cos(w*tw)))^2 + (2*mean(x*sin(w*tw)))^2)
  let ya = sqrt((2*mean(y*cos(w*tw)))^2 + (2*mean(y*sin(w*tw)))^2)
  let ua = sqrt((2*mean(u*cos(w*tw)))^2 + (2*mean(u*sin(w*tw)))^2)
  let za = sqrt((2*mean(z*cos(w*tw)))^2 + (2*mean(z*sin(w*tw)))^2)
  let gl = db(xa/ya)
  let gpa = db(za/ya)
  echo "level $a: out_diff_v = $&xa in_diff_v = $&ya gate_diff_v = $&ua drain_diff_v = $&za gain_db = $&gl pa_gain_db = $&gpa"
  if $count = 0
    set g0 = "$&gl"
    set gpa0 = "$&gpa"
  else
    let drop = $g0 - gl
    let drop_pa = $gpa0 - gpa
    if $found_p1 = 0
      if drop >= 1
        let f = (1 - $drop_prev)/(drop - $drop_prev)
        let p1 = $out_prev + f*(xa - $out_prev)
        let p1_gate = $gate_prev + f*(ua - $gate_prev)
        set p1_out = "$&p1"
        set p1_gate = "$&p1_gate"
        set found_p1 = 1
      end
    end
    if $found_pa = 0
      if drop_pa >= 1
        let f = (1 - $drop_pa_prev)/(drop_pa - $drop_pa_prev)
        let pa_out = $out_prev + f*(xa - $out_prev)
        let pa_gate = $gate_prev + f*(ua - $gate_prev)
        let pa_drain = $drain_prev + f*(za - $drain_prev)
        let pa_drop = $drop_prev + f*(drop - $drop_prev)
        set pa_out = "$&pa_out"
        set pa_gate = "$&pa_gate"
        set pa_drain = "$&pa_drain"
        set pa_drop = "$&pa_drop"
        set found_pa = 1
      end
    end
    if $found_55 = 0
      if xa >= 1.1
        let f = (1.1 - $out_prev)/(xa - $out_prev)
        let a55 = $amp_prev + f*($a - $amp_prev)
        set amp_55 = "$&a55"
        set found_55 = 1
      end
    end
  end
  let drop_now = $g0 - gl
  let drop_pa_now = $gpa0 - gpa
  set drop_prev = "$&drop_now"
  set drop_pa_prev = "$&drop_pa_now"
  set out_prev = "$&xa"
  set gate_prev = "$&ua"
  set drain_prev = "$&za"
  set amp_prev = $a
  set count = 1
  destroy all
end
if $found_p1 = 1
  let p1db_diff = $p1_out
  let p1db_side = p1db_diff/2
  let p1db_gate_side = $p1_gate/2
  echo "p1db_out_diff_v = $&p1db_diff"
  echo "p1db_out_side_v = $&p1db_side"
  echo "p1db_gate_side_v = $&p1db_gate_side"
else
  echo "p1db_not_reached = 1"
end

* gate swing that the PA's 1 dB point takes, against the driver's own
if $found_pa = 1
  let need_gate_side = $pa_gate/2
  let need_out_side = $pa_out/2
  let pa_dbm = 10*log10($pa_drain^2/160*1e3)
  echo "pa_p1db_gate_side_v = $&need_gate_side"
  echo "pa_p1db_out_side_v = $&need_out_side"
  echo "pa_p1db_drain_dbm = $&pa_dbm"
  echo "pa_p1db_driver_drop_db = $pa_drop"
  if $found_p1 = 1
    let margin = db(p1db_gate_side/need_gate_side)
    echo "gate_swing_margin_db = $&margin"
  end
else
  echo "pa_p1db_not_reached = 1"
end

* device voltages at 0.55 V peak a side
if $found_55 = 1
  alterparam amp = $amp_55
  reset
  tran 6.5104167p $tstop 0
  let n = length(time)
  let win = time ge ($tstop - 20e-9)
  let vo_p = v(out_p)
  let vo_n = v(out_n)
  let vsup = v(vdd)
  let opk_p = vecmax(win*(vo_p - vsup))
  let otr_p = vecmax(win*(vsup - vo_p))
  echo "swing_level_amp_v = $amp_55"
  echo "out_p_above_vdd_v = $&opk_p"
  echo "out_p_below_vdd_v = $&otr_p"
  let gs = win*abs(v(xdut.g_p))
  let gd = win*abs(v(xdut.g_p) - v(xdut.s_p))
  let gb = gs
  let ds = win*abs(v(xdut.s_p))
  let m1p = max(max(vecmax(gs), vecmax(gd)), max(vecmax(gb), vecmax(ds)))
  let gs = win*abs(v(xdut.g_n))
  let gd = win*abs(v(xdut.g_n) - v(xdut.s_n))
  let ds = win*abs(v(xdut.s_n))
  let m1n = max(max(vecmax(gs), vecmax(gd)), vecmax(ds))
  let gs = win*abs(v(xdut.c_p) - v(xdut.s_p))
  let gd = win*abs(v(xdut.c_p) - v(out_p))
  let gb = win*abs(v(xdut.c_p) - v(xdut.s_p))
  let ds = win*abs(v(out_p) - v(xdut.s_p))
  let m2p_gs = vecmax(gs)
  let m2p_gd = vecmax(gd)
  let m2p_gb = vecmax(gb)
  let m2p_ds = vecmax(ds)
  let m2p = max(max(m2p_gs, m2p_gd), max(m2p_gb, m2p_ds))
  let gs = win*abs(v(xdut.c_n) - v(xdut.s_n))
  let gd = win*abs(v(xdut.c_n) - v(out_n))
  let gb = win*abs(v(xdut.c_n) - v(xdut.s_n))
  let ds = win*abs(v(out_n) - v(xdut.s_n))
  let m2n = max(max(vecmax(gs), vecmax(gd)), max(vecmax(gb), vecmax(ds)))
  let mref = vecmax(win*abs(v(vg_driver)))
  echo "peak_m1_p_v = $&m1p"
  echo "peak_m1_n_v = $&m1n"
  echo "peak_m2_p_v = $&m2p"
  echo "peak_m2_n_v = $&m2n"
  echo "peak_m2_p_gs_v = $&m2p_gs"
  echo "peak_m2_p_gd_v = $&m2p_gd"
  echo "peak_m2_p_gb_v = $&m2p_gb"
  echo "peak_m2_p_ds_v = $&m2p_ds"
  echo "peak_mref_v = $&mref"
  let peak_lv = max(max(max(m1p, m1n), max(m2p, m2n)), mref)
  echo "peak_lv_v = $&peak_lv"
else
  echo "swing_not_reached = 1"
end
destroy all

* start-up with no drive, then a 1 mA kick on out_p at 1.5 us
alterparam amp = 0
alterparam ramp = 1
reset
alter @itp[pulse] = [ 0 1e-3 1.5e-6 20e-12 20e-12 100e-12 1 ]
tran 20p 1.6u 0
let idd = -i(vdd)
let cas_gate = v(xdut.c_p)
let vo = v(out_p)
let ip = (v(vdd) - v(xchoke.wp))/@r.xchoke.rp[resistance]
let in = (v(xchoke.wn) - v(out_n))/@r.xchoke.rn[resistance]
meas tran idd_fin avg idd from=1.4e-6 to=1.5e-6
meas tran vcas_fin avg cas_gate from=1.4e-6 to=1.5e-6
meas tran ip_fin avg ip from=1.4e-6 to=1.5e-6
meas tran in_fin avg in from=1.4e-6 to=1.5e-6
meas tran vo_fin avg vo from=1.4e-6 to=1.5e-6
meas tran vg_driver_fin avg v(vg_driver) from=1.4e-6 to=1.5e-6
meas tran vg_pa_fin avg v(vg_pa) from=1.4e-6 to=1.5e-6
meas tran vcas_pa_fin avg v(vcas) from=1.4e-6 to=1.5e-6
meas tran vlin_fin avg v(vlin) from=1.4e-6 to=1.5e-6
let early = time lt 1.4e-6
let bad_i = early*(abs(idd - idd_fin) gt 0.02*abs(idd_fin))
let bad_v = early*(abs(cas_gate - vcas_fin) gt 0.02*abs(vcas_fin))
let settle_i = vecmax(bad_i*time)
let settle_v = vecmax(bad_v*time)
echo "iq_side_p_a = $&ip_fin"
echo "iq_side_n_a = $&in_fin"
echo "idd_total_a = $&idd_fin"
echo "vcas_p_v = $&vcas_fin"
echo "settle_idd_s = $&settle_i"
echo "settle_vcas_s = $&settle_v"
echo "vg_driver_v = $&vg_driver_fin"
echo "vg_pa_v = $&vg_pa_fin"
echo "vcas_pa_v = $&vcas_pa_fin"
echo "vlin_v = $&vlin_fin"

* ring-down after the kick
let dev = abs(vo - vo_fin)
let w1 = (time ge 1.5005e-6) and (time lt 1.502e-6)
let w2 = (time ge 1.505e-6) and (time lt 1.507e-6)
let w3 = (time ge 1.52e-6) and (time lt 1.522e-6)
let w4 = (time ge 1.58e-6) and (time lt 1.6e-6)
let k1 = vecmax(w1*dev)
let k2 = vecmax(w2*dev)
let k3 = vecmax(w3*dev)
let k4 = vecmax(w4*dev)
echo "kick_dev_0n5_2n_v = $&k1"
echo "kick_dev_5n_7n_v = $&k2"
echo "kick_dev_20n_22n_v = $&k3"
echo "kick_dev_80n_100n_v = $&k4"
.endc
.end
