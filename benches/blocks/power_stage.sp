* power_stage: 2.4 GHz drive sweep with the linearizer, high and low range

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_pa=1.8
.param vdd_driver=1.2

* operating point
.param range_hi=1 lin=1 amp=0
.param freq=2.4e9

* interstage choke
* The PA's interstage_choke with its half at 2.45 nH, which puts in_tank_ghz at 2.40 at
* tt against the stage's input alone (linearizer, gate trap and the 400 ohm source). In
* the PA the driver's output also loads the choke, so 2.12 nH tunes it there.
.param lhalf=2.45n kchoke=0.5
.csparam lhalf={lhalf}
.csparam kchoke={kchoke}
* output tuning, Q = 20
.param ltune=4.88n ktune=0.9 rtune={6.2832*freq*ltune/20}
.csparam ltune={ltune}

.include passives.spice
.include power_stage.spice
.include ps_core.spice
.include linearizer.spice
.include bias.spice
.include range_select.spice

* bias cell and range switch, on their own supplies so that i(vdd) stays the stage's
Vbias_pa bias_pa 0 {vdd_pa}
Vbias_driver bias_driver 0 {vdd_driver}
Vrange range_pin 0 {range_hi*vdd_driver}
Iref bias_driver iref 50u
* vlin from the bias cell, as in the core
xbias iref bias_driver bias_pa range_pin vg_driver vg_pa vcas vlin 0 vcg bias
xrange range_pin vcas vcas_sw bias_driver bias_pa 0 range_select
Vdd vdd 0 {vdd_pa}

* drive, anti-phase, from 400 ohm a side in place of the driver, at the driver's DC
Vsp sp 0 dc {vdd_driver} sin({vdd_driver} {amp} {freq} 0 0 0)
Vsn sn 0 dc {vdd_driver} sin({vdd_driver} {amp} {freq} 0 0 180)
Rsp sp in_p 400
Rsn sn in_n 400
* the choke's centre tap on the driver supply, as in the core
xchoke in_p in_n bias_driver interstage_choke lhalf={lhalf} k={kchoke}

* centre-tapped tuning inductor and 80 ohm differential load
Ltp vdd tp {ltune/(1+ktune)}
Ltn tn vdd {ltune/(1+ktune)}
Ktune Ltp Ltn {ktune}
Rtp tp drain_p {rtune}
Rtn tn drain_n {rtune}
Cbp drain_p op 50p
Cbn drain_n on 50p
Rload op on 80
Rop op 0 1meg
Ron on 0 1meg

* ac probes for the tanks
Iinac in_n in_p dc 0 ac 0
Idrac drain_n drain_p dc 0 ac 0

xps in_p in_n gate_p gate_n drain_p drain_n vg_pa vcas vcas_sw 0 power_stage
.if (lin == 1)
xlin gate_p gate_n vlin linearizer
.endif

.save v(sp) v(sn) v(in_p) v(in_n) v(gate_p) v(gate_n) v(drain_p) v(drain_n) v(vcas) v(vcas_sw) v(vlin) v(vg_pa) i(vdd)
.save v(xps.xcore.mid_p1) v(xps.xcore.mid_p2) v(xps.xcore.mid_p3) v(xps.xcore.mid_p4)
.save v(xps.xcore.mid_n1) v(xps.xcore.mid_n2) v(xps.xcore.mid_n3) v(xps.xcore.mid_n4)
.save v(xps.xcore.cs_gate_p1) v(xps.xcore.cs_gate_p2) v(xps.xcore.cs_gate_p3) v(xps.xcore.cs_gate_p4)
.save v(xps.xcore.cs_gate_n1) v(xps.xcore.cs_gate_n2) v(xps.xcore.cs_gate_n3) v(xps.xcore.cs_gate_n4)

.control
set num_threads=1
* drive levels (source peak a side, V), settling time and measurement window of 24 cycles
* At the crossings 1 dB of compression falls at 2.3 to 3.1 V in the high range and without
* the linearizer. The sweep without the linearizer stops at the level past its 1 dB point.
* The low range expands by up to 3.5 dB and reaches 1 dB only near 3.5 to 4 V, so its
* sweep goes on in the same steps to about 3 dB of drive past that. The high range keeps
* its top at 3.4 V, so its top-level figures stay comparable.
set levels = ( 0.02 0.5 0.9 1.2 1.5 1.75 2.0 2.25 2.5 2.8 3.1 3.4 )
set levels_lo = ( $levels 3.7 4.0 4.3 4.6 4.9 5.2 5.5 5.8 )
set runs = ( 1 2 3 )
set stress = 0
let tstop = 100n
let tstart = tstop - 24/2.4e9

* tank resonances and node capacitances, load branches taken out
alter iinac ac = 1
ac lin 401 1.5e9 3.5e9
let yin = 2/(v(in_p) - v(in_n)) - 1/400
let bin = imag(yin)
meas ac in_tank when bin=0 cross=1
let in_tank_ghz = in_tank/1e9
echo "in_tank_ghz = $&in_tank_ghz"
* input node capacitance a side at the carrier, source and choke taken out
* (the choke's halves aid in the differential mode, lhalf (1 + k) a side)
ac lin 1 2.4e9 2.4e9
let wc = 2*pi*2.4e9
let yin = 2/(v(in_p) - v(in_n)) - 1/(400) - 1/(@r.xchoke.rp[resistance] + j(wc)*lhalf*(1 + kchoke))
let in_node_pf = imag(yin)/wc*1e12
echo "in_node_pf = $&in_node_pf"
alter iinac ac = 0
alter idrac ac = 1
ac lin 401 1.5e9 3.5e9
let yd = 2/(v(drain_p) - v(drain_n)) - 1/(40 + 1/(j(2*pi*frequency)*25p))
let bd = imag(yd)
meas ac out_tank when bd=0 cross=1
let out_tank_ghz = out_tank/1e9
echo "out_tank_ghz = $&out_tank_ghz"
ac lin 1 2.4e9 2.4e9
let wc = 2*pi*2.4e9
let yd = 2/(v(drain_p) - v(drain_n)) - 1/(@rtp[resistance] + j(wc)*ltune) - 1/(40 + 1/(j(wc)*25p))
let drain_pf = imag(yd)/wc*1e12
echo "drain_pf = $&drain_pf"
alter idrac ac = 0

* quiescent current
alterparam amp = 0
reset
tran 10p 10n 0 20p
meas tran iq avg i(vdd) from=5n to=10n
meas tran vcas_dc avg v(vcas) from=5n to=10n
meas tran vg_pa_dc avg v(vg_pa) from=5n to=10n
let iq_ma = -iq*1e3
echo "iq_hi_ma = $&iq_ma"
echo "vcas_v = $&vcas_dc"
echo "vg_pa_v = $&vg_pa_dc"
alterparam range_hi = 0
reset
tran 10p 10n 0 20p
meas tran iq avg i(vdd) from=5n to=10n
let iq_ma = -iq*1e3
echo "iq_lo_ma = $&iq_ma"

foreach run $runs
  if $run = 1
    set name = hi
    alterparam range_hi = 1
    alterparam lin = 1
  end
  if $run = 2
    set name = nolin
    alterparam range_hi = 1
    alterparam lin = 0
  end
  if $run = 3
    set name = lo
    alterparam range_hi = 0
    alterparam lin = 1
  end
  set ran = ( )
  set gains = ( )
  set phases = ( )
  set first = 1
  set stop = 0
  set sweep = ( $levels )
  if $run = 3
    set sweep = ( $levels_lo )
  end

* drive sweep
  foreach a $sweep
   if $stop = 0
    alterparam amp = $a
    reset
    tran 2p $&tstop 0 6p
    let cw = cos(2*pi*2.4e9*time)
    let sw = sin(2*pi*2.4e9*time)
    let vo = v(drain_p) - v(drain_n)
    let vs = v(sp) - v(sn)
    let voc = vo*cw
    let vos = vo*sw
    let vsc = vs*cw
    let vss = vs*sw
    meas tran oc integ voc from=$&tstart to=$&tstop
    meas tran os integ vos from=$&tstart to=$&tstop
    meas tran sc integ vsc from=$&tstart to=$&tstop
    meas tran ss integ vss from=$&tstart to=$&tstop
    meas tran vopp pp vo from=$&tstart to=$&tstop
    let ratio = (oc + j(os))/(sc + j(ss))
    let vpk = 2/(tstop - tstart)*sqrt(oc^2 + os^2)
    let pout = vpk^2/160
    let pavail = $a^2/1600
    let gain = 10*log10(pout/pavail)
    if $first = 1
      let rr0 = real(ratio)
      let ri0 = imag(ratio)
      set rr0 = "$&rr0"
      set ri0 = "$&ri0"
      set gss = "$&gain"
      set first = 0
    end
    let dph = 180/pi*ph(ratio/($rr0 + j($ri0)))
    set ran = ( $ran $a )
    let gain_up = gain + 100
    set gains = ( $gains "$&gain_up" )
    let dph_up = dph + 360
    set phases = ( $phases "$&dph_up" )
    let pmw = pout*1e3
    echo "level $name $a pout_mw = $&pmw gain_db = $&gain phase_deg = $&dph"
* without the linearizer only the compression and the phase up to it are wanted
    if $run = 2 and gain <= $gss - 1
      set stop = 1
    end
   end
  end

* 1 dB compression by interpolation in drive (dB)
  compose av values $ran
* compose reads a negative entry as a subtraction from the one before it,
* so the gains were stored 100 dB up and the phases 360 degrees up
  compose gv_up values $gains
  let gv = gv_up - 100
  compose phv_up values $phases
  let phv = phv_up - 360
  let n = length(av)
  let g0 = gv[0]
  let k = 1
  let found = 0
  let a1db = av[n-1]
  let ampm = 0
* AM-PM is the largest phase change from the lowest level up to the 1 dB point, the
* level past it left out
  while k < n
    if found = 0
      if gv[k] <= g0 - 1
        let x = (g0 - 1 - gv[k-1])/(gv[k] - gv[k-1])
        let a1db = 10^(((1 - x)*20*log10(av[k-1]) + x*20*log10(av[k]))/20)
        let ph1db = phv[k-1] + x*(phv[k] - phv[k-1])
        let ampm = max(abs(ph1db), ampm)
        let found = 1
      else
        let ampm = max(abs(phv[k]), ampm)
      end
    end
    let k = k + 1
  end
  set found = "$&found"
  set g0 = "$&g0"
  set ampm = "$&ampm"
  echo "gain_ss_db_$name = $g0"
  if $found = 0
* no figure at compression: the sweep never brackets 1 dB below the small-signal gain
    echo "p1db_not_reached_$name = 1"
  else
    set a1db = "$&a1db"
    echo "amp_1db_$name = $a1db"
    echo "ampm_deg_$name = $ampm"
  end
  if $run = 1
    set found_hi = $found
    set ampm_hi = $ampm
  end
  if $run = 2
    set found_nolin = $found
    set ampm_nolin = $ampm
  end

* compression at the top drive level (the last run of the sweep, still the current plot)
  if $run <> 2
    let gtop = gv[n-1]
    let comp_top = g0 - gtop
    echo "comp_top_db_$name = $&comp_top"
  end

* device voltages, first at the top drive level, then at 1 dB compression
  foreach at 1 2
    set measure = 0
    if $run <> 2
      set measure = 1
    end
    if $at = 2 and $found = 0
      set measure = 0
    end
    if $measure = 1
      set tag = top_v
      set sfx = top_$name
      if $at = 2
        set tag = v
        set sfx = $name
        alterparam amp = $a1db
        reset
        tran 2p $&tstop 0 6p
        let cw = cos(2*pi*2.4e9*time)
        let sw = sin(2*pi*2.4e9*time)
        let vo = v(drain_p) - v(drain_n)
        let voc = vo*cw
        let vos = vo*sw
        meas tran oc integ voc from=$&tstart to=$&tstop
        meas tran os integ vos from=$&tstart to=$&tstop
        meas tran idd avg i(vdd) from=$&tstart to=$&tstop
        let vpk = 2/(tstop - tstart)*sqrt(oc^2 + os^2)
        let pout = vpk^2/160
        let pout_mw = pout*1e3
        let p1db_dbm = 10*log10(pout_mw)
        let eff = 100*pout/(-idd*@vdd[dc])
        let idd_ma = -idd*1e3
        echo "p1db_mw_$name = $&pout_mw"
        echo "p1db_dbm_$name = $&p1db_dbm"
        let vpk_side = vpk/2
        echo "drain_vpk_$name = $&vpk_side"
        echo "idd_1db_ma_$name = $&idd_ma"
        echo "drain_eff_pct_$name = $&eff"
      end

* device voltages over the window
      let lv = 0
      let hv = 0
      let csds = 10
      let csgd = 0
      foreach seg 11 12 13 14 21 22 23 24
        let segs = floor($seg/10)
        let segn = $seg - 10*segs
        set segs = "$&segs"
        set segn = "$&segn"
        set sname = p
        if $segs = 2
          set sname = n
        end
        let g = v(xps.xcore.cs_gate_{$sname}{$segn})
        let m = v(xps.xcore.mid_{$sname}{$segn})
        let c = v(vcas_sw)
        set segon = 0
        if $segn < 3
          let c = v(vcas)
          set segon = 1
        end
        let d = v(drain_p)
        if $segs = 2
          let d = v(drain_n)
        end
        let ag = abs(g)
        let agd = abs(g - m)
        let am = abs(m)
        let acs = abs(c - m)
        let acd = abs(c - d)
        let acb = abs(c)
        let ads = abs(d - m)
        meas tran t1 max ag from=$&tstart to=$&tstop
        meas tran t2 max agd from=$&tstart to=$&tstop
        meas tran t3 max am from=$&tstart to=$&tstop
        meas tran t4 max acs from=$&tstart to=$&tstop
        meas tran t5 max acd from=$&tstart to=$&tstop
        meas tran t6 max acb from=$&tstart to=$&tstop
        meas tran t7 max ads from=$&tstart to=$&tstop
        meas tran t8 min m from=$&tstart to=$&tstop
        echo "seg $sfx $sname$segn cs_vgs $&t1 cs_vgd $&t2 cs_vds $&t3 cas_vgs $&t4 cas_vgd $&t5 cas_vgb $&t6 cas_vds $&t7 cs_vds_min $&t8"
        let lv = max(lv, max(t1, max(t2, t3)))
        let hv = max(hv, max(t4, max(t5, max(t6, t7))))
        let csgd = max(csgd, t2)
        if $run = 1 or $segon = 1
          let csds = min(csds, t8)
        end
      end
      let agl = abs(v(gate_p) - v(vlin))
      meas tran t9 max agl from=$&tstart to=$&tstop
      let agl = abs(v(gate_n) - v(vlin))
      meas tran t10 max agl from=$&tstart to=$&tstop
      let lin_vgb = max(t9, t10)
      let lv = max(lv, lin_vgb)
      echo "cs_vds_min_$sfx = $&csds"
      echo "cs_vgd_max_$sfx = $&csgd"
      echo "lin_vgb_max_$sfx = $&lin_vgb"
      echo "peak_lv_{$tag}_$name = $&lv"
      echo "peak_hv_{$tag}_$name = $&hv"
    end
  end
end

* the ratio only where both sweeps reach compression
if $found_hi = 1 and $found_nolin = 1
  let ratio = $ampm_hi/$ampm_nolin
  echo "ampm_ratio = $&ratio"
end
.endc
.end
