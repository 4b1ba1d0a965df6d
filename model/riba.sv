`timescale 1ps/1ps

// defaults, shared by the testbenches: the model testbench's figures at tt with 500 pF
`define RIBA_A0 5.08e5
`define RIBA_FP1_HZ 6.78
`define RIBA_FF_HZ 8.05e6
`define RIBA_FN_HZ 7.44e6
`define RIBA_ZETA 2.50
`define RIBA_FZ1_HZ 33.6e6
`define RIBA_FZ2_HZ 1.49e6
`define RIBA_SLEW_UP_V_PER_US 2.87
`define RIBA_SLEW_DOWN_V_PER_US 2.88
`define RIBA_OFFSET_V -0.10e-3
`define RIBA_R_UNIT_OHM 1.11e3
`define RIBA_R_SWITCH_OHM 275.0
`define RIBA_C_LEAD_F 4.29e-12
`define RIBA_C_FB_F 1.38e-12
`define RIBA_ENABLE_DELAY_US 2.26
`define RIBA_SUPPLY_DELAY_US 2.15
`define RIBA_VDD_ON_V 1.55
`define RIBA_STEP_PS 500.0

module riba #(
  parameter real A0 = `RIBA_A0,
  parameter real FP1_HZ = `RIBA_FP1_HZ,
  parameter real FF_HZ = `RIBA_FF_HZ,
  parameter real FN_HZ = `RIBA_FN_HZ,
  parameter real ZETA = `RIBA_ZETA,
  parameter real FZ1_HZ = `RIBA_FZ1_HZ,
  parameter real FZ2_HZ = `RIBA_FZ2_HZ,
  parameter real SLEW_UP_V_PER_US = `RIBA_SLEW_UP_V_PER_US,
  parameter real SLEW_DOWN_V_PER_US = `RIBA_SLEW_DOWN_V_PER_US,
  parameter real OFFSET_V = `RIBA_OFFSET_V,
  parameter real R_UNIT_OHM = `RIBA_R_UNIT_OHM,
  parameter real R_SWITCH_OHM = `RIBA_R_SWITCH_OHM,
  parameter real C_LEAD_F = `RIBA_C_LEAD_F,
  parameter real C_FB_F = `RIBA_C_FB_F,
  parameter real ENABLE_DELAY_US = `RIBA_ENABLE_DELAY_US,
  parameter real SUPPLY_DELAY_US = `RIBA_SUPPLY_DELAY_US,
  parameter real VDD_ON_V = `RIBA_VDD_ON_V,
  parameter real STEP_PS = `RIBA_STEP_PS
) (
  input real in,
  input real vdd,
  input logic [1:0] g,
  input logic en,
  output real out
);
  real beta, lead_zero_s, lead_pole_s;

  // divider units below taps 30, 24, 20 and 15 of 30
  function automatic real lower_units(input logic [1:0] code);
    case (code)
      2'b00: return 30.0;
      2'b01: return 24.0;
      2'b10: return 20.0;
      default: return 15.0;
    endcase
  endfunction

  // fb = beta (1 + s tz) / (1 + s tp) out: the lead capacitor across the upper section, against the
  // tap's source resistance through the switch and the input pair's gate on fb
  function automatic real source_ohm(input logic [1:0] code);
    return R_UNIT_OHM * (30.0 - lower_units(code)) * lower_units(code) / 30.0 + R_SWITCH_OHM;
  endfunction

  assign beta = lower_units(g) / 30.0;
  assign lead_zero_s = C_LEAD_F * source_ohm(g) / beta;
  assign lead_pole_s = (C_LEAD_F + C_FB_F) * source_ohm(g);

  riba_loop #(
    .A0(A0), .FP1_HZ(FP1_HZ), .FF_HZ(FF_HZ), .FN_HZ(FN_HZ), .ZETA(ZETA), .FZ1_HZ(FZ1_HZ), .FZ2_HZ(FZ2_HZ),
    .SLEW_UP_V_PER_US(SLEW_UP_V_PER_US), .SLEW_DOWN_V_PER_US(SLEW_DOWN_V_PER_US),
    .ENABLE_DELAY_US(ENABLE_DELAY_US), .SUPPLY_DELAY_US(SUPPLY_DELAY_US), .VDD_ON_V(VDD_ON_V), .STEP_PS(STEP_PS)
  ) loop (
    .in(in + OFFSET_V),
    .beta(beta),
    .lead_zero_s(lead_zero_s),
    .lead_pole_s(lead_pole_s),
    .vdd(vdd),
    .vss(0.0),
    .en(en),
    .out(out)
  );
endmodule

module riba_loop #(
  parameter real A0 = `RIBA_A0,
  parameter real FP1_HZ = `RIBA_FP1_HZ,
  parameter real FF_HZ = `RIBA_FF_HZ,
  parameter real FN_HZ = `RIBA_FN_HZ,
  parameter real ZETA = `RIBA_ZETA,
  parameter real FZ1_HZ = `RIBA_FZ1_HZ,
  parameter real FZ2_HZ = `RIBA_FZ2_HZ,
  parameter real SLEW_UP_V_PER_US = `RIBA_SLEW_UP_V_PER_US,
  parameter real SLEW_DOWN_V_PER_US = `RIBA_SLEW_DOWN_V_PER_US,
  parameter real ENABLE_DELAY_US = `RIBA_ENABLE_DELAY_US,
  parameter real SUPPLY_DELAY_US = `RIBA_SUPPLY_DELAY_US,
  parameter real VDD_ON_V = `RIBA_VDD_ON_V,
  parameter real STEP_PS = `RIBA_STEP_PS
) (
  input real in,
  input real beta,
  input real lead_zero_s,
  input real lead_pole_s,
  input real vdd,
  input real vss,
  input logic en,
  output real out
);
  // bilinear transform at the fixed step, s = K (1 - 1/z) / (1 + 1/z)
  localparam real PI = 3.141592653589793;
  localparam real T = STEP_PS * 1.0e-12;
  localparam real K = 2.0 / T;

  localparam real WP1 = 2.0 * PI * FP1_HZ;
  localparam real WF = 2.0 * PI * FF_HZ;
  localparam real WN = 2.0 * PI * FN_HZ;
  localparam real WZ1 = 2.0 * PI * FZ1_HZ;
  localparam real WZ2 = 2.0 * PI * FZ2_HZ;

  // first stage: the pair's current, I tanh(gm1 x / I), through the fold nodes' pole; the knee
  // I / gm1 is the slew rate over the gain-bandwidth A0 wp1
  localparam real KNEE_UP = SLEW_UP_V_PER_US * 1.0e6 / (A0 * WP1);
  localparam real KNEE_DOWN = SLEW_DOWN_V_PER_US * 1.0e6 / (A0 * WP1);
  localparam real F_A = (K - WF) / (K + WF);
  localparam real F_B = WF / (K + WF);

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

  localparam integer ENABLE_STEPS = $rtoi(ENABLE_DELAY_US * 1.0e6 / STEP_PS + 0.5);
  localparam integer SUPPLY_STEPS = $rtoi(SUPPLY_DELAY_US * 1.0e6 / STEP_PS + 0.5);

  real fb, fb_1, x, x_1, i, i_1, v, v_1, v_2, y, y_1, y_2;
  logic powered = 1'b0;
  logic supply_1 = 1'b0;
  integer held = 0;

  function automatic real tanh(input real a);
    real e;
    e = $exp(-2.0 * (a < 0.0 ? -a : a));
    return (a < 0.0 ? -1.0 : 1.0) * (1.0 - e) / (1.0 + e);
  endfunction

  function automatic real within_supply(input real value);
    if (value > vdd)
      return vdd;
    if (value < vss)
      return vss;
    return value;
  endfunction

  always begin
    #(STEP_PS);

    // out stays low until the bias has settled and hold lets the second stage go, counted from en
    // rising with the supply up, or from the supply coming up with en high
    if (en && vdd - vss >= VDD_ON_V && !powered)
      held = supply_1 ? ENABLE_STEPS : SUPPLY_STEPS;
    powered = en && vdd - vss >= VDD_ON_V;
    supply_1 = vdd - vss >= VDD_ON_V;

    if (powered && held == 0) begin
      fb = ((1.0 + K * lead_zero_s) * y_1 + (1.0 - K * lead_zero_s) * y_2
            - (1.0 - K * lead_pole_s) * fb_1) / (1.0 + K * lead_pole_s);
      x = in - beta * fb;
      x = x > 0.0 ? KNEE_UP * tanh(x / KNEE_UP) : KNEE_DOWN * tanh(x / KNEE_DOWN);
      i = F_A * i_1 + F_B * (x + x_1);
      v = within_supply(P_A * v_1 + P_B * (i + i_1));
      y = within_supply(B0 * v + B1 * v_1 + B2 * v_2 - A1 * y_1 - A2 * y_2);

      fb_1 = fb;
      x_1 = x;
      i_1 = i;
      v_2 = v_1;
      v_1 = v;
      y_2 = y_1;
      y_1 = y;
    end else begin
      if (held > 0)
        held = held - 1;
      fb_1 = 0.0;
      x_1 = 0.0;
      i_1 = 0.0;
      v_1 = 0.0;
      v_2 = 0.0;
      y_1 = 0.0;
      y_2 = 0.0;
      y = 0.0;
    end
    out = y;
  end
endmodule
