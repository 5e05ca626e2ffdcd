// Shared column's sequencer with one input and four output vectors, for d_cosim in ngspice.
`timescale 1ns / 1ps

// d_cosim hands the first node of each bracketed list to the most significant
// bit of the first port, and the output ports follow one another in the order
// below. The Icarus interface carries at most 32 bits a port, so the outputs
// are split into four ports, and only frame_cycles[26:0] pass (frames up to
// 13.4 s at 10 MHz).
//
//   din[31:5]     frame_cycles[26:0]
//   din[4]        bin
//   din[3]        gain10
//   din[2]        enable
//   din[1]        rst_n
//   din[0]        clk
//
//   dout[29]      valid
//   dout[28:25]   pixel[3:0]
//   dout[24]      sample
//   dout[23]      gain
//   dout[22]      az
//   dout[21]      rst_ref
//   dout[20]      sel_ref
//   dout[19:10]   rst_pix[9:0]
//   dout[9:0]     sel[9:0]
//
//   dref[5:4]     photodiode[1:0]
//   dref[3:0]     tx_ref[3:0]
//
//   dtx_high[19:0] tx[39:20], pixels 5 to 9
//   dtx_low[19:0]  tx[19:0], pixels 0 to 4
module sequencer_shared_cosim (
    input  logic [31:0] din,
    output logic [29:0] dout,
    output logic [5:0]  dref,
    output logic [19:0] dtx_high,
    output logic [19:0] dtx_low
);

  logic [9:0]  sel, rst_pix;
  logic        sel_ref, rst_ref, az, gain, sample, valid;
  logic [39:0] tx;
  logic [3:0]  tx_ref;
  logic [3:0]  pixel;
  logic [1:0]  photodiode;

  sequencer_shared core (
      .clk         (din[0]),
      .rst_n       (din[1]),
      .enable      (din[2]),
      .gain10      (din[3]),
      .bin         (din[4]),
      .frame_cycles({5'd0, din[31:5]}),
      .sel         (sel),
      .rst_pix     (rst_pix),
      .sel_ref     (sel_ref),
      .rst_ref     (rst_ref),
      .tx          (tx),
      .tx_ref      (tx_ref),
      .az          (az),
      .gain        (gain),
      .sample      (sample),
      .pixel       (pixel),
      .photodiode  (photodiode),
      .valid       (valid)
  );

  assign dout     = {valid, pixel, sample, gain, az, rst_ref, sel_ref, rst_pix, sel};
  assign dref     = {photodiode, tx_ref};
  assign dtx_high = tx[39:20];
  assign dtx_low  = tx[19:0];

endmodule
