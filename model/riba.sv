`timescale 1ps/1ps

// defaults, shared by the testbenches: the model testbench's figures at tt with 500 pF
`define RIBA_A0 1.08e6
`define RIBA_FP1_HZ 2.81
`define RIBA_FN_HZ 4.75e6
`define RIBA_ZETA 2.13
`define RIBA_FZ1_HZ 33.6e6
`define RIBA_FZ2_HZ 1.12e6
`define RIBA_SLEW_UP_V_PER_US 2.70
`define RIBA_SLEW_DOWN_V_PER_US 2.71
`define RIBA_OFFSET_V -0.21e-3
`define RIBA_STEP_PS 500.0

module riba #(
  parameter real A0 = `RIBA_A0,
  parameter real FP1_HZ = `RIBA_FP1_HZ,
  parameter real FN_HZ = `RIBA_FN_HZ,
  parameter real ZETA = `RIBA_ZETA,
  parameter real FZ1_HZ = `RIBA_FZ1_HZ,
  parameter real FZ2_HZ = `RIBA_FZ2_HZ,
  parameter real SLEW_UP_V_PER_US = `RIBA_SLEW_UP_V_PER_US,
  parameter real SLEW_DOWN_V_PER_US = `RIBA_SLEW_DOWN_V_PER_US,
  parameter real OFFSET_V = `RIBA_OFFSET_V,
  parameter real STEP_PS = `RIBA_STEP_PS
) (
  input real in,
  input logic [1:0] g,
  input logic en,
  output real out
);
  real err;

  // divider taps 30, 24, 20 and 15 of 30 units
  function automatic real beta(input logic [1:0] code);
    case (code)
      2'b00: return 1.0;
      2'b01: return 0.8;
      2'b10: return 2.0 / 3.0;
      default: return 0.5;
    endcase
  endfunction

  // out is the previous step's, a delay of 0.5 ns that costs about half a degree at the 3 MHz crossing
  assign err = in + OFFSET_V - beta(g) * out;

  riba_loop #(
    .A0(A0), .FP1_HZ(FP1_HZ), .FN_HZ(FN_HZ), .ZETA(ZETA), .FZ1_HZ(FZ1_HZ), .FZ2_HZ(FZ2_HZ),
    .SLEW_UP_V_PER_US(SLEW_UP_V_PER_US), .SLEW_DOWN_V_PER_US(SLEW_DOWN_V_PER_US), .STEP_PS(STEP_PS)
  ) loop (
    .err(err),
    .en(en),
    .out(out)
  );
endmodule

module riba_loop #(
  parameter real A0 = `RIBA_A0,
  parameter real FP1_HZ = `RIBA_FP1_HZ,
  parameter real FN_HZ = `RIBA_FN_HZ,
  parameter real ZETA = `RIBA_ZETA,
  parameter real FZ1_HZ = `RIBA_FZ1_HZ,
  parameter real FZ2_HZ = `RIBA_FZ2_HZ,
  parameter real SLEW_UP_V_PER_US = `RIBA_SLEW_UP_V_PER_US,
  parameter real SLEW_DOWN_V_PER_US = `RIBA_SLEW_DOWN_V_PER_US,
  parameter real STEP_PS = `RIBA_STEP_PS
) (
  input real err,
  input logic en,
  output real out
);
  // bilinear transform at the fixed step, s = K (1 - 1/z) / (1 + 1/z)
  localparam real PI = 3.141592653589793;
  localparam real T = STEP_PS * 1.0e-12;
  localparam real K = 2.0 / T;

  localparam real WP1 = 2.0 * PI * FP1_HZ;
  localparam real WN = 2.0 * PI * FN_HZ;
  localparam real WZ1 = 2.0 * PI * FZ1_HZ;
  localparam real WZ2 = 2.0 * PI * FZ2_HZ;

  // dominant pole, A0 / (1 + s/wp1)
  localparam real P_A = (K - WP1) / (K + WP1);
  localparam real P_B = A0 * WP1 / (K + WP1);

  // pair and zeros, (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2)
  localparam real N1 = 1.0 / WZ1 + 1.0 / WZ2;
  localparam real N2 = 1.0 / (WZ1 * WZ2);
  localparam real D1 = 2.0 * ZETA / WN;
  localparam real D2 = 1.0 / (WN * WN);
  localparam real D0 = 1.0 + D1 * K + D2 * K * K;
  localparam real B0 = (1.0 + N1 * K + N2 * K * K) / D0;
  localparam real B1 = (2.0 - 2.0 * N2 * K * K) / D0;
  localparam real B2 = (1.0 - N1 * K + N2 * K * K) / D0;
  localparam real A1 = (2.0 - 2.0 * D2 * K * K) / D0;
  localparam real A2 = (1.0 - D1 * K + D2 * K * K) / D0;

  // slew, the first stage's current limit into Cm1
  localparam real RISE = SLEW_UP_V_PER_US * 1.0e6 * T;
  localparam real FALL = SLEW_DOWN_V_PER_US * 1.0e6 * T;

  real u_1;
  real v, v_1, v_2;
  real y, y_1, y_2;

  always begin
    #(STEP_PS);
    if (en) begin
      v = P_A * v_1 + P_B * (err + u_1);
      if (v > v_1 + RISE)
        v = v_1 + RISE;
      else if (v < v_1 - FALL)
        v = v_1 - FALL;
      y = B0 * v + B1 * v_1 + B2 * v_2 - A1 * y_1 - A2 * y_2;

      u_1 = err;
      v_2 = v_1;
      v_1 = v;
      y_2 = y_1;
      y_1 = y;
    end else begin
      u_1 = 0.0;
      v_1 = 0.0;
      v_2 = 0.0;
      y_1 = 0.0;
      y_2 = 0.0;
      y = 0.0;
    end
    out = y;
  end
endmodule
