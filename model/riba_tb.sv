`timescale 1ps/1ps

module riba_tb #(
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
);
  localparam real TOLERANCE_V = 0.5e-3;
  localparam real BOUND_V = 1.0e3;
  localparam real SUPPLY_V = 1.8;
  localparam real SETTLE_US = 10.0;
  localparam integer SETTLE_STEPS = $rtoi(SETTLE_US * 1.0e6 / STEP_PS + 0.5);
  localparam integer HOLD_STEPS = $rtoi(1.0e6 / STEP_PS + 0.5);
  localparam integer OFF_STEPS = $rtoi(1.0e6 / STEP_PS + 0.5);
  localparam integer RAMP_STEPS = $rtoi(1.0e6 / STEP_PS + 0.5);
  localparam integer ENABLE_STEPS = $rtoi(ENABLE_DELAY_US * 1.0e6 / STEP_PS + 0.5);
  localparam integer SUPPLY_STEPS = $rtoi(SUPPLY_DELAY_US * 1.0e6 / STEP_PS + 0.5);

  real in = 0.2;
  real vdd = 0.0;
  logic [1:0] g = 2'b00;
  logic en = 1'b0;
  real out;

  real gain;
  real worst = 0.0;
  integer code, n;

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

  // one step, sampled half a step after the model's update
  task automatic step;
    #(STEP_PS);
    if ($isunknown(g) || $isunknown(en))
      $fatal(1, "g or en unknown at %0t ps", $time);
    if (out != out || out > BOUND_V || out < -BOUND_V)
      $fatal(1, "OUT is not finite or beyond %g V (%g V at %0t ps)", BOUND_V, out, $time);
    if (out > vdd || out < 0.0)
      $fatal(1, "OUT %g V outside the supply of %g V at %0t ps", out, vdd, $time);
  endtask

  // out held at 0 V for a count of steps, less two for the model's own sampling, then let go
  task automatic held(input integer steps, input string event_name);
    repeat (steps - 2) begin
      step();
      if (out != 0.0)
        $fatal(1, "G = %0.2f, %s: OUT %g V before the release at %0t ps", gain, event_name, out, $time);
    end
    repeat (4)
      step();
    if (out <= 0.0)
      $fatal(1, "G = %0.2f, %s: OUT still %g V after the release at %0t ps", gain, event_name, out, $time);
  endtask

  task automatic settle(input string event_name, input real expected);
    real error;
    repeat (SETTLE_STEPS)
      step();
    repeat (HOLD_STEPS) begin
      step();
      error = out - expected;
      if (error < 0.0)
        error = -error;
      if (error > TOLERANCE_V)
        $fatal(1, "G = %0.2f, %s: OUT %.6f V, expected %.6f V at %0t ps", gain, event_name, out, expected,
               $time);
      if (error > worst)
        worst = error;
    end
  endtask

  initial begin
    #(STEP_PS / 2.0);

    // supply ramp with en high, held from VDD_ON_V
    gain = 1.0;
    en = 1'b1;
    for (n = 1; n <= RAMP_STEPS; n++) begin
      vdd = SUPPLY_V * n / RAMP_STEPS;
      step();
      if (out != 0.0 && vdd < VDD_ON_V)
        $fatal(1, "OUT %g V with the supply at %g V at %0t ps", out, vdd, $time);
    end
    held(SUPPLY_STEPS - RAMP_STEPS + $rtoi(VDD_ON_V / SUPPLY_V * RAMP_STEPS), "supply ramp");
    settle("supply ramp", in + OFFSET_V);
    en = 1'b0;
    step();

    for (code = 0; code < 4; code++) begin
      g = code[1:0];
      case (code)
        0: gain = 1.0;
        1: gain = 1.25;
        2: gain = 1.5;
        default: gain = 2.0;
      endcase

      // enable from cleared states, held for the bias
      in = 0.2;
      en = 1'b1;
      held(ENABLE_STEPS, "EN rising");
      settle("EN rising", gain * (in + OFFSET_V));

      in = 0.6;
      settle("IN step up", gain * (in + OFFSET_V));
      in = 0.3;
      settle("IN step down", gain * (in + OFFSET_V));

      // beyond the supply at G = 2 and back
      if (code == 3) begin
        in = 1.2;
        settle("IN beyond the supply", vdd);
        in = 0.3;
        settle("IN back from beyond the supply", gain * (in + OFFSET_V));
      end

      en = 1'b0;
      step();
      repeat (OFF_STEPS) begin
        step();
        if (out != 0.0)
          $fatal(1, "G = %0.2f: OUT %g V with EN low at %0t ps", gain, out, $time);
      end
    end

    $display("worst_error_mv = %.6f", worst * 1.0e3);
    $display("riba_tb pass: OUT held low until the release delay after the supply ramp and EN, within the supply, and within %0.1f mV of G (IN + OFFSET_V) %0.0f us after EN rises and after IN steps, every gain code",
             TOLERANCE_V * 1.0e3, SETTLE_US);
    $finish;
  end
endmodule
