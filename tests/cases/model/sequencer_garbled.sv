// Slot events with the clamp cycle written as a name, for the window test.
module sequencer;
  localparam int SLOT_CYCLES = 25;
  localparam int CLAMP     = AZ_FALL;
  localparam int RESET_OFF = 21;
endmodule
