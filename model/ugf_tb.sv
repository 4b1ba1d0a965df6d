`timescale 1ps/1ps

module ugf_tb #(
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
  parameter real STEP_PS = `RIBA_STEP_PS,
  parameter real LOW_HZ = 1.0e5,
  parameter real HIGH_HZ = 1.0e8,
  parameter integer ITERATIONS = 24,
  parameter integer SETTLE_PERIODS = 10,
  parameter integer MEASURE_PERIODS = 10
);
  localparam real PI = 3.141592653589793;
  localparam real T = STEP_PS * 1.0e-12;
  localparam real RADIANS_PER_HZ = 2.0 * PI * T;
  localparam real SLEW_V_PER_S = (SLEW_UP_V_PER_US < SLEW_DOWN_V_PER_US ? SLEW_UP_V_PER_US : SLEW_DOWN_V_PER_US) * 1.0e6;

  // the dominant output moves at most amplitude * A0 * wp1 per second, held to 1% of the slew limit
  localparam real AMPLITUDE_V = 0.01 * SLEW_V_PER_S / (2.0 * PI * A0 * FP1_HZ);

  // open loop about 0 V, with rails far beyond the tone at out
  localparam real RAIL_V = 1.0;

  real err = 0.0;
  logic en = 1'b0;
  real out;

  real low, high, middle, magnitude;
  integer iteration;

  riba_loop #(
    .A0(A0), .FP1_HZ(FP1_HZ), .FF_HZ(FF_HZ), .FN_HZ(FN_HZ), .ZETA(ZETA), .FZ1_HZ(FZ1_HZ), .FZ2_HZ(FZ2_HZ),
    .SLEW_UP_V_PER_US(SLEW_UP_V_PER_US), .SLEW_DOWN_V_PER_US(SLEW_DOWN_V_PER_US), .ENABLE_DELAY_US(0.0),
    .STEP_PS(STEP_PS)
  ) loop (
    .in(err),
    .beta(0.0),
    .lead_zero_s(0.0),
    .lead_pole_s(0.0),
    .vdd(RAIL_V),
    .vss(-RAIL_V),
    .en(en),
    .out(out)
  );

  // |T| at one tone, from cleared states
  task automatic tone(input real frequency, output real gain);
    real theta;
    real in_phase, quadrature;
    integer settle_steps, measure_steps, n;
    theta = RADIANS_PER_HZ * frequency;
    settle_steps = $rtoi(SETTLE_PERIODS / (frequency * T) + 0.5);
    measure_steps = $rtoi(MEASURE_PERIODS / (frequency * T) + 0.5);
    in_phase = 0.0;
    quadrature = 0.0;

    err = 0.0;
    en = 1'b0;
    #(STEP_PS);
    en = 1'b1;

    // out read one step after err[n] is y[n]
    for (n = 0; n < settle_steps + measure_steps; n++) begin
      err = AMPLITUDE_V * $sin(theta * n);
      #(STEP_PS);
      if (n >= settle_steps) begin
        in_phase = in_phase + out * $cos(theta * n);
        quadrature = quadrature + out * $sin(theta * n);
      end
    end
    gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / (measure_steps * AMPLITUDE_V);
    if (gain != gain || gain > 1.0e300)
      $fatal(1, "|T| is not finite at %g Hz", frequency);
  endtask

  initial begin
    #(STEP_PS / 2.0);
    low = LOW_HZ;
    high = HIGH_HZ;
    for (iteration = 0; iteration < ITERATIONS; iteration++) begin
      middle = $sqrt(low * high);
      tone(middle, magnitude);
      if (magnitude > 1.0)
        low = middle;
      else
        high = middle;
    end
    middle = $sqrt(low * high);

    // bisection that never turned lands on a bracket end
    if (middle < 1.001 * LOW_HZ || middle > HIGH_HZ / 1.001)
      $fatal(1, "|T| does not cross 1 between %g and %g Hz", LOW_HZ, HIGH_HZ);
    $display("ugf_hz = %.9e", middle);
    $finish;
  end
endmodule
