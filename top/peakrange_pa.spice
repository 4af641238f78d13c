* peakrange-pa: the core with its input and output baluns

.subckt peakrange_pa tx ant vdd_pa vdd_driver iref range_hi gnd_pa gnd
Xinput tx in_p in_n gnd input_balun
Xcore in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa gnd peakrange_core
Xoutput drain_p drain_n vdd_pa ant gnd_pa output_balun
.ends peakrange_pa

.subckt peakrange_pa_nolin tx ant vdd_pa vdd_driver iref range_hi gnd_pa gnd
Xinput tx in_p in_n gnd input_balun
Xcore in_p in_n drain_p drain_n vdd_pa vdd_driver iref range_hi gnd_pa gnd peakrange_core_nolin
Xoutput drain_p drain_n vdd_pa ant gnd_pa output_balun
.ends peakrange_pa_nolin
