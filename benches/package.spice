* package: a bond wire on every pin and a pad on every signal and supply pin
*
* Bond wire: about 1 mm of 25 um gold, 1 nH and 0.2 ohm at 2.4 GHz (skin effect).
* Pad: 80 fF to the chip ground under it. Mutual inductance between wires is left out.

.subckt bond chip board
L1 board mid 1n
R1 mid chip 0.2
.ends bond

.subckt package tx ant vdd_pa vdd_driver iref range_hi gnd_pa gnd
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board
Xtx tx tx_board bond
Cpad_tx tx gnd 80f
Xant ant ant_board bond
Cpad_ant ant gnd_pa 80f
Xvdd_pa vdd_pa vdd_pa_board bond
Cpad_vdd_pa vdd_pa gnd_pa 80f
Xvdd_driver vdd_driver vdd_driver_board bond
Cpad_vdd_driver vdd_driver gnd 80f
Xiref iref iref_board bond
Cpad_iref iref gnd 80f
Xrange range_hi range_hi_board bond
Cpad_range range_hi gnd 80f

* three ground pads for the power stage, two for the rest
Xgnd_pa1 gnd_pa 0 bond
Xgnd_pa2 gnd_pa 0 bond
Xgnd_pa3 gnd_pa 0 bond
Xgnd1 gnd 0 bond
Xgnd2 gnd 0 bond
.ends package
