ductreadout shared channel with its sequencer, full mode: a flush frame, then a 10x frame
* LIGHT
* Up to 0.87 of 10x full scale for photodiode d of pixel 9 over the 98.0 us window
.param light=0.0311n

* SEQUENCE
* The sequencer's lead-in of 100 cycles, a flush frame and a 10x frame of 1000 cycles
.param frame_cycles=1000 binned=0 t_gain=1 t_stop=212u power_from=112u power_to=210u

.include readout_shared.inc
.end
