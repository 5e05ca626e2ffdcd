ductreadout shared channel with its sequencer, binned: a flush frame, then a 10x frame
* LIGHT
* Up to 0.77 of 10x full scale for pixel 9 over the 23.0 us window
.param light=0.153n

* SEQUENCE
* The sequencer's lead-in of 100 cycles, a flush frame and a 10x frame, over which power is taken.
* A run of three frames would take over 15 minutes, so the 1x frame has a run of its own.
.param frame_cycles=250 binned=1 t_gain=1 t_stop=62u power_from=37u power_to=61u

.include readout_shared.inc
.end
