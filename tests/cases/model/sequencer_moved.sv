// Slot events moved from the sequencer's own, for the window test.
module sequencer;
  localparam int SLOT_CYCLES = 30;
  localparam int CLAMP     = 5;
  localparam int RESET_OFF = 20;
endmodule
