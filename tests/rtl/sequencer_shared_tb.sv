// Self-checking testbench of the shared column's sequencer against a frame-position model.
`timescale 1ns / 1ps

module sequencer_shared_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        gain10 = 1'b0;
  logic        bin = 1'b0;
  logic [31:0] frame_cycles = 32'd1000;

  logic [9:0]  sel, rst_pix;
  logic        sel_ref, rst_ref, az, gain, sample, valid;
  logic [39:0] tx;
  logic [3:0]  tx_ref;
  logic [3:0]  pixel;
  logic [1:0]  photodiode;

  sequencer_shared dut (.*);

  always #50 clk = ~clk;

  int failures = 0;
  int unknowns = 0;
  int cycles = 0;

  // MODEL
  // pos is the position of the present cycle: -100 to -1 in the lead-in,
  // 0 to read_length - 1 in the slots and read_length up to length - 1 in the idle.
  localparam int LEAD = 100;
  localparam int FULL_READ = 1000;
  localparam int BINNED_READ = 250;
  localparam int FULL_IDLE_MIN = 76;

  bit          running = 0;
  bit          stop_request = 0;
  bit          primed = 0;
  bit          m_binned = 0;
  bit          flushing = 0;     // first frame after a change of mode
  int          pos = 0;
  int          length = FULL_READ;
  int          read_length = FULL_READ;
  int          frame_start_cycle = 0;
  int          flush_frames = 0;
  logic [1:0]  enable_delay = 2'b00;
  logic [1:0]  reset_delay = 2'b00;
  logic [9:0]  m_sel = '0;
  logic        m_gain = 0, m_valid = 0;

  function automatic int frame_length(logic [31:0] cycles_in, bit binned);
    if (binned) return cycles_in > BINNED_READ ? int'(cycles_in) : BINNED_READ;
    if (cycles_in <= FULL_READ) return FULL_READ;
    if (cycles_in < FULL_READ + FULL_IDLE_MIN) return FULL_READ + FULL_IDLE_MIN;
    return int'(cycles_in);
  endfunction

  // release lead of a reference photodiode, cycles from its release to its transfer
  function automatic int release_lead(bit binned);
    return binned ? 5 : 80;
  endfunction

  // position of the first transfer of photodiode x in a frame
  function automatic int first_transfer(int x, bit binned);
    return (binned ? 0 : 25 * x) + 1;
  endfunction

  task automatic start_frame();
    flushing = bin != m_binned;
    flush_frames += flushing;
    m_valid  = primed && !flushing;
    m_binned = bin;
    read_length = bin ? BINNED_READ : FULL_READ;
    length   = frame_length(frame_cycles, bin);
    m_gain   = gain10;
    pos      = 0;
    frame_start_cycle = cycles + 1;
  endtask

  task automatic stop();
    running = 0;
    primed  = 0;
    m_gain  = 0;
    m_valid = 0;
  endtask

  logic       en;
  logic [9:0] previous_sel;
  int         model_pixel;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_delay  = 2'b00;
      enable_delay = 2'b00;
      stop();
      m_binned = 0;
      m_sel = '0;
    end else if (!reset_delay[1]) begin
      reset_delay = {reset_delay[0], 1'b1};
      enable_delay = {enable_delay[0], enable};
    end else begin
      en = enable_delay[1];
      enable_delay = {enable_delay[0], enable};
      previous_sel = m_sel;

      if (!running) begin
        if (en) begin
          running = 1;
          stop_request = 0;
          pos = -LEAD;
          m_binned = bin;
          read_length = bin ? BINNED_READ : FULL_READ;
        end
      end else begin
        stop_request |= !en;
        if (pos < 0 || pos >= read_length) begin
          if (stop_request) stop();
          else if (pos == -1 || pos == length - 1) start_frame();
          else pos++;
        end else if (pos == read_length - 1) begin
          primed = 1;
          if (stop_request) stop();
          else if (length == read_length) start_frame();
          else pos++;
        end else begin
          pos++;
        end
      end

      model_pixel = m_binned ? pos / 25 : pos / 100;
      if (!running)                 m_sel = '0;
      else if (pos < 0)             m_sel = 10'b1;
      else if (pos >= read_length)  m_sel = pos == read_length ? previous_sel | 10'b1 : 10'b1;
      else if (pos % 25 == 0)       m_sel = previous_sel | (10'b1 << model_pixel);
      else                          m_sel = 10'b1 << model_pixel;
    end
  end

  // CHECKS
  task automatic fail(string message);
    failures++;
    if (failures <= 20) $display("FAIL cycle %0d pos %0d: %s", cycles, pos, message);
  endtask

  task automatic expect_bits(string name, logic [63:0] got, logic [63:0] want);
    if (got !== want) fail($sformatf("%s = %h, expected %h", name, got, want));
  endtask

  // Icarus 13 gives $isunknown = 1 for any concatenation wider than 64 bits, so tx is tested apart.
  function automatic bit outputs_unknown();
    return $isunknown(tx)
        || $isunknown({sel, rst_pix, sel_ref, rst_ref, tx_ref, az, gain, sample, pixel, photodiode, valid});
  endfunction

  int          s, c, k, x, next_start;
  bit          reading;
  logic [9:0]  e_rst_pix;
  logic [39:0] e_tx;
  logic [3:0]  e_tx_ref;
  logic        e_rst_ref, e_az, e_sample;
  logic [3:0]  e_pixel;
  logic [1:0]  e_photodiode;

  always @(negedge clk) begin
    cycles++;

    if (outputs_unknown()) unknowns++;

    reading = running && pos >= 0 && pos < read_length;
    s = pos / 25;
    c = pos % 25;
    k = m_binned ? s : s / 4;
    x = m_binned ? 0 : s % 4;

    e_rst_pix    = '1;
    e_rst_ref    = 1;
    e_tx         = '0;
    e_tx_ref     = running ? 4'h0 : 4'hf;
    e_az         = 1;
    e_sample     = 0;
    e_pixel      = '0;
    e_photodiode = '0;

    if (reading) begin
      if (c < 4) begin
        e_rst_pix = ~(10'b1 << k);
        e_rst_ref = 0;
      end
      if (c >= 1 && c <= 20) begin
        e_tx     = m_binned ? 40'hf << (4 * k) : 40'b1 << s;
        e_tx_ref = m_binned ? 4'hf : 4'b1 << x;
      end
      e_az         = c < 3 || c > 21;
      e_sample     = c == 20;
      e_pixel      = k;
      e_photodiode = x;
    end

    // held at VRST from cycle 21 of the last slot up to its release
    if (running && (pos < 0 || pos >= read_length - 4)) begin
      next_start = pos < 0 ? 0 : length;
      for (int d = 0; d < 4; d++)
        if (pos < next_start + first_transfer(d, m_binned) - release_lead(m_binned)) e_tx_ref[d] = 1;
    end

    expect_bits("sel", sel, m_sel);
    expect_bits("rst_pix", rst_pix, e_rst_pix);
    expect_bits("sel_ref", sel_ref, running);
    expect_bits("rst_ref", rst_ref, e_rst_ref);
    expect_bits("tx", tx, e_tx);
    expect_bits("tx_ref", tx_ref, e_tx_ref);
    expect_bits("az", az, e_az);
    expect_bits("gain", gain, m_gain);
    expect_bits("sample", sample, e_sample);
    expect_bits("pixel", pixel, e_pixel);
    expect_bits("photodiode", photodiode, e_photodiode);
    expect_bits("valid", valid, m_valid);
  end

  // REFERENCE RELEASE
  // Measured on the outputs alone. A transfer is a rise of tx_ref[x] while
  // rst_ref is low, and a release is its fall. Every release follows a cycle
  // with rst_ref high, so the photodiode leaves at VRST, and every transfer
  // follows its release by the mode's lead. Only the first transfers of a flush
  // frame after a change of mode were released on the old mode's schedule.
  int   released_at[4] = '{0, 0, 0, 0};
  int   release_checks = 0;
  logic [3:0] tx_ref_before = 4'hf;
  logic       rst_ref_before = 1;

  always @(negedge clk) begin
    for (int d = 0; d < 4; d++) begin
      if (tx_ref_before[d] && !tx_ref[d]) begin
        released_at[d] = cycles;
        if (!rst_ref_before) fail($sformatf("tx_ref[%0d] released with the reference reset off", d));
      end
      if (!tx_ref_before[d] && tx_ref[d] && !rst_ref && running) begin
        if (!(flushing && released_at[d] < frame_start_cycle)) begin
          release_checks++;
          if (cycles - released_at[d] != release_lead(m_binned))
            fail($sformatf("tx_ref[%0d] transfers %0d cycles after its release, expected %0d",
                           d, cycles - released_at[d], release_lead(m_binned)));
        end
      end
    end
    tx_ref_before  = tx_ref;
    rst_ref_before = rst_ref;
  end

  // SHARED NODES AND TRANSFER LINES
  // sn floats only in the first four cycles of its own pixel's read, and the
  // reference transfers exactly the photodiodes that the signal transfers.
  int floating[10];

  always @(negedge clk) begin
    for (int p = 0; p < 10; p++) begin
      floating[p] = rst_pix[p] ? 0 : floating[p] + 1;
      if (!rst_pix[p] && !(sel_ref && sel[p] && pixel == p && floating[p] <= 4))
        fail($sformatf("rst_pix[%0d] low outside the start of its read", p));
    end

    if ((tx != 0 || !rst_ref) && tx_ref !== tx[4 * pixel +: 4])
      fail($sformatf("tx_ref = %b out of step with tx = %h", tx_ref, tx));
    if ((tx & ~(40'hf << (4 * pixel))) != 0)
      fail($sformatf("tx = %h transfers outside pixel %0d", tx, pixel));

    // never a floating column, never more than two pixels on it
    if (sel_ref && (sel == 0 || $countones(sel) > 2)) fail($sformatf("sel = %b", sel));
  end

  // STIMULUS
  task automatic wait_cycles(int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic wait_frames(int n);
    repeat (n) begin
      @(negedge clk);
      while (!(running && pos == 0)) @(negedge clk);
    end
  endtask

  task automatic expect_stopped_outputs(string when);
    expect_bits({when, " sel"}, sel, 0);
    expect_bits({when, " rst_pix"}, rst_pix, 10'h3ff);
    expect_bits({when, " tx"}, tx, 0);
    expect_bits({when, " tx_ref"}, tx_ref, 4'hf);
    expect_bits({when, " others"}, {sel_ref, rst_ref, az, gain, sample, pixel, photodiode, valid},
                12'b011000000000);
  endtask

  int full_lengths[]   = '{1001, 1075, 1076, 1077, 1079, 1080, 1104, 1105, 1130, 1500, 0};
  int binned_lengths[] = '{251, 253, 254, 255, 256, 260, 283, 100, 0, 400};
  int expected_flushes = 0;

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("build/rtl/sequencer_shared_tb.vcd");
      $dumpvars(0, sequencer_shared_tb);
    end

    // reset before the first clock edge, so that every output must come from the reset alone
    enable = 1;
    gain10 = 1;
    #10 rst_n = 0;
    #1 if (outputs_unknown()) unknowns++;
    expect_stopped_outputs("reset at power-up");
    wait_cycles(3);
    expect_stopped_outputs("in reset");
    @(negedge clk) rst_n = 1;

    // full mode, back-to-back frames, then idles of several lengths
    wait_frames(3);
    gain10 = 0;
    foreach (full_lengths[i]) begin
      frame_cycles = full_lengths[i];
      wait_frames(2);
    end

    // full to binned inside the slots and inside the idle
    frame_cycles = 1200;
    wait_frames(1);
    wait_cycles(500);
    bin = 1;
    expected_flushes++;
    foreach (binned_lengths[i]) begin
      frame_cycles = binned_lengths[i];
      wait_frames(2);
    end
    frame_cycles = 300;
    wait_frames(1);
    wait_cycles(260);
    bin = 0;
    expected_flushes++;
    wait_frames(3);
    frame_cycles = 1100;
    wait_frames(1);
    wait_cycles(1050);
    bin = 1;
    expected_flushes++;
    wait_frames(3);

    // binned back to full with back-to-back frames
    frame_cycles = 250;
    wait_frames(1);
    wait_cycles(100);
    bin = 0;
    expected_flushes++;
    wait_frames(3);

    // a change undone within one frame is never taken
    wait_cycles(200);
    bin = 1;
    wait_cycles(300);
    bin = 0;
    wait_frames(2);

    // disable inside a frame, restart binned: the lead-in releases for binned
    frame_cycles = 1100;
    wait_cycles(100);
    enable = 0;
    wait_cycles(1100);
    expect_stopped_outputs("stopped");
    bin = 1;
    enable = 1;
    frame_cycles = 260;
    wait_frames(3);

    // a one-cycle enable drop stops at the end of the frame, restart in full mode
    enable = 0;
    wait_cycles(1);
    enable = 1;
    bin = 0;
    frame_cycles = 1000;
    wait_frames(3);

    // disable inside the idle stops at once
    frame_cycles = 1200;
    wait_frames(1);
    wait_cycles(1100);
    enable = 0;
    wait_cycles(20);
    expect_stopped_outputs("stopped in the idle");
    enable = 1;
    wait_frames(2);

    // asynchronous reset inside a frame
    wait_cycles(333);
    @(posedge clk) #7 rst_n = 0;
    #1 expect_stopped_outputs("reset asserted");
    wait_cycles(2);
    rst_n = 1;
    wait_frames(3);

    if (flush_frames != expected_flushes)
      fail($sformatf("%0d flush frames after changes of mode, expected %0d", flush_frames, expected_flushes));
    if (release_checks < 1000) fail($sformatf("only %0d transfers checked for their release", release_checks));

    $display("cycles = %0d", cycles);
    $display("release_checks = %0d", release_checks);
    $display("flush_frames = %0d", flush_frames);
    $display("unknown_outputs = %0d", unknowns);
    $display("bench_failures = %0d", failures);

    $finish;
  end

endmodule
