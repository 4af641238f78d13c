range_select block testbench: range switching, open pin and driver-off state

* corner
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_pa=1.8
.param vdd_driver=1.2

.include range_select.spice
.include bias.spice
.include power_stage.spice

.option method=gear reltol=1e-4

* supplies, vdd_driver and the bias drop out at 11 us
vpa vdd_pa 0 dc {vdd_pa}
vdrv vdd_driver 0 dc {vdd_driver} pwl(0 {vdd_driver} 11u {vdd_driver} 11.1u 0)

* vcas from the bias cell, on its own supplies so that the currents below stay the switch's
* Its vdd_driver and reference drop out with the switch's at 11 us. Its range pin sits on its
* vdd_driver, so the driver bleed does not follow the steps below.
vbias_pa bias_pa 0 dc {vdd_pa}
vbias_driver bias_driver 0 dc {vdd_driver} pwl(0 {vdd_driver} 11u {vdd_driver} 11.1u 0)
iref bias_driver iref dc 50u pwl(0 50u 11u 50u 11.1u 0)
xbias iref bias_driver bias_pa bias_driver vg_driver vg_pa vcas vlin 0 vcg bias

* four cascode gates and the power-stage decap on vcas
cgate_vcas vcas 0 2p
xdecap_vcas vcas 0 cascode_decap

* four cascode gates and the power-stage decap on vcas_sw
cgate vcas_sw 0 2p
xdecap vcas_sw 0 cascode_decap

* range_hi steps low, high at 2 us, low at 5 us and is released at 8 us
* The source goes high after the release, so an open pin reads low only through the cell's pull-down.
vrng src 0 dc 0 pwl(0 0 2u 0 2.001u {vdd_driver} 5u {vdd_driver} 5.001u 0
+ 8.1u 0 8.101u {vdd_driver})
rrng src rel 1k
vopen ctl 0 dc 1 pwl(0 1 8u 1 8.001u 0)
srng rel range_hi ctl 0 release
.model release sw vt=0.5 vh=0 ron=1m roff=1G

* range pin filter, as in peakrange_core
xrrange range_hi range_pin 0 rppd w=0.5u l=38.5u m=1 b=0
xcrange range_pin 0 cap_cmim w=18u l=18u m=1

xdut range_pin vcas vcas_sw vdd_driver vdd_pa 0 range_select

.save v(vcas) v(vcas_sw) v(range_hi) v(range_pin) v(vdd_pa) v(vdd_driver) i(vpa) i(vdrv) i(vrng)
.save v(xdut.range_lo) v(xdut.switch_gate)

.control
set num_threads=1
tran 2n 14u
let sw = v(vcas_sw)
let vc = v(vcas)
let ipa = -i(vpa)
let idrv = -i(vdrv)

* settled values at the end of each state
meas tran sw_low avg sw from=1.8u to=2u
meas tran sw_high avg sw from=4.8u to=5u
meas tran sw_low2 avg sw from=7.8u to=8u
meas tran sw_open avg sw from=10.8u to=11u
meas tran sw_off avg sw from=13.8u to=14u
meas tran vc_low avg vc from=1.8u to=2u
meas tran vc_high avg vc from=4.8u to=5u
meas tran vc_off avg vc from=13.8u to=14u
meas tran rng_open avg v(range_hi) from=10.8u to=11u
echo "vcas_sw_low_v = $&sw_low"
echo "vcas_sw_high_v = $&sw_high"
echo "vcas_sw_low_again_v = $&sw_low2"
echo "vcas_sw_open_pin_v = $&sw_open"
echo "vcas_sw_driver_off_v = $&sw_off"
echo "range_hi_open_pin_v = $&rng_open"
echo "vcas_high_v = $&vc_high"
echo "vcas_driver_off_v = $&vc_off"

* switch drop and the load on the bias cell
* meas keeps only seven digits, which reads a drop under a microvolt on vcas as exactly 0,
* so the levels that are subtracted here and for the dips are means of the samples.
let low_window = (time ge 1.8u) and (time le 2u)
let high_window = (time ge 4.8u) and (time le 5u)
let vc_low_mean = mean(low_window*vc)/mean(low_window)
let vc_high_mean = mean(high_window*vc)/mean(high_window)
let drop_sw = mean(high_window*(vc - sw))/mean(high_window)
let drop_hi = vc_low_mean - vc_high_mean
echo "vcas_minus_vcas_sw_high_v = $&drop_sw"
echo "vcas_drop_low_to_high_v = $&drop_hi"

* switching times to 1 %, from the range_hi edge
let up = (time gt 2u) and (time lt 5u)
let bad = up*(abs(sw - sw_high) gt 0.01*sw_high)
let t_on = vecmax(bad*time) - 2u
let bad = up*(abs(sw - vc) gt 0.01*vc)
let t_track = vecmax(bad*time) - 2u
let down = (time gt 5u) and (time lt 8u)
let bad = down*(sw gt 0.01*sw_high)
let t_off = vecmax(bad*time) - 5u
echo "t_on_1pct_s = $&t_on"
echo "t_on_track_vcas_1pct_s = $&t_track"
echo "t_off_1pct_s = $&t_off"

* delay of the pin filter alone, to 90 % of the swing
let pin = v(range_pin)
let vd = v(vdd_driver)
let bad = up*(pin lt 0.9*vd)
let t_pin_on = vecmax(bad*time) - 2u
let bad = down*(pin gt 0.1*vd)
let t_pin_off = vecmax(bad*time) - 5u
echo "t_range_pin_on_90pct_s = $&t_pin_on"
echo "t_range_pin_off_90pct_s = $&t_pin_off"
let dip_up = vc_low_mean - vecmin(up*vc + (1-up)*10)
let dip_down = vc_high_mean - vecmin(down*vc + (1-down)*10)
echo "vcas_dip_at_high_edge_v = $&dip_up"
echo "vcas_dip_at_low_edge_v = $&dip_down"

* supply currents per state
meas tran ipa_low avg ipa from=1.8u to=2u
meas tran ipa_high avg ipa from=4.8u to=5u
meas tran ipa_open avg ipa from=10.8u to=11u
meas tran ipa_off avg ipa from=13.8u to=14u
meas tran idrv_low avg idrv from=1.8u to=2u
meas tran idrv_high avg idrv from=4.8u to=5u
meas tran idrv_open avg idrv from=10.8u to=11u
echo "i_vdd_pa_low_a = $&ipa_low"
echo "i_vdd_pa_high_a = $&ipa_high"
echo "i_vdd_pa_open_pin_a = $&ipa_open"
echo "i_vdd_pa_driver_off_a = $&ipa_off"
echo "i_vdd_driver_low_a = $&idrv_low"
echo "i_vdd_driver_high_a = $&idrv_high"
echo "i_vdd_driver_open_pin_a = $&idrv_open"
let irng = -i(vrng)
meas tran irng_high avg irng from=4.8u to=5u
echo "i_range_hi_pin_high_a = $&irng_high"

* rated pairs of every device, by its class in build/cells/range_select.spice
* The whole run is read, edges included. Drain and source to bulk are junctions, rated far
* above either class, so their peak is printed alone.
let range_lo = v(xdut.range_lo)
let switch_gate = v(xdut.switch_gate)
let vss = 0*time
set devices = ( minv_p minv_n mgate msw mclamp mlow )
set classes = ( hv hv hv hv hv hv )
set types = ( pmos nmos nmos pmos nmos nmos )
set drains = ( range_lo range_lo switch_gate vcas_sw vcas_sw vcas_sw )
set gates = ( range_pin range_pin range_pin switch_gate switch_gate range_lo )
set sources = ( vdd_driver vss vss vcas vss vss )
set bulks = ( vdd_driver vss vss vcas vss vss )
let rating_lv = 1.32
let rating_hv = 3.3

* Each device's length is read through its kit instance, which is named after its class,
* so a device listed in the wrong class stops the check with an error.
let peak_lv = -1
let peak_hv = -1
let peak_junction = 0
let index = 1
foreach device $devices
  set class = $classes[$&index]
  let kit_length = @n.xdut.x{$device}.nsg13_{$class}_{$types[$&index]}[l]
  let d = $drains[$&index]
  let g = $gates[$&index]
  let s = $sources[$&index]
  let b = $bulks[$&index]
  let gs = vecmax(abs(g - s))
  let gd = vecmax(abs(g - d))
  let gb = vecmax(abs(g - b))
  let ds = vecmax(abs(d - s))
  foreach pair gs gd gb ds
    if $pair > peak_$class
      let peak_$class = $pair
      set worst_$class = "$device $pair"
    end
  end
  let peak_junction = max(peak_junction, max(vecmax(abs(d - b)), vecmax(abs(s - b))))
  let index = index + 1
end

* largest pair of each class against its rating
foreach class lv hv
  if peak_$class lt 0
    echo "no sg13_$class device in range_select"
  else
    let peak = peak_$class
    echo "peak_{$class}_v = $&peak"
    if peak gt rating_$class
      echo "peak_{$class}_not_within_rating = 1"
    end
  end
end
if peak_lv ge 0
  echo "largest sg13_lv pair: $worst_lv"
end
if peak_hv ge 0
  echo "largest sg13_hv pair: $worst_hv"
end
echo "peak_junction_v = $&peak_junction"
.endc
.end
