* peakrange-pa model fit: the model's own power sweep, as benches/sweep.sp drives the transistors
.include drive.spice
$MODEL_CARD

* The model stands for the packaged PA at its board pins, so no package here.
Vpa vdd_pa_board 0 $VDD
Vdrv vdd_driver_board 0 $VDD_DRIVER
Vrange range_hi_board 0 $VDD_DRIVER
Rrange range_hi_board 0 1meg

Bsource source 0 v = v(envelope)*sin(2*3.14159265358979*2.4e9*time)
Rsource source tx_board 50
Rload ant_board 0 50

Npa tx_board ant_board vdd_pa_board vdd_driver_board 0 peakrange_model

.save v(envelope) v(source) v(tx_board) v(ant_board) v(vdd_pa_board) v(vdd_driver_board) v(range_hi_board)
.save i(vpa) i(vdrv) i(vrange)

.control
pre_osdi $OSDI
set num_threads=1
tran 6.5p $STOP_TIME 0 6.5p
set filetype=binary
write model.raw
.endc
.end
