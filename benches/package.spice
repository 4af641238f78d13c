* package: a bond wire on every pin and a pad on every signal and supply pin
*
* Bond wire: about 1 mm of 25 um gold, 1 nH and 0.2 ohm at 2.4 GHz (skin effect).
* Pad: 80 fF to the chip ground under it. The tx pad sits on a shield tied to gnd_tx,
* since its capacitance to vss also coupled the vss bounce into the input.
*
* Pads sit at a 100 um pitch, the input pins on one edge and the output pins on the
* opposite one. Every pair of wires on an edge couples by Grover's mutual inductance of
* parallel 1 mm filaments at their spacing, against the 1 nH of each wire: k = 0.42, 0.30,
* 0.24, 0.19, 0.17, 0.14 and 0.13 at 1 to 7 pitches. Wires on different edges are left
* uncoupled. tx and ant each sit between their own ground pads (ground, signal, ground),
* so that a current shared by both ground wires induces nearly the same voltage in the
* signal wire.

.subckt package tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board

* input edge: range_hi iref gnd_tx tx gnd_tx vss vdd_driver vss
Lrange range_hi_board wrange 1n
Rrange wrange range_hi 0.2
Liref iref_board wiref 1n
Riref wiref iref 0.2
Lgnd_tx1 0 wgnd_tx1 1n
Rgnd_tx1 wgnd_tx1 gnd_tx 0.2
Ltx tx_board wtx 1n
Rtx wtx tx 0.2
Lgnd_tx2 0 wgnd_tx2 1n
Rgnd_tx2 wgnd_tx2 gnd_tx 0.2
Lvss1 0 wvss1 1n
Rvss1 wvss1 vss 0.2
Lvdd_driver vdd_driver_board wvdd_driver 1n
Rvdd_driver wvdd_driver vdd_driver 0.2
Lvss2 0 wvss2 1n
Rvss2 wvss2 vss 0.2

Krange_iref Lrange Liref 0.42
Kiref_gnd_tx1 Liref Lgnd_tx1 0.42
Kgnd_tx1_tx Lgnd_tx1 Ltx 0.42
Ktx_gnd_tx2 Ltx Lgnd_tx2 0.42
Kgnd_tx2_vss1 Lgnd_tx2 Lvss1 0.42
Kvss1_vdd_driver Lvss1 Lvdd_driver 0.42
Kvdd_driver_vss2 Lvdd_driver Lvss2 0.42
Krange_gnd_tx1 Lrange Lgnd_tx1 0.30
Kiref_tx Liref Ltx 0.30
Kgnd_tx1_gnd_tx2 Lgnd_tx1 Lgnd_tx2 0.30
Ktx_vss1 Ltx Lvss1 0.30
Kgnd_tx2_vdd_driver Lgnd_tx2 Lvdd_driver 0.30
Kvss1_vss2 Lvss1 Lvss2 0.30
Krange_tx Lrange Ltx 0.24
Kiref_gnd_tx2 Liref Lgnd_tx2 0.24
Kgnd_tx1_vss1 Lgnd_tx1 Lvss1 0.24
Ktx_vdd_driver Ltx Lvdd_driver 0.24
Kgnd_tx2_vss2 Lgnd_tx2 Lvss2 0.24
Krange_gnd_tx2 Lrange Lgnd_tx2 0.19
Kiref_vss1 Liref Lvss1 0.19
Kgnd_tx1_vdd_driver Lgnd_tx1 Lvdd_driver 0.19
Ktx_vss2 Ltx Lvss2 0.19
Krange_vss1 Lrange Lvss1 0.17
Kiref_vdd_driver Liref Lvdd_driver 0.17
Kgnd_tx1_vss2 Lgnd_tx1 Lvss2 0.17
Krange_vdd_driver Lrange Lvdd_driver 0.14
Kiref_vss2 Liref Lvss2 0.14
Krange_vss2 Lrange Lvss2 0.13

* output edge: gnd_pa vdd_pa gnd_pa gnd_pa gnd_ant ant gnd_ant
Lgnd_pa1 0 wgnd_pa1 1n
Rgnd_pa1 wgnd_pa1 gnd_pa 0.2
Lvdd_pa vdd_pa_board wvdd_pa 1n
Rvdd_pa wvdd_pa vdd_pa 0.2
Lgnd_pa2 0 wgnd_pa2 1n
Rgnd_pa2 wgnd_pa2 gnd_pa 0.2
Lgnd_pa3 0 wgnd_pa3 1n
Rgnd_pa3 wgnd_pa3 gnd_pa 0.2
Lgnd_ant1 0 wgnd_ant1 1n
Rgnd_ant1 wgnd_ant1 gnd_ant 0.2
Lant ant_board want 1n
Rant want ant 0.2
Lgnd_ant2 0 wgnd_ant2 1n
Rgnd_ant2 wgnd_ant2 gnd_ant 0.2

Kgnd_pa1_vdd_pa Lgnd_pa1 Lvdd_pa 0.42
Kvdd_pa_gnd_pa2 Lvdd_pa Lgnd_pa2 0.42
Kgnd_pa2_gnd_pa3 Lgnd_pa2 Lgnd_pa3 0.42
Kgnd_pa3_gnd_ant1 Lgnd_pa3 Lgnd_ant1 0.42
Kgnd_ant1_ant Lgnd_ant1 Lant 0.42
Kant_gnd_ant2 Lant Lgnd_ant2 0.42
Kgnd_pa1_gnd_pa2 Lgnd_pa1 Lgnd_pa2 0.30
Kvdd_pa_gnd_pa3 Lvdd_pa Lgnd_pa3 0.30
Kgnd_pa2_gnd_ant1 Lgnd_pa2 Lgnd_ant1 0.30
Kgnd_pa3_ant Lgnd_pa3 Lant 0.30
Kgnd_ant1_gnd_ant2 Lgnd_ant1 Lgnd_ant2 0.30
Kgnd_pa1_gnd_pa3 Lgnd_pa1 Lgnd_pa3 0.24
Kvdd_pa_gnd_ant1 Lvdd_pa Lgnd_ant1 0.24
Kgnd_pa2_ant Lgnd_pa2 Lant 0.24
Kgnd_pa3_gnd_ant2 Lgnd_pa3 Lgnd_ant2 0.24
Kgnd_pa1_gnd_ant1 Lgnd_pa1 Lgnd_ant1 0.19
Kvdd_pa_ant Lvdd_pa Lant 0.19
Kgnd_pa2_gnd_ant2 Lgnd_pa2 Lgnd_ant2 0.19
Kgnd_pa1_ant Lgnd_pa1 Lant 0.17
Kvdd_pa_gnd_ant2 Lvdd_pa Lgnd_ant2 0.17
Kgnd_pa1_gnd_ant2 Lgnd_pa1 Lgnd_ant2 0.14

* pads
Cpad_tx tx gnd_tx 80f
Cpad_ant ant gnd_ant 80f
Cpad_vdd_pa vdd_pa gnd_pa 80f
Cpad_vdd_driver vdd_driver vss 80f
Cpad_iref iref vss 80f
Cpad_range range_hi vss 80f
.ends package
