ductreadout shared channel with its sequencer, binned: a flush frame, then a 1x frame
* LIGHT
* Up to 0.87 of 1x full scale for pixel 9 over the 23.0 us window
.param light=0.515n

* SEQUENCE
* The sequencer's lead-in of 100 cycles, a flush frame and a 1x frame. gain10 is low before the
* sequencer starts.
.param frame_cycles=250 binned=1 t_gain=0.5u t_stop=62u power_from=37u power_to=61u

.include readout_shared.inc
.end
