// Self-checking bench of fieref_test against a reference model of the frame protocol, with
// the real-number model of the macro on its outputs: the pad path follows the selects.
`timescale 1ns / 1ps

module fieref_test_tb;

  localparam logic [7:0] KEY = 8'hB5;
  localparam logic [1:0] OFF = 2'b00;
  localparam logic [1:0] VBG = 2'b01;
  localparam logic [1:0] VBE = 2'b10;
  localparam logic [1:0] BOTH = 2'b11;
  localparam real HALF_NS = 50.0;  // 10 MHz TCK
  localparam int RANDOM_STEPS = 3000;

  // PAD PATH
  // The tester's waits after a select and its pass windows at 27 C, as the datasheet's
  // tester procedure gives them. TEST_ERR is the specification's limit on |TEST_OUT - node|.
  localparam real WAIT_VBG_NS = 9000.0;
  localparam real WAIT_VBE_NS = 6000.0;
  localparam real VBG_MIN  = 1.1769;
  localparam real VBG_MAX  = 1.2460;
  localparam real VBE_MIN  = 0.6232;
  localparam real VBE_MAX  = 0.6482;
  localparam real TEST_ERR = 4e-3;

  logic tck;
  logic tdi;
  logic trst_n;
  logic pd;
  logic test_en;
  logic sel_vbg;
  logic sel_vbe;

  int checks = 0;
  int failures = 0;
  int seed = 1;
  int vbg_seen = 0;
  int vbe_seen = 0;

  real  vbg;
  real  vbe1;
  real  test_out;
  logic test_on;

  fieref_test dut (.*);

  fieref_model macro (
    .temp_c(27.0), .vdda(3.3), .pd(pd), .test_en(test_en), .sel_vbg(sel_vbg),
    .sel_vbe(sel_vbe), .vbg(vbg), .vbe1(vbe1), .test_out(test_out), .test_on(test_on)
  );

  // REFERENCE MODEL
  int         model_bits;
  logic [9:0] model_frame;
  bit         model_spoiled;
  bit         model_vbg;
  bit         model_vbe;

  function automatic bit model_run();
    return trst_n === 1'b1 && pd === 1'b0;
  endfunction

  task automatic model_clear();
    model_bits    = 0;
    model_frame   = '0;
    model_spoiled = 0;
    model_vbg     = 0;
    model_vbe     = 0;
  endtask

  task automatic model_edge(input logic data);
    if (!model_run())
      return;
    if (model_vbg || model_vbe) begin
      model_vbg     = 0;
      model_vbe     = 0;
      model_spoiled = 1;
      model_bits    = 0;
    end
    model_frame = {model_frame[8:0], data};
    model_bits++;
    if (model_bits == 10) begin
      if (!model_spoiled && model_frame[9:2] == KEY) begin
        model_vbg = (model_frame[1:0] == VBG);
        model_vbe = (model_frame[1:0] == VBE);
      end
      model_bits    = 0;
      model_spoiled = 0;
    end
  endtask

  // CHECKS
  // Bit by bit: Icarus 13 reads $isunknown of a concatenation as true
  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s (test_en %b sel_vbg %b sel_vbe %b)",
             $realtime, what, test_en, sel_vbg, sel_vbe);
  endtask

  // The pad path is on exactly when a select is, and off at once otherwise
  task automatic expect_outputs(input bit on_vbg, input bit on_vbe, input string what);
    checks++;
    if (sel_vbg !== on_vbg || sel_vbe !== on_vbe || test_en !== (on_vbg | on_vbe))
      fail($sformatf("%s: expected sel_vbg %b sel_vbe %b", what, on_vbg, on_vbe));
    checks++;
    if (test_on !== (on_vbg | on_vbe))
      fail($sformatf("%s: pad path %s", what, (on_vbg | on_vbe) ? "not on" : "not off"));
  endtask

  // After the tester's wait, TEST_OUT reads the selected node within its window
  task automatic expect_reading(input bit on_vbg, input string what);
    real node;
    real low;
    real high;
    #(on_vbg ? WAIT_VBG_NS : WAIT_VBE_NS);
    node = on_vbg ? vbg : vbe1;
    low  = on_vbg ? VBG_MIN : VBE_MIN;
    high = on_vbg ? VBG_MAX : VBE_MAX;
    checks++;
    if (test_on !== 1'b1 || test_out < node - TEST_ERR || test_out > node + TEST_ERR)
      fail($sformatf("%s: TEST_OUT %0.4f V against %s %0.4f V", what, test_out,
                     on_vbg ? "VBG" : "Vbe1", node));
    checks++;
    if (test_out < low || test_out > high)
      fail($sformatf("%s: TEST_OUT %0.4f V outside its window %0.3f to %0.3f V", what,
                     test_out, low, high));
  endtask

  task automatic compare_model(input string what);
    expect_outputs(model_vbg, model_vbe, {what, " (model)"});
  endtask

  // Invariants, sampled just after every output change
  bit watch = 0;

  always @(test_en or sel_vbg or sel_vbe) begin
    #0.1;
    if (watch) begin
      checks++;
      if (unknown(test_en) || unknown(sel_vbg) || unknown(sel_vbe))
        fail("unknown output");
      else if (sel_vbg && sel_vbe)
        fail("both selects on");
      else if (test_en !== (sel_vbg | sel_vbe))
        fail("test_en is not the OR of the selects");
    end
    if (sel_vbg === 1'b1) vbg_seen++;
    if (sel_vbe === 1'b1) vbe_seen++;
  end

  // DRIVERS
  // TDI changes with falling TCK; outputs are checked 2 ns after each rising edge.
  task automatic clock_bit(input logic data);
    tdi = data;
    #(HALF_NS);
    tck = 1'b1;
    model_edge(data);
    #2;
    compare_model("after a TCK edge");
    #(HALF_NS - 2);
    tck = 1'b0;
  endtask

  // Bits first_bit down to last_bit of a frame, MSB (bit 9) first
  task automatic send_range(input logic [9:0] bits, input int first_bit, input int last_bit);
    for (int i = first_bit; i >= last_bit; i--)
      clock_bit(bits[i]);
  endtask

  task automatic send_frame(input logic [7:0] key, input logic [1:0] select);
    send_range({key, select}, 9, 0);
  endtask

  task automatic pulse_trst(input real width_ns);
    #5;
    trst_n = 1'b0;
    model_clear();
    #0.5;
    expect_outputs(0, 0, "TRST_N low");
    #(width_ns - 0.5);
    trst_n = 1'b1;
    #5;
    compare_model("TRST_N released");
  endtask

  task automatic pulse_pd(input real width_ns);
    #5;
    pd = 1'b1;
    model_clear();
    #0.5;
    expect_outputs(0, 0, "PD high");
    #(width_ns - 0.5);
    pd = 1'b0;
    #5;
    compare_model("PD released");
  endtask

  task automatic select(input logic [1:0] target, input string what);
    send_frame(KEY, target);
    expect_outputs(target == VBG, target == VBE, what);
    if (target == VBG || target == VBE)
      expect_reading(target == VBG, what);
  endtask

  // RANDOM SEQUENCES
  task automatic random_step();
    int pick;
    logic [7:0] key;
    pick = $unsigned($random(seed)) % 100;
    key  = KEY;
    if (pick < 35) begin
      send_frame(KEY, $unsigned($random(seed)) % 4);
    end else if (pick < 50) begin
      key[$unsigned($random(seed)) % 8] ^= 1'b1;
      send_frame(key, $unsigned($random(seed)) % 4);
    end else if (pick < 65) begin
      send_frame(KEY, OFF);
    end else if (pick < 75) begin
      clock_bit($random(seed));
    end else if (pick < 82) begin
      send_range($random(seed), $unsigned($random(seed)) % 9, 0);
    end else if (pick < 88) begin
      pulse_trst(5 + $unsigned($random(seed)) % 200);
    end else if (pick < 94) begin
      pulse_pd(5 + $unsigned($random(seed)) % 200);
    end else begin
      pd = 1'b1;
      model_clear();
      send_frame(KEY, $unsigned($random(seed)) % 4);
      pd = 1'b0;
      #5;
      compare_model("PD held over a frame");
    end
  endtask

  // DIRECTED SEQUENCES
  initial begin
    tck    = 1'b0;
    tdi    = 1'b0;
    trst_n = 1'b0;
    pd     = 1'b0;
    model_clear();
    #20;
    expect_outputs(0, 0, "reset");
    trst_n = 1'b1;
    #20;
    watch = 1;
    expect_outputs(0, 0, "reset released");

    // Good key, each select
    send_range({KEY, VBG}, 9, 1);
    expect_outputs(0, 0, "nine bits of a VBG frame");
    clock_bit(VBG[0]);
    expect_outputs(1, 0, "VBG selected");
    clock_bit(KEY[7]);
    expect_outputs(0, 0, "first edge of the off frame");
    send_range({KEY, OFF}, 8, 0);
    expect_outputs(0, 0, "off frame");
    select(VBE, "Vbe1 selected");
    send_frame(KEY, OFF);
    expect_outputs(0, 0, "off frame after Vbe1");
    select(BOTH, "select 11 stays off");
    select(OFF, "select 00 stays off");
    select(VBG, "VBG selected again");
    send_frame(KEY, OFF);

    // Every single-bit-wrong key
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      send_frame(KEY ^ (8'h01 << bit_index), VBG);
      expect_outputs(0, 0, $sformatf("key bit %0d wrong, VBG", bit_index));
      send_frame(KEY ^ (8'h01 << bit_index), VBE);
      expect_outputs(0, 0, $sformatf("key bit %0d wrong, Vbe1", bit_index));
    end
    select(VBG, "good key after wrong keys");

    // Wrong key while selected
    send_frame(8'h35, VBG);
    expect_outputs(0, 0, "wrong key while VBG selected");

    // Select without the off frame between
    select(VBG, "VBG before a direct change");
    send_frame(KEY, VBE);
    expect_outputs(0, 0, "Vbe1 without an off frame");
    select(VBE, "Vbe1 after the spoiled frame");
    send_frame(KEY, VBG);
    expect_outputs(0, 0, "VBG without an off frame");
    select(VBG, "VBG after the spoiled frame");
    send_frame(KEY, VBG);
    expect_outputs(0, 0, "repeated VBG frame");
    select(VBG, "VBG before a stray edge");

    // Stray TCK edges
    clock_bit(1'b1);
    expect_outputs(0, 0, "stray edge while VBG selected");
    pulse_trst(100);
    select(VBE, "Vbe1 after realignment");
    clock_bit(1'b0);
    expect_outputs(0, 0, "stray edge while Vbe1 selected");
    pulse_trst(100);
    send_range({KEY, VBG}, 9, 6);
    clock_bit(1'b0);
    send_range({KEY, VBG}, 5, 0);
    expect_outputs(0, 0, "extra edge inside a frame");
    pulse_trst(100);
    send_range({KEY, VBG}, 9, 6);
    send_range({KEY, VBG}, 4, 0);
    send_frame(KEY, VBG);
    expect_outputs(0, 0, "missing edge in a key");
    pulse_trst(100);
    select(VBG, "VBG after the stray-edge tests");
    pulse_trst(100);

    // TRST_N in the middle of a frame and while selected
    send_range({KEY, VBE}, 9, 5);
    pulse_trst(100);
    expect_outputs(0, 0, "TRST_N mid-frame");
    select(VBE, "frame restarts after TRST_N");
    pulse_trst(30);
    expect_outputs(0, 0, "TRST_N while Vbe1 selected");
    send_range({KEY, VBE}, 9, 1);
    pulse_trst(100);
    send_range({KEY, VBE}, 0, 0);
    expect_outputs(0, 0, "TRST_N before the last bit");
    pulse_trst(100);
    trst_n = 1'b0;
    model_clear();
    send_frame(KEY, VBG);
    expect_outputs(0, 0, "frame sent with TRST_N low");
    trst_n = 1'b1;
    #5;
    expect_outputs(0, 0, "TRST_N released after a frame");

    // PD in the middle of a frame and while selected
    send_range({KEY, VBG}, 9, 3);
    pulse_pd(100);
    expect_outputs(0, 0, "PD mid-frame");
    select(VBG, "frame restarts after PD");
    pulse_pd(30);
    expect_outputs(0, 0, "PD while VBG selected");
    select(VBE, "Vbe1 after PD");
    pd = 1'b1;
    model_clear();
    #1;
    expect_outputs(0, 0, "PD while Vbe1 selected");
    send_frame(KEY, VBG);
    expect_outputs(0, 0, "frame sent with PD high");
    pd = 1'b0;
    #5;
    expect_outputs(0, 0, "PD released after a frame");
    select(VBG, "VBG after PD");
    pulse_trst(100);

    // Random sequences against the model
    for (int step = 0; step < RANDOM_STEPS; step++)
      random_step();
    pulse_trst(100);
    select(VBE, "Vbe1 after the random run");

    #100;
    checks++;
    if (vbg_seen == 0 || vbe_seen == 0)
      fail("a select never turned on");
    $display("selections seen: VBG %0d, Vbe1 %0d", vbg_seen, vbe_seen);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog: a hung bench prints no count line
  initial begin
    #50ms;
    $display("watchdog: bench did not finish");
    $finish;
  end

endmodule
