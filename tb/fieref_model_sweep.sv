// Sweep of the real-number model over the temperature grid, with its supply ripple, power-down and test path.
`timescale 1ns / 1ps

module fieref_model_sweep;

  localparam int POINTS = 12;
  localparam real RIPPLE_V = 0.01;
  localparam real RIPPLE_HZ = 1.0e4;
  localparam real PI = 3.14159265358979;

  real temp_c;
  real vdda;
  logic pd;
  logic test_en;
  logic sel_vbg;
  logic sel_vbe;
  real vbg;
  real vbe1;
  real test_out;
  logic test_on;

  // fieref_model_fits.svh is the bench's list of fitted parameters for its corner
  fieref_model #(
`include "fieref_model_fits.svh"
  ) dut (.*);

  real grid[POINTS];
  real vdda_nom;
  real settled;
  real highest;
  real lowest;

  initial begin
    grid = '{-40.0, -25.0, -10.0, 5.0, 20.0, 27.0, 35.0, 50.0, 65.0, 80.0, 95.0, 105.0};
    vdda_nom = dut.VDDA_NOM;
    vdda = vdda_nom;
    pd = 1'b0;
    test_en = 1'b0;
    sel_vbg = 1'b0;
    sel_vbe = 1'b0;
    temp_c = 27.0;
    #100;

    // TEMPERATURE GRID
    for (int i = 0; i < POINTS; i++) begin
      temp_c = grid[i];
      #100;
      $display("point %0.1f vbg %.9e vbe1 %.9e dvbe %.9e i_branch %.9e gain %.9e vos %.9e",
               temp_c, vbg, vbe1, dut.dvbe, dut.i_branch, dut.gain_offset, dut.vos);
    end

    // TEST PATH AT 27 C
    temp_c = 27.0;
    #100;
    $display("test off %.9e %0d", test_out, test_on);
    test_en = 1'b1;
    sel_vbg = 1'b1;
    #100;
    $display("test vbg %.9e %.9e %0d", test_out, vbg, test_on);
    sel_vbg = 1'b0;
    sel_vbe = 1'b1;
    #100;
    $display("test vbe %.9e %.9e %0d", test_out, vbe1, test_on);
    sel_vbe = 1'b0;
    test_en = 1'b0;

    // POWER-DOWN
    pd = 1'b1;
    #100;
    $display("pd %.9e %.9e", vbg, vbe1);
    pd = 1'b0;
    #100;

    // RIPPLE: 10 kHz on VDDA, peak VBG ripple over the last of five periods
    settled = vbg;
    highest = vbg;
    lowest = vbg;
    for (int step = 0; step < 50000; step++) begin
      vdda = vdda_nom + RIPPLE_V * $sin(2.0 * PI * RIPPLE_HZ * step * 10.0e-9);
      #10;
      if (step >= 40000) begin
        if (vbg > highest) highest = vbg;
        if (vbg < lowest) lowest = vbg;
      end
    end
    $display("ripple %.9e %.9e", settled, (highest - lowest) / (2.0 * RIPPLE_V));
    $display("done");
    $finish;
  end

endmodule
