`timescale 1ps/1ps

module settle_tb #(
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
  parameter real STEP_PS = `RIBA_STEP_PS,
  parameter real SUPPLY_V = 1.8,
  parameter integer GAIN_CODE = 3
);
  localparam real BAND_V = 4.0e-3;
  localparam real BOUND_V = 1.0e3;
  localparam integer START_STEPS = $rtoi(10.0e6 / STEP_PS + 0.5);
  localparam integer WINDOW_STEPS = $rtoi(3.5e6 / STEP_PS + 0.5);
  localparam real STEP_US = STEP_PS * 1.0e-6;
  localparam integer RAMP_STEPS = $rtoi(10.0e3 / STEP_PS + 0.5);

  // OUT from 0.2, 0.3, 0.4 or 0.6 V up by 400 mV
  localparam real GAIN = GAIN_CODE == 0 ? 1.0 : GAIN_CODE == 1 ? 1.25 : GAIN_CODE == 2 ? 1.5 : 2.0;
  localparam real OUT_LOW_V = GAIN_CODE == 0 ? 0.2 : GAIN_CODE == 1 ? 0.3 : GAIN_CODE == 2 ? 0.4 : 0.6;
  localparam real IN_LOW_V = OUT_LOW_V / GAIN;
  localparam real IN_HIGH_V = (OUT_LOW_V + 0.4) / GAIN;

  real in = IN_LOW_V;
  real vdd = SUPPLY_V;
  logic [1:0] g = GAIN_CODE[1:0];
  logic en = 1'b0;
  real out;

  real samples [0:WINDOW_STEPS-1];
  real settle_up_us, settle_down_us;

  riba #(
    .A0(A0), .FP1_HZ(FP1_HZ), .FF_HZ(FF_HZ), .FN_HZ(FN_HZ), .ZETA(ZETA), .FZ1_HZ(FZ1_HZ), .FZ2_HZ(FZ2_HZ),
    .SLEW_UP_V_PER_US(SLEW_UP_V_PER_US), .SLEW_DOWN_V_PER_US(SLEW_DOWN_V_PER_US),
    .OFFSET_V(OFFSET_V), .R_UNIT_OHM(R_UNIT_OHM), .R_SWITCH_OHM(R_SWITCH_OHM), .C_LEAD_F(C_LEAD_F), .C_FB_F(C_FB_F),
    .ENABLE_DELAY_US(ENABLE_DELAY_US), .SUPPLY_DELAY_US(SUPPLY_DELAY_US), .VDD_ON_V(VDD_ON_V), .STEP_PS(STEP_PS)
  ) dut (
    .in(in),
    .vdd(vdd),
    .g(g),
    .en(en),
    .out(out)
  );

  task automatic step;
    #(STEP_PS);
    if (out != out || out > BOUND_V || out < -BOUND_V)
      $fatal(1, "OUT is not finite or beyond %g V (%g V at %0t ps)", BOUND_V, out, $time);
  endtask

  // IN ramps over 10 ns as in the transistor testbench; sample n holds the update made (n + 0.5) steps
  // after the ramp starts
  task automatic window(input real from_v, input real to_v, output real settle_us);
    real final_v, error, last_error, crossing;
    integer n, last_out;
    for (n = 0; n < WINDOW_STEPS; n++) begin
      if (n < RAMP_STEPS)
        in = from_v + (to_v - from_v) * (n + 0.5) / RAMP_STEPS;
      else
        in = to_v;
      step();
      samples[n] = out;
    end

    final_v = samples[WINDOW_STEPS-1];
    last_out = -1;
    for (n = 0; n < WINDOW_STEPS; n++) begin
      error = samples[n] - final_v;
      if (error > BAND_V || error < -BAND_V)
        last_out = n;
    end

    // last entry into the band, linear between samples as in the transistor testbench
    if (last_out < 0) begin
      crossing = 0.0;
    end else begin
      last_error = samples[last_out] - final_v;
      if (last_error < 0.0)
        last_error = -last_error;
      error = samples[last_out+1] - final_v;
      if (error < 0.0)
        error = -error;
      crossing = last_out + 0.5 + (last_error - BAND_V) / (last_error - error);
    end
    settle_us = crossing * STEP_US;
  endtask

  initial begin
    #(STEP_PS / 2.0);
    en = 1'b1;
    repeat (START_STEPS)
      step();

    window(IN_LOW_V, IN_HIGH_V, settle_up_us);
    window(IN_HIGH_V, IN_LOW_V, settle_down_us);

    $display("settle_up_us = %.6f", settle_up_us);
    $display("settle_down_us = %.6f", settle_down_us);
    $finish;
  end
endmodule
