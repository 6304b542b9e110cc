// Real-number model of fieref: VBG and Vbe1 against temperature, supply and ripple, and the test path.
`timescale 1ns / 1ps

// The defaults are the fits of `signoff sim signoff/fieref.toml model --corner tt` (tt, 3.3 V,
// 27 C, schematic); the model bench overrides every one with the fits at its own corner.
module fieref_model #(
    // CLUSTER: Gummel law of one npn13G2 instance
    parameter real IS0 = 1.221955e-17,  // A at T0
    parameter real XTI = 2.247824,
    parameter real EG = 1.036884,       // eV
    parameter real N0 = 1.023705,       // emission coefficient at T0
    parameter real TN = 1.665367e-4,    // 1/K
    parameter real N1 = 16.0,           // Q1 instances
    parameter real N2 = 128.0,          // Q2 instances

    // PAIR: measured dVbe = NF(T) VT ln(N2/N1)
    parameter real NF0 = 1.023534,
    parameter real TNF = 1.674972e-4,   // 1/K

    // RPPD UNIT AND COUNTS
    parameter real R_UNIT = 3653.297,   // Ohm at T0
    parameter real TC1 = 1.592701e-4,   // 1/K
    parameter real TC2 = 3.961721e-07,  // 1/K^2
    parameter real R1_UNITS = 26.0,
    parameter real R2_UNITS = 3.0,
    parameter real R3_UNITS = 152.0,

    // AMPLIFIER: offset at the inputs, VB - VA
    parameter real VOS0 = -1.684271e-05,  // V at T0
    parameter real VOS1 = -2.444196e-08,  // V/K
    parameter real VOS2 = 2.147167e-10,   // V/K^2

    // SUPPLY: VDDA to VBG, A0 (1 + s/wz) / (1 + s/wp)
    parameter real VDDA_NOM = 3.3,      // V, where the DC figures hold
    parameter real PSRR_A0 = 1.053186e-4,
    parameter real PSRR_FZ = 843.925,   // Hz
    parameter real PSRR_FP = 193749.6,  // Hz
    parameter real STEP_NS = 10.0,      // ripple filter update

    // TEST PATH: mux and buffer into 30 pF and 100 kOhm
    parameter real TEST_GAIN = 0.999951,
    parameter real TEST_OFFSET = -2.356439e-4    // V
) (
    input  real  temp_c,    // die temperature, C
    input  real  vdda,      // VDDA with its ripple, V
    input  logic pd,        // power-down
    input  logic test_en,   // the logic's outputs
    input  logic sel_vbg,
    input  logic sel_vbe,
    output real  vbg,
    output real  vbe1,
    output real  test_out,  // 0.0 while the pad path is off
    output logic test_on    // 1 while the test buffer drives TEST_OUT
);

  localparam real K_Q = 8.617333262e-5;  // Boltzmann over charge, V/K
  localparam real T0_C = 27.0;
  localparam real ZERO_C = 273.15;
  localparam real PI = 3.14159265358979;

  // CORE
  real kelvin, vt, delta;
  real is_t, n_t, nf_t;
  real r_unit_t, r1, r2, r3;
  real dvbe, i_branch, vbe_q1;
  real rd, beta_a, beta_b, gain_offset, vos;
  real vbg_core;

  always @* begin
    kelvin = temp_c + ZERO_C;
    vt = K_Q * kelvin;
    delta = temp_c - T0_C;

    is_t = IS0 * $pow(kelvin / (T0_C + ZERO_C), XTI) * $exp(-(EG / vt) * (1.0 - kelvin / (T0_C + ZERO_C)));
    n_t = N0 * (1.0 + TN * delta);
    nf_t = NF0 * (1.0 + TNF * delta);

    r_unit_t = R_UNIT * (1.0 + TC1 * delta + TC2 * delta * delta);
    r1 = R1_UNITS * r_unit_t;
    r2 = R2_UNITS * r_unit_t;
    r3 = R3_UNITS * r_unit_t;

    // equal branch currents: VA = VB
    dvbe = nf_t * vt * $ln(N2 / N1);
    i_branch = dvbe / r2;
    vbe_q1 = n_t * vt * $ln(i_branch / (N1 * is_t));

    // offset gain 1/(beta_B - beta_A), diode resistances included
    rd = n_t * vt / i_branch;
    beta_a = (r3 * rd / (r3 + rd)) / (r1 + r3 * rd / (r3 + rd));
    beta_b = (r3 * (r2 + rd) / (r3 + r2 + rd)) / (r1 + r3 * (r2 + rd) / (r3 + r2 + rd));
    gain_offset = 1.0 / (beta_b - beta_a);
    vos = VOS0 + VOS1 * delta + VOS2 * delta * delta;

    vbg_core = (1.0 + r1 / r3) * vbe_q1 + (r1 / r2) * dvbe + gain_offset * vos;
  end

  // SUPPLY RIPPLE
  // H = A_inf + (A0 - A_inf) / (1 + s/wp), with the low-pass state updated exactly for an
  // input held over each step
  localparam real A_INF = PSRR_A0 * PSRR_FP / PSRR_FZ;
  real ripple_low = 0.0;
  real ripple;

  always #(STEP_NS) begin
    ripple_low = (vdda - VDDA_NOM) + (ripple_low - (vdda - VDDA_NOM)) * $exp(-2.0 * PI * PSRR_FP * STEP_NS * 1.0e-9);
  end

  always @* ripple = A_INF * (vdda - VDDA_NOM) + (PSRR_A0 - A_INF) * ripple_low;

  // OUTPUTS
  always @* begin
    vbg = pd ? 0.0 : vbg_core + ripple;
    vbe1 = pd ? 0.0 : vbe_q1;
  end

  // the buffer's bias comes from the core's bias, which is off under power-down
  always @* begin
    test_on = test_en && !pd;
    if (!test_on) test_out = 0.0;
    else if (sel_vbg) test_out = TEST_GAIN * vbg + TEST_OFFSET;
    else if (sel_vbe) test_out = TEST_GAIN * vbe1 + TEST_OFFSET;
    else test_out = TEST_OFFSET;
  end

endmodule
