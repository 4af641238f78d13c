* peakrange-pa two-port stability, 0.1 to 10 GHz, with the package
.include $ROOT/top/passives.spice
.include $ROOT/top/power_stage.spice
.include $ROOT/top/peakrange_core.spice
.include $ROOT/benches/package.spice

.param common=0 local=0 tie_pa=0 tie_vss=0 tie_tx=0 rtie_tx=1e12

* supplies, reference and range pin
Vpa vdd_pa_board 0 {vdd}
Vdrv vdd_driver_board 0 {vdd_driver}
Iref vdd_driver_board iref_board 50u
Vrange range_hi_board 0 {range_hi*vdd_driver}

* the PA, built from its parts so the power-stage gates are reachable
Xinput tx in_p in_n vss gnd_tx input_balun
Xamp in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss gate_p gate_n vlin
+ peakrange_amp
Xlinearizer gate_p gate_n vlin linearizer
Xoutput drain_p drain_n vdd_pa ant gnd_ant output_balun
Xpackage tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board package

* ground ties for the tie cases
* Substrate, seal ring and ESD diodes will tie gnd_ant to the other grounds. 1 pF gave a
* lower K than 20 ohm to either ground while the input balun's primary returned on vss.
Ctie_pa gnd_ant gnd_pa {tie_pa}
Ctie_vss gnd_ant vss {tie_vss}

* gnd_tx ties to vss through the substrate
* The pad shield and ESD diodes reach the substrate, which reaches vss through the vss
* taps. 1 ohm is the kit's ptap1 resistance of a 1 um wide tap ring round the two gnd_tx
* pads (328 um long).
Ctie_tx gnd_tx tie_tx_c {tie_tx}
Rsub_c tie_tx_c vss 1
Rtie_tx gnd_tx tie_tx_r {rtie_tx}
Rsub_r tie_tx_r vss 1

* differential ports, tx and ant on the board
V1 tx_board 0 dc 0 ac 1 portnum 1 z0 50
V2 ant_board 0 dc 0 ac 1 portnum 2 z0 50

* common-mode ports on the power-stage gate and drain pairs
* Ideal mode splitters: the port sees the pair's mean voltage and its current
* divides equally between the two pins. With their gain at 0 they short the port and
* inject nothing, which leaves the differential two-port as it is. The 1 F blocks keep
* the port's 50 ohm off the pairs' bias, which otherwise pulls the gates to 0 V.
* Ports 3 and 4 take the pairs against the board, so the gnd_pa wires sit in both ports.
* Ports 5 and 6 take them against gnd_pa, the stage's own source node.
V3 cm_gate_port 0 dc 0 ac 1 portnum 3 z0 50
Cblock3 cm_gate_port cm_gate 1
Vsense3 cm_gate cm_gate_e 0
E3p cm_gate_e cm_gate_m gate_p 0 {0.5*common}
E3n cm_gate_m 0 gate_n 0 {0.5*common}
F3p 0 gate_p Vsense3 {0.5*common}
F3n 0 gate_n Vsense3 {0.5*common}
V4 cm_drain_port 0 dc 0 ac 1 portnum 4 z0 50
Cblock4 cm_drain_port cm_drain 1
Vsense4 cm_drain cm_drain_e 0
E4p cm_drain_e cm_drain_m drain_p 0 {0.5*common}
E4n cm_drain_m 0 drain_n 0 {0.5*common}
F4p 0 drain_p Vsense4 {0.5*common}
F4n 0 drain_n Vsense4 {0.5*common}

V5 local_gate_port 0 dc 0 ac 1 portnum 5 z0 50
Cblock5 local_gate_port local_gate 1
Vsense5 local_gate local_gate_e 0
E5p local_gate_e local_gate_m gate_p gnd_pa {0.5*local}
E5n local_gate_m 0 gate_n gnd_pa {0.5*local}
F5p gnd_pa gate_p Vsense5 {0.5*local}
F5n gnd_pa gate_n Vsense5 {0.5*local}
V6 local_drain_port 0 dc 0 ac 1 portnum 6 z0 50
Cblock6 local_drain_port local_drain 1
Vsense6 local_drain local_drain_e 0
E6p local_drain_e local_drain_m drain_p gnd_pa {0.5*local}
E6n local_drain_m 0 drain_n gnd_pa {0.5*local}
F6p gnd_pa drain_p Vsense6 {0.5*local}
F6n gnd_pa drain_n Vsense6 {0.5*local}

.control
set num_threads=1
set filetype=binary
sp lin 991 0.1G 10G
write stability_dm.raw
sp lin 85 2.4G 2.4835G
write stability_band.raw
alterparam common=1
reset
sp lin 991 0.1G 10G
write stability_cm.raw
alterparam common=0
alterparam local=1
reset
sp lin 991 0.1G 10G
write stability_cml.raw
alterparam local=0

* gnd_ant ties
alterparam tie_pa=1p
reset
sp lin 991 0.1G 10G
write stability_tie_pa_dm.raw
sp lin 85 2.4G 2.4835G
write stability_tie_pa_band.raw
alterparam common=1
reset
sp lin 991 0.1G 10G
write stability_tie_pa_cm.raw
alterparam common=0
alterparam local=1
reset
sp lin 991 0.1G 10G
write stability_tie_pa_cml.raw
alterparam local=0
alterparam tie_pa=0
alterparam tie_vss=1p
reset
sp lin 991 0.1G 10G
write stability_tie_vss_dm.raw
sp lin 85 2.4G 2.4835G
write stability_tie_vss_band.raw
alterparam common=1
reset
sp lin 991 0.1G 10G
write stability_tie_vss_cm.raw
alterparam common=0
alterparam local=1
reset
sp lin 991 0.1G 10G
write stability_tie_vss_cml.raw
alterparam local=0

* gnd_tx ties, with gnd_ant still tied to vss
alterparam tie_tx=0.5p
reset
sp lin 991 0.1G 10G
write stability_tie_tx_c_dm.raw
sp lin 85 2.4G 2.4835G
write stability_tie_tx_c_band.raw
alterparam common=1
reset
sp lin 991 0.1G 10G
write stability_tie_tx_c_cm.raw
alterparam common=0
alterparam local=1
reset
sp lin 991 0.1G 10G
write stability_tie_tx_c_cml.raw
alterparam local=0
alterparam tie_tx=0
alterparam rtie_tx=100
reset
sp lin 991 0.1G 10G
write stability_tie_tx_r_dm.raw
sp lin 85 2.4G 2.4835G
write stability_tie_tx_r_band.raw
alterparam common=1
reset
sp lin 991 0.1G 10G
write stability_tie_tx_r_cm.raw
alterparam common=0
alterparam local=1
reset
sp lin 991 0.1G 10G
write stability_tie_tx_r_cml.raw
alterparam local=0
.endc
.end
