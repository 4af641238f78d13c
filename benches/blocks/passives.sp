passives block testbench: winding Q in the working modes, gate trap Q, output balun loss and input impedance

* corner
.lib cornerCAP.lib cap_typ
.temp 27

.include passives.spice

* The tuning and match MIMs sit inside the balun subcircuits. For the winding Q they are
* shrunk to 1 nm squares (under 0.2 aF), which leaves each winding open where it should be.
.param no_cap=1n

* interstage choke, tap at AC ground
vchoke_p choke_p 0 dc 0 ac 0.5
vchoke_n choke_n 0 dc 0 ac 0.5 180
xchoke choke_p choke_n 0 interstage_choke
vchoke_cm choke_cm 0 dc 0 ac 1
xchoke_cm choke_cm choke_cm 0 interstage_choke

* output balun primary, centre tap at AC ground, secondary open
vout_p out_p 0 dc 0 ac 0.5
vout_n out_n 0 dc 0 ac 0.5 180
xout_primary out_p out_n 0 out_ant 0 output_balun ctune_w={no_cap} csec_w={no_cap}
vout_cm out_cm 0 dc 0 ac 1
xout_cm out_cm out_cm 0 out_cm_ant 0 output_balun ctune_w={no_cap} csec_w={no_cap}

* output balun secondary, primary open
vout_ant sec_ant 0 dc 0 ac 1
xout_secondary sec_p sec_n 0 sec_ant 0 output_balun ctune_w={no_cap} csec_w={no_cap}

* input balun primary, secondary open
vin_tx in_tx 0 dc 0 ac 1
xin_primary in_tx pri_p pri_n 0 0 input_balun cpri_w={no_cap} csec_w={no_cap}

* input balun secondary, centre tap at AC ground, primary open
vin_p in_p 0 dc 0 ac 0.5
vin_n in_n 0 dc 0 ac 0.5 180
xin_secondary sec_tx in_p in_n 0 0 input_balun cpri_w={no_cap} csec_w={no_cap}
vin_cm in_cm 0 dc 0 ac 1
xin_cm cm_tx in_cm in_cm 0 0 input_balun cpri_w={no_cap} csec_w={no_cap}

* gate trap inductor
vtrap trap 0 dc 0 ac 1
xtrap trap 0 trap_inductor

* output balun as in the PA, into 50 ohm
vload_p load_p 0 dc 0 ac 0.5
vload_n load_n 0 dc 0 ac 0.5 180
xout_load load_p load_n 0 load_ant 0 output_balun
rload load_ant 0 50

.control
set num_threads=1

ac lin 1 2.44e9 2.44e9

* differential impedance from the two anti-phase sources
let z_choke = (v(choke_p) - v(choke_n)) / ((i(vchoke_n) - i(vchoke_p)) / 2)
let z_out_primary = (v(out_p) - v(out_n)) / ((i(vout_n) - i(vout_p)) / 2)
let z_in_secondary = (v(in_p) - v(in_n)) / ((i(vin_n) - i(vin_p)) / 2)
let z_load = (v(load_p) - v(load_n)) / ((i(vload_n) - i(vload_p)) / 2)

* single-ended impedance
let z_choke_cm = -v(choke_cm) / i(vchoke_cm)
let z_out_cm = -v(out_cm) / i(vout_cm)
let z_out_secondary = -v(sec_ant) / i(vout_ant)
let z_in_primary = -v(in_tx) / i(vin_tx)
let z_in_cm = -v(in_cm) / i(vin_cm)

* Q, working modes and then the common mode
* The common-mode Q is printed for information. With the resistance set for the
* differential mode, a coupled pair's common-mode Q is 10 (1 - k) / (1 + k).
let q_choke_dm = imag(z_choke) / real(z_choke)
let q_out_primary_dm = imag(z_out_primary) / real(z_out_primary)
let q_out_secondary = imag(z_out_secondary) / real(z_out_secondary)
let q_in_primary = imag(z_in_primary) / real(z_in_primary)
let q_in_secondary_dm = imag(z_in_secondary) / real(z_in_secondary)
let q_choke_cm = imag(z_choke_cm) / real(z_choke_cm)
let q_out_primary_cm = imag(z_out_cm) / real(z_out_cm)
let q_in_secondary_cm = imag(z_in_cm) / real(z_in_cm)

* output balun loss, power into the primary over power into 50 ohm
let p_primary = real(v(load_p)) * real(-i(vload_p)) + imag(v(load_p)) * imag(-i(vload_p)) + real(v(load_n)) * real(-i(vload_n)) + imag(v(load_n)) * imag(-i(vload_n))
let p_ant = mag(v(load_ant))^2 / 50
let out_balun_il_db = 10 * log10(p_primary / p_ant)
let out_balun_zin_re_ohm = real(z_load)
let out_balun_zin_im_ohm = imag(z_load)
let out_balun_rp_ohm = 1 / real(1 / z_load)
let out_balun_lp_nh = -1e9 / (2 * pi * 2.44e9 * imag(1 / z_load))

echo "working mode at 2.44 GHz"
echo "  q_choke_dm = $&q_choke_dm"
echo "  q_out_primary_dm = $&q_out_primary_dm"
echo "  q_out_secondary = $&q_out_secondary"
echo "  q_in_primary = $&q_in_primary"
echo "  q_in_secondary_dm = $&q_in_secondary_dm"
echo "common mode at 2.44 GHz"
echo "  q_choke_cm = $&q_choke_cm"
echo "  q_out_primary_cm = $&q_out_primary_cm"
echo "  q_in_secondary_cm = $&q_in_secondary_cm"
echo "output balun into 50 ohm at 2.44 GHz"
echo "  out_balun_il_db = $&out_balun_il_db"
echo "  out_balun_zin_re_ohm = $&out_balun_zin_re_ohm"
echo "  out_balun_zin_im_ohm = $&out_balun_zin_im_ohm"
echo "  out_balun_rp_ohm = $&out_balun_rp_ohm (in parallel with out_balun_lp_nh)"
echo "  out_balun_lp_nh = $&out_balun_lp_nh"

ac lin 1 4.8e9 4.8e9
let z_trap = -v(trap) / i(vtrap)
let q_trap_cm = imag(z_trap) / real(z_trap)
echo "gate trap at 4.8 GHz"
echo "  q_trap_cm = $&q_trap_cm"
.endc
.end
