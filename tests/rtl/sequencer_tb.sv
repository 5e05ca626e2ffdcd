// Self-checking testbench of the sequencer against a frame-position model.
`timescale 1ns / 1ps

module sequencer_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        gain10 = 1'b0;
  logic [31:0] frame_cycles = 32'd250;

  logic [9:0]  sel, rst_pix;
  logic        sel_ref, rst_ref, az, gain, sample, valid;
  logic [3:0]  pixel;

  sequencer dut (.*);

  always #50 clk = ~clk;

  int failures = 0;
  int unknowns = 0;
  int cycles = 0;

  // MODEL
  // pos is the position of the present cycle: -25 to -1 in the lead-in,
  // 0 to 249 in the slots and 250 up to length - 1 in the idle.
  localparam int LEAD = 25;
  bit          running = 0;
  bit          stop_request = 0;
  bit          primed = 0;
  int          pos = 0;
  int          length = 250;
  logic [1:0]  enable_delay = 2'b00;
  logic [1:0]  reset_delay = 2'b00;
  logic [9:0]  m_sel = '0;
  logic        m_gain = 0, m_valid = 0;

  function automatic int frame_length(logic [31:0] cycles_in);
    return cycles_in > 250 ? int'(cycles_in) : 250;
  endfunction

  task automatic start_frame();
    pos    = 0;
    length = frame_length(frame_cycles);
    m_gain = gain10;
    m_valid = primed;
  endtask

  task automatic stop();
    running = 0;
    primed  = 0;
    m_gain  = 0;
    m_valid = 0;
  endtask

  logic       en;
  logic [9:0] previous_sel;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_delay  = 2'b00;
      enable_delay = 2'b00;
      stop();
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
        end
      end else begin
        stop_request |= !en;
        if (pos < 0 || pos >= 250) begin
          if (stop_request) stop();
          else if (pos == -1 || pos == length - 1) start_frame();
          else pos++;
        end else if (pos == 249) begin
          primed = 1;
          if (stop_request) stop();
          else if (length == 250) start_frame();
          else pos++;
        end else begin
          pos++;
        end
      end

      if (!running)                m_sel = '0;
      else if (pos < 0)            m_sel = 10'b1;
      else if (pos >= 250)         m_sel = pos == 250 ? previous_sel | 10'b1 : 10'b1;
      else if (pos % 25 == 0)      m_sel = previous_sel | (10'b1 << (pos / 25));
      else                         m_sel = 10'b1 << (pos / 25);
    end
  end

  // CHECKS
  task automatic expect_bits(string name, logic [31:0] got, logic [31:0] want);
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("FAIL cycle %0d pos %0d: %s = %h, expected %h", cycles, pos, name, got, want);
    end
  endtask

  int ref_low = 0;
  logic az_before = 1;
  int samples_in_frame = 0;

  int         k, c;
  logic [9:0] e_rst_pix;
  logic       e_rst_ref, e_az, e_sample;
  logic [3:0] e_pixel;

  always @(negedge clk) begin
    cycles++;

    if ($isunknown({sel, rst_pix, sel_ref, rst_ref, az, gain, sample, pixel, valid})) unknowns++;

    k = pos / 25;
    c = pos % 25;
    e_rst_pix = '0;
    e_rst_ref = 0;
    e_az      = 1;
    e_sample  = 0;
    e_pixel   = '0;
    if (running && pos < 0) begin
      e_rst_ref = pos < -4;
    end else if (running && pos < 250) begin
      e_rst_pix = c >= 4 && c <= 20 ? 10'b1 << k : '0;
      e_rst_ref = c >= 4 && (k < 9 ? c <= 20 : pos < length - 4);
      e_az      = c < 3 || c > 21;
      e_sample  = c == 20;
      e_pixel   = k;
    end else if (running) begin
      e_rst_ref = pos < length - 4;
    end

    expect_bits("sel", sel, m_sel);
    expect_bits("rst_pix", rst_pix, e_rst_pix);
    expect_bits("sel_ref", sel_ref, running);
    expect_bits("rst_ref", rst_ref, e_rst_ref);
    expect_bits("az", az, e_az);
    expect_bits("gain", gain, m_gain);
    expect_bits("sample", sample, e_sample);
    expect_bits("pixel", pixel, e_pixel);
    expect_bits("valid", valid, m_valid);

    // the reference integrates 7 cycles before every clamp
    if (az_before && !az && ref_low != 7) begin
      failures++;
      $display("FAIL cycle %0d: clamp after %0d cycles of reference integration", cycles, ref_low);
    end
    ref_low   = rst_ref ? 0 : ref_low + 1;
    az_before = az;

    // never a floating column, never more than two pixels on it
    if (sel_ref && (sel == 0 || $countones(sel) > 2)) begin
      failures++;
      $display("FAIL cycle %0d: sel = %b", cycles, sel);
    end
  end

  // STIMULUS
  task automatic wait_cycles(int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic expect_idle_outputs(string when);
    expect_bits({when, " sel"}, sel, 0);
    expect_bits({when, " rst_pix"}, rst_pix, 0);
    expect_bits({when, " others"}, {sel_ref, rst_ref, az, gain, sample, pixel, valid}, 10'b0010000000);
  endtask

  int lengths[] = '{260, 251, 252, 253, 254, 255, 100, 0, 283};

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("build/rtl/sequencer_tb.vcd");
      $dumpvars(0, sequencer_tb);
    end

    // reset state, with enable already high
    enable = 1;
    gain10 = 1;
    wait_cycles(3);
    expect_idle_outputs("in reset");
    @(negedge clk) rst_n = 1;

    // sel_ref rises at the third edge after rst_n rises
    @(posedge clk) #1 expect_bits("sync 1", sel_ref, 0);
    @(posedge clk) #1 expect_bits("sync 2", sel_ref, 0);
    @(posedge clk) #1 expect_bits("lead-in", sel_ref, 1);

    // back-to-back frames, gain changed inside a frame
    wait_cycles(400);
    gain10 = 0;
    wait_cycles(600);

    // idle frames of several lengths, including those shorter than the release lead
    foreach (lengths[i]) begin
      frame_cycles = lengths[i];
      wait_cycles(3 * frame_length(lengths[i]));
    end

    // disable inside a frame: the frame is finished, then a restart with a lead-in
    frame_cycles = 300;
    wait_cycles(100);
    enable = 0;
    wait_cycles(700);
    expect_idle_outputs("stopped");
    enable = 1;
    wait_cycles(1000);

    // a one-cycle enable drop still stops the sequencer at the end of the frame
    enable = 0;
    wait_cycles(1);
    enable = 1;
    wait_cycles(1200);

    // disable inside the idle stops at once
    frame_cycles = 400;
    wait_cycles(800 - (cycles % 400));
    enable = 0;
    wait_cycles(500);
    enable = 1;
    wait_cycles(300);

    // asynchronous reset inside a frame
    @(posedge clk) #7 rst_n = 0;
    #1 expect_idle_outputs("reset asserted");
    wait_cycles(2);
    rst_n = 1;
    wait_cycles(900);

    $display("cycles = %0d", cycles);
    $display("unknown_outputs = %0d", unknowns);
    $display("bench_failures = %0d", failures);

    // Failures end the run normally. They are judged as figures against their rows,
    // and a non-zero exit would leave the run without figures.
    $finish;
  end

endmodule
