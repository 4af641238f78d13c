* peakrange-pa: the core with its input and output baluns
*
* The output balun's secondary returns through a pad of its own, gnd_ant. Returned
* on gnd_pa, its current bounced the power-stage ground, which reached the input
* through vss and made the PA oscillate near 2.8 GHz. The input balun's primary returns
* on gnd_tx, two pads either side of tx, so that ties from gnd_ant to the other grounds
* (substrate, seal ring, ESD) don't close the same loop.

.subckt peakrange_pa tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
Xinput tx in_p in_n vss gnd_tx input_balun
Xcore in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss peakrange_core
Xoutput drain_p drain_n vdd_pa ant gnd_ant output_balun
.ends peakrange_pa

.subckt peakrange_pa_nolin tx ant vdd_pa vdd_driver iref range_hi gnd_pa vss gnd_ant gnd_tx
Xinput tx in_p in_n vss gnd_tx input_balun
Xcore in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa vss peakrange_core_nolin
Xoutput drain_p drain_n vdd_pa ant gnd_ant output_balun
.ends peakrange_pa_nolin
