* package: a bond wire on every pin and a pad on every signal and supply pin
*
* Bond wire: about 1 mm of 25 um gold, 1 nH and 0.2 ohm at 2.4 GHz (skin effect).
* Pad: 80 fF to the chip ground under it. Mutual inductance between wires is left out.
* The tx pad sits on a shield tied to gnd_tx, since its capacitance to vss also coupled
* the vss bounce into the input.

.subckt bond chip board
L1 board mid 1n
R1 mid chip 0.2
.ends bond

.subckt package tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
+ tx_board ant_board vdd_pa_board vdd_driver_board iref_board range_hi_board
Xtx tx tx_board bond
Cpad_tx tx gnd_tx 80f
Xant ant ant_board bond
Cpad_ant ant gnd_ant 80f
Xvdd_pa vdd_pa vdd_pa_board bond
Cpad_vdd_pa vdd_pa gnd_pa 80f
Xvdd_driver vdd_driver vdd_driver_board bond
Cpad_vdd_driver vdd_driver vss 80f
Xiref iref iref_board bond
Cpad_iref iref vss 80f
Xrange range_hi range_hi_board bond
Cpad_range range_hi vss 80f

* three ground pads for the power stage, one for the output balun's secondary, two for the
* input balun's primary (one each side of tx), two for the rest
Xgnd_pa1 gnd_pa 0 bond
Xgnd_pa2 gnd_pa 0 bond
Xgnd_pa3 gnd_pa 0 bond
Xgnd_ant gnd_ant 0 bond
Xgnd_tx1 gnd_tx 0 bond
Xgnd_tx2 gnd_tx 0 bond
Xgnd1 vss 0 bond
Xgnd2 vss 0 bond
.ends package
