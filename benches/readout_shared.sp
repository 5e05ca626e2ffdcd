ductreadout shared channel with its sequencer, binned: a flush frame, then a 10x and a 1x frame
* LIGHT
* Up to 0.77 of 10x full scale for pixel 9 over the 23.0 us window
.param light=0.153n

* SEQUENCE
* The sequencer's lead-in of 100 cycles, a flush frame, a 10x and a 1x frame. gain10 falls inside the
* 10x frame, and power is taken over the 10x frame.
.param frame_cycles=250 binned=1 t_gain=50u t_stop=87u power_from=37u power_to=61u

.include readout_shared.inc
.end
