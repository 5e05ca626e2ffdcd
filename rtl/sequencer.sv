// Read sequencer of the ductreadout channel: select, reset, autozero and sample timing.
`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        gain10,
    input  logic [31:0] frame_cycles,
    output logic [9:0]  sel,
    output logic [9:0]  rst_pix,
    output logic        sel_ref,
    output logic        rst_ref,
    output logic        az,
    output logic        gain,
    output logic        sample,
    output logic [3:0]  pixel,
    output logic        valid
);

  localparam int SLOTS       = 10;
  localparam int SLOT_CYCLES = 25;
  localparam int READ_CYCLES = SLOTS * SLOT_CYCLES;
  localparam int LEAD_CYCLES = 25;

  // SLOT EVENTS
  localparam int CLAMP     = 3;   // az falls
  localparam int RESET_ON  = 4;   // rst_pix and rst_ref rise
  localparam int SAMPLE_AT = 20;
  localparam int RESET_OFF = 21;  // rst_pix and rst_ref fall
  localparam int AZ_ON     = 22;

  // The reference is released this many cycles before a slot starts, so it
  // integrates for REF_LEAD + CLAMP = 7 cycles before every clamp.
  localparam int REF_LEAD = SLOT_CYCLES - RESET_OFF;

  typedef enum logic [1:0] {
    STOPPED = 2'd0,
    READING = 2'd1,
    IDLING  = 2'd2
  } phase_t;

  // RESET AND ENABLE SYNCHRONISERS
  // rst_n asserts at once and is released two clock edges later. The enable
  // synchroniser fills during those two edges, so a sequencer enabled during
  // reset starts on the third edge.
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_sync_n = reset_sync[1];

  logic [1:0] enable_sync;
  logic       enabled;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) enable_sync <= 2'b00;
    else             enable_sync <= {enable_sync[0], enable};

  assign enabled = enable_sync[1];

  // STATE
  phase_t      phase;
  logic [3:0]  slot;
  logic [4:0]  cycle;
  logic [31:0] left;          // idle cycles after this one
  logic [31:0] idle_cycles;   // frame length beyond the ten slots, taken at frame start
  logic        stop_pending;
  logic        primed;        // a whole frame has been read since the start

  phase_t      next_phase;
  logic [3:0]  next_slot;
  logic [4:0]  next_cycle;
  logic [31:0] next_left;
  logic        frame_start;
  logic        frame_done;
  logic        stopping;

  assign stopping   = stop_pending || !enabled;
  assign frame_done = phase == READING && slot == SLOTS - 1 && cycle == SLOT_CYCLES - 1;

  always_comb begin
    next_phase  = phase;
    next_slot   = slot;
    next_cycle  = cycle;
    next_left   = left;
    frame_start = 1'b0;

    case (phase)
      STOPPED:
        if (enabled) begin
          next_phase = IDLING;
          next_left  = LEAD_CYCLES - 1;
        end

      IDLING:
        if (stopping) begin
          next_phase = STOPPED;
        end else if (left == 0) begin
          next_phase  = READING;
          next_slot   = '0;
          next_cycle  = '0;
          frame_start = 1'b1;
        end else begin
          next_left = left - 1;
        end

      READING:
        if (cycle != SLOT_CYCLES - 1) begin
          next_cycle = cycle + 1'b1;
        end else if (slot != SLOTS - 1) begin
          next_slot  = slot + 1'b1;
          next_cycle = '0;
        end else if (stopping) begin
          next_phase = STOPPED;
        end else if (idle_cycles == 0) begin
          next_slot   = '0;
          next_cycle  = '0;
          frame_start = 1'b1;
        end else begin
          next_phase = IDLING;
          next_left  = idle_cycles - 1;
        end

      default:
        next_phase = STOPPED;
    endcase
  end

  // OUTPUT DECODE
  // Outputs are decoded from the next state and registered with it, so every
  // output is a flip-flop that changes on the same edge as the counters.
  logic [9:0] next_sel;
  logic [9:0] next_rst_pix;
  logic       next_rst_ref;
  logic       next_az;
  logic       next_sample;
  logic [9:0] slot_select;
  logic       ref_held;

  assign slot_select = 10'b1 << next_slot;

  // In slot 9 the reference stays reset until REF_LEAD cycles before the next
  // frame, which lies in the slot itself when the idle is shorter than REF_LEAD.
  assign ref_held = next_slot != SLOTS - 1 ? next_cycle < RESET_OFF
                  : idle_cycles >= REF_LEAD || next_cycle < RESET_OFF + idle_cycles[2:0];

  always_comb begin
    next_sel     = '0;
    next_rst_pix = '0;
    next_rst_ref = 1'b0;
    next_az      = 1'b1;
    next_sample  = 1'b0;

    case (next_phase)
      READING: begin
        // make before break: the previous pixel is dropped one cycle later
        next_sel     = next_cycle == 0 ? sel | slot_select : slot_select;
        next_rst_pix = next_cycle >= RESET_ON && next_cycle < RESET_OFF ? slot_select : '0;
        next_rst_ref = next_cycle >= RESET_ON && ref_held;
        next_az      = next_cycle < CLAMP || next_cycle >= AZ_ON;
        next_sample  = next_cycle == SAMPLE_AT;
      end

      IDLING: begin
        next_sel     = phase == READING ? sel | 10'b1 : 10'b1;
        next_rst_ref = next_left >= REF_LEAD;
      end

      default: ;
    endcase
  end

  // REGISTERS
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      phase        <= STOPPED;
      slot         <= '0;
      cycle        <= '0;
      left         <= '0;
      idle_cycles  <= '0;
      stop_pending <= 1'b0;
      primed       <= 1'b0;
      sel          <= '0;
      rst_pix      <= '0;
      sel_ref      <= 1'b0;
      rst_ref      <= 1'b0;
      az           <= 1'b1;
      gain         <= 1'b0;
      sample       <= 1'b0;
      pixel        <= '0;
      valid        <= 1'b0;
    end else begin
      phase        <= next_phase;
      slot         <= next_slot;
      cycle        <= next_cycle;
      left         <= next_left;
      stop_pending <= next_phase != STOPPED && stopping;
      primed       <= next_phase != STOPPED && (primed || frame_done);
      sel          <= next_sel;
      rst_pix      <= next_rst_pix;
      sel_ref      <= next_phase != STOPPED;
      rst_ref      <= next_rst_ref;
      az           <= next_az;
      sample       <= next_sample;
      pixel        <= next_phase == READING ? next_slot : 4'd0;

      if (frame_start) begin
        idle_cycles <= frame_cycles > READ_CYCLES ? frame_cycles - READ_CYCLES : '0;
        gain        <= gain10;
        valid       <= primed || frame_done;
      end else if (next_phase == STOPPED) begin
        gain  <= 1'b0;
        valid <= 1'b0;
      end
    end

endmodule


// Sequencer of the shared column: ten pixels of four photodiodes, read one by one or binned.
module sequencer_shared (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        gain10,
    input  logic        bin,
    input  logic [31:0] frame_cycles,
    output logic [9:0]  sel,
    output logic [9:0]  rst_pix,
    output logic        sel_ref,
    output logic        rst_ref,
    output logic [39:0] tx,
    output logic [3:0]  tx_ref,
    output logic        az,
    output logic        gain,
    output logic        sample,
    output logic [3:0]  pixel,
    output logic [1:0]  photodiode,
    output logic        valid
);

  localparam int PIXELS        = 10;
  localparam int SLOT_CYCLES   = 25;
  localparam int FULL_SLOTS    = 4 * PIXELS;
  localparam int FULL_CYCLES   = FULL_SLOTS * SLOT_CYCLES;
  localparam int BINNED_CYCLES = PIXELS * SLOT_CYCLES;
  localparam int LEAD_CYCLES   = 4 * SLOT_CYCLES;  // room for the 80-cycle release of the reference

  // SLOT EVENTS
  localparam int TRANSFER_ON  = 1;  // tx and tx_ref rise
  localparam int CLAMP        = 3;  // az falls
  localparam int RESET_ON     = 4;  // rst_pix and rst_ref rise
  localparam int SAMPLE_AT    = 20;
  localparam int TRANSFER_OFF = 21;
  localparam int AZ_ON        = 22;

  // REFERENCE RELEASE
  // Cycles from the fall of a reference transfer line to the photodiode's
  // next transfer, the same before every slot of a mode.
  localparam int FULL_RELEASE   = 80;
  localparam int BINNED_RELEASE = 5;

  // Photodiode A of the reference is released 80 cycles before its transfer in
  // slot 0, which for a full-mode idle of 1 to 75 cycles would fall inside the
  // reads of slots 37 to 39. Such an idle is lengthened to 76 cycles, so that
  // every reference hold lies after the last transfer of the frame.
  localparam int FULL_IDLE_MIN = FULL_RELEASE - (SLOT_CYCLES - TRANSFER_OFF);

  typedef enum logic [1:0] {
    STOPPED = 2'd0,
    READING = 2'd1,
    IDLING  = 2'd2
  } phase_t;

  // RESET AND ENABLE SYNCHRONISERS
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign rst_sync_n = reset_sync[1];

  logic [1:0] enable_sync;
  logic       enabled;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) enable_sync <= 2'b00;
    else        enable_sync <= {enable_sync[0], enable};

  assign enabled = enable_sync[1];

  // STATE
  phase_t      phase;
  logic [5:0]  slot;
  logic [4:0]  cycle;
  logic [31:0] left;          // idle cycles after this one
  logic [31:0] idle_cycles;   // frame length beyond the slots, taken at frame start
  logic        stop_pending;
  logic        primed;        // a whole frame has been read since the start
  logic        binned;        // mode of the present frame

  phase_t      next_phase;
  logic [5:0]  next_slot;
  logic [4:0]  next_cycle;
  logic [31:0] next_left;
  logic        next_binned;
  logic [5:0]  last_slot;
  logic        starting;
  logic        frame_start;
  logic        frame_done;
  logic        stopping;

  assign last_slot  = binned ? 6'(PIXELS - 1) : 6'(FULL_SLOTS - 1);
  assign stopping   = stop_pending || !enabled;
  assign frame_done = phase == READING && slot == last_slot && cycle == SLOT_CYCLES - 1;

  always_comb begin
    next_phase  = phase;
    next_slot   = slot;
    next_cycle  = cycle;
    next_left   = left;
    starting    = 1'b0;
    frame_start = 1'b0;

    case (phase)
      STOPPED:
        if (enabled) begin
          next_phase = IDLING;
          next_left  = LEAD_CYCLES - 1;
          starting   = 1'b1;
        end

      IDLING:
        if (stopping) begin
          next_phase = STOPPED;
        end else if (left == 0) begin
          next_phase  = READING;
          next_slot   = '0;
          next_cycle  = '0;
          frame_start = 1'b1;
        end else begin
          next_left = left - 1;
        end

      READING:
        if (cycle != SLOT_CYCLES - 1) begin
          next_cycle = cycle + 1'b1;
        end else if (slot != last_slot) begin
          next_slot  = slot + 1'b1;
          next_cycle = '0;
        end else if (stopping) begin
          next_phase = STOPPED;
        end else if (idle_cycles == 0) begin
          next_slot   = '0;
          next_cycle  = '0;
          frame_start = 1'b1;
        end else begin
          next_phase = IDLING;
          next_left  = idle_cycles - 1;
        end

      default:
        next_phase = STOPPED;
    endcase
  end

  // MODE AND FRAME LENGTH
  // bin is also taken when the lead-in starts, so that the lead-in releases
  // the reference for the mode of the first frame. An idle releases it for the
  // mode of its own frame, so the first slots of a flush frame after a change
  // of mode see the old mode's release lead.
  assign next_binned = starting || frame_start ? bin : binned;

  logic [31:0] next_idle_cycles;

  always_comb
    if (bin)
      next_idle_cycles = frame_cycles > BINNED_CYCLES ? frame_cycles - BINNED_CYCLES : '0;
    else if (frame_cycles <= FULL_CYCLES)
      next_idle_cycles = '0;
    else if (frame_cycles < FULL_CYCLES + FULL_IDLE_MIN)
      next_idle_cycles = FULL_IDLE_MIN;
    else
      next_idle_cycles = frame_cycles - FULL_CYCLES;

  // OUTPUT DECODE
  // Outputs are decoded from the next state and registered with it, so every
  // output is a flip-flop that changes on the same edge as the counters.
  logic [3:0]  next_pixel;
  logic [1:0]  next_photodiode;
  logic [9:0]  pixel_select;
  logic        reading;
  logic        transferring;

  assign next_pixel      = next_binned ? next_slot[3:0] : next_slot[5:2];
  assign next_photodiode = next_binned ? 2'd0 : next_slot[1:0];
  assign pixel_select    = 10'b1 << next_pixel;
  assign reading         = next_phase == READING;
  assign transferring    = reading && next_cycle >= TRANSFER_ON && next_cycle < TRANSFER_OFF;

  logic [9:0]  next_sel;
  logic [9:0]  next_rst_pix;
  logic [39:0] next_tx;

  always_comb begin
    next_sel     = '0;
    next_rst_pix = '1;
    next_tx      = '0;

    case (next_phase)
      READING: begin
        // make before break: the previous pixel is dropped one cycle later
        next_sel = next_cycle == 0 ? sel | pixel_select : pixel_select;
        if (next_cycle < RESET_ON)
          next_rst_pix = ~pixel_select;
        if (transferring)
          next_tx = next_binned ? 40'hf << (4 * next_pixel) : 40'b1 << next_slot;
      end

      IDLING:
        next_sel = phase == READING ? sel | 10'b1 : 10'b1;

      default: ;
    endcase
  end

  // REFERENCE TRANSFER
  // From cycle 21 of the last slot to the next frame start the reference is
  // not read, and each of its photodiodes is held at VRST through its transfer
  // switch until its release. to_start counts the cycles up to that frame
  // start, with the idle saturated, since no release lead exceeds 127.
  logic        resting;
  logic [31:0] to_start;
  logic [7:0]  idle_near;
  logic [3:0]  next_tx_ref;

  assign idle_near = |idle_cycles[31:7] ? 8'd127 : {1'b0, idle_cycles[6:0]};

  always_comb begin
    resting  = 1'b0;
    to_start = '0;

    case (next_phase)
      READING:
        if (next_slot == last_slot && next_cycle >= TRANSFER_OFF) begin
          resting  = 1'b1;
          to_start = 32'(idle_near + 8'(SLOT_CYCLES - next_cycle));
        end

      IDLING: begin
        resting  = 1'b1;
        to_start = next_left + 1;
      end

      default: ;
    endcase
  end

  always_comb
    for (int x = 0; x < 4; x++)
      if (next_phase == STOPPED)
        next_tx_ref[x] = 1'b1;
      else if (transferring)
        next_tx_ref[x] = next_binned || next_photodiode == x;
      else if (resting)
        next_tx_ref[x] = to_start >= (next_binned ? BINNED_RELEASE : FULL_RELEASE - SLOT_CYCLES * x);
      else
        next_tx_ref[x] = 1'b0;

  // REGISTERS
  // While stopped and in reset, every shared node and every reference
  // photodiode is held at VRST.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      phase        <= STOPPED;
      slot         <= '0;
      cycle        <= '0;
      left         <= '0;
      idle_cycles  <= '0;
      stop_pending <= 1'b0;
      primed       <= 1'b0;
      binned       <= 1'b0;
      sel          <= '0;
      rst_pix      <= '1;
      sel_ref      <= 1'b0;
      rst_ref      <= 1'b1;
      tx           <= '0;
      tx_ref       <= '1;
      az           <= 1'b1;
      gain         <= 1'b0;
      sample       <= 1'b0;
      pixel        <= '0;
      photodiode   <= '0;
      valid        <= 1'b0;
    end else begin
      phase        <= next_phase;
      slot         <= next_slot;
      cycle        <= next_cycle;
      left         <= next_left;
      stop_pending <= next_phase != STOPPED && stopping;
      primed       <= next_phase != STOPPED && (primed || frame_done);
      binned       <= next_binned;
      sel          <= next_sel;
      rst_pix      <= next_rst_pix;
      sel_ref      <= next_phase != STOPPED;
      rst_ref      <= !reading || next_cycle >= RESET_ON;
      tx           <= next_tx;
      tx_ref       <= next_tx_ref;
      az           <= !reading || next_cycle < CLAMP || next_cycle >= AZ_ON;
      sample       <= reading && next_cycle == SAMPLE_AT;
      pixel        <= reading ? next_pixel : 4'd0;
      photodiode   <= reading ? next_photodiode : 2'd0;

      // After a change of mode the integration windows still follow the old
      // mode, so the first frame runs as a flush frame with valid low.
      if (frame_start) begin
        idle_cycles <= next_idle_cycles;
        gain        <= gain10;
        valid       <= (primed || frame_done) && bin == binned;
      end else if (next_phase == STOPPED) begin
        gain  <= 1'b0;
        valid <= 1'b0;
      end
    end

endmodule
