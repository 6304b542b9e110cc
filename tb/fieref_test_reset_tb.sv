// Reset test of fieref_test with the macro's model on its outputs: every output bit, the
// pad path's too, must be a known 0 under and after reset.
`timescale 1ns / 1ps

module fieref_test_reset_tb;

  localparam logic [9:0] VBG_FRAME = {8'hB5, 2'b01};

  logic tck;
  logic tdi;
  logic trst_n;
  logic pd;
  logic test_en;
  logic sel_vbg;
  logic sel_vbe;

  int unknown_bits = 0;
  int one_bits = 0;
  int samples = 0;

  real  vbg;
  real  vbe1;
  real  test_out;
  logic test_on;

  fieref_test dut (.*);

  fieref_model macro (
    .temp_c(27.0), .vdda(3.3), .pd(pd), .test_en(test_en), .sel_vbg(sel_vbg),
    .sel_vbe(sel_vbe), .vbg(vbg), .vbe1(vbe1), .test_out(test_out), .test_on(test_on)
  );

  // Bit by bit: Icarus 13 reads $isunknown of a concatenation as true
  task automatic sample(input string what);
    logic [3:0] outputs;
    outputs = {test_on, test_en, sel_vbg, sel_vbe};
    samples++;
    for (int i = 0; i < 4; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_bits++;
        $display("UNKNOWN at %0.1f ns: %s (test_on %b test_en %b sel_vbg %b sel_vbe %b)",
                 $realtime, what, test_on, test_en, sel_vbg, sel_vbe);
      end else if (outputs[i] === 1'b1) begin
        one_bits++;
        $display("ONE at %0.1f ns: %s (test_on %b test_en %b sel_vbg %b sel_vbe %b)",
                 $realtime, what, test_on, test_en, sel_vbg, sel_vbe);
      end
    end
    // an undriven pad reads 0.0 in the model; anything else is a pad path left on
    if (test_out != 0.0) begin
      one_bits++;
      $display("DRIVEN at %0.1f ns: %s (TEST_OUT %0.4f V)", $realtime, what, test_out);
    end
  endtask

  task automatic hold(input real time_ns, input string what);
    repeat (10) begin
      #(time_ns / 10);
      sample(what);
    end
  endtask

  task automatic send_frame(input logic [9:0] bits);
    for (int i = 9; i >= 0; i--) begin
      tdi = bits[i];
      #50 tck = 1'b1;
      #50 tck = 1'b0;
    end
  endtask

  initial begin
    // Power-up: every input unknown, then reset with no rising TCK edge
    tck    = 1'bx;
    tdi    = 1'bx;
    trst_n = 1'bx;
    pd     = 1'bx;
    #10;
    tck    = 1'b0;
    tdi    = 1'b0;
    pd     = 1'b0;
    trst_n = 1'b0;
    hold(200, "TRST_N low, TCK still");
    trst_n = 1'b1;
    hold(200, "TRST_N released, no TCK edge yet");

    // Reset with the other inputs unknown
    tck    = 1'bx;
    tdi    = 1'bx;
    pd     = 1'bx;
    trst_n = 1'b0;
    hold(200, "TRST_N low, PD, TCK and TDI unknown");
    pd = 1'b0;
    hold(200, "TRST_N low, TCK and TDI unknown");
    pd = 1'b1;
    hold(200, "TRST_N low, PD high, TCK and TDI unknown");
    tck = 1'bz;
    tdi = 1'bz;
    hold(200, "TRST_N low, PD high, TCK and TDI floating");
    pd = 1'b0;

    // TCK toggling to and from unknown under TRST_N
    repeat (20) begin
      #25 tck = 1'bx;
      #25 tck = 1'b1;
      #25 tck = 1'b0;
      sample("TRST_N low, TCK passing through x");
    end

    // Frames sent under TRST_N, then under PD alone
    tck = 1'b0;
    send_frame(VBG_FRAME);
    hold(200, "VBG frame sent under TRST_N");
    pd = 1'b1;
    trst_n = 1'b1;
    hold(200, "TRST_N released under PD");
    send_frame(VBG_FRAME);
    hold(200, "VBG frame sent under PD");
    tck = 1'bx;
    tdi = 1'bx;
    hold(200, "PD high, TCK and TDI unknown");

    // After reset: idle clock, outputs must stay known 0
    tck = 1'b0;
    tdi = 1'b0;
    pd  = 1'b0;
    hold(500, "reset released, TCK idle");
    trst_n = 1'b0;
    #20 trst_n = 1'b1;
    hold(500, "after a TRST_N pulse, TCK idle");

    // Reset from a selection, with the clock unknown during reset
    send_frame(VBG_FRAME);
    tck = 1'bx;
    tdi = 1'bx;
    trst_n = 1'b0;
    hold(200, "TRST_N low after a selection, TCK and TDI unknown");
    tck = 1'b0;
    tdi = 1'b0;
    trst_n = 1'b1;
    hold(200, "released after a selection");
    send_frame(VBG_FRAME);
    tck = 1'bx;
    pd  = 1'b1;
    hold(200, "PD high after a selection, TCK unknown");
    tck = 1'b0;
    pd  = 1'b0;
    hold(200, "PD released after a selection");

    $display("samples = %0d", samples);
    $display("reset_ones = %0d", one_bits);
    $display("reset_unknown = %0d", unknown_bits);
    $finish;
  end

  // Watchdog: a hung test prints no count line
  initial begin
    #1ms;
    $display("watchdog: reset test did not finish");
    $finish;
  end

endmodule
