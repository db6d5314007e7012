// Slow supply sweep of the model at one code: falling and rising thresholds of RESET_N.
`timescale 1ns / 1ps

module threshold_sweep;

  `include "assurebor_params.svh"

  localparam real TOP_V = 1.32;
  localparam real BOTTOM_V = 0.85;
  localparam real STEP_V = 10e-6;
  localparam real HOLD_NS = 20000.0;    // longer than the whole detection delay

  real  vdd = 0.0;
  logic en = 1'b1;
  logic [4:0] code;
  wire  reset_n;

  assurebor `ASSUREBOR_PARAMS dut (
      .VDD(vdd), .VSS(0.0), .EN(en),
      .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]),
      .RESET_N(reset_n),
      .VRET(0.0), .RET_EN(1'b0),
      .RTRIM4(1'b0), .RTRIM3(1'b0), .RTRIM2(1'b0), .RTRIM1(1'b0), .RTRIM0(1'b0),
      .RET_N()
  );

  real fall_v = -1.0, rise_v = -1.0;
  int  falls = 0, rises = 0;

  always @(negedge reset_n) begin
    falls++;
    fall_v = vdd;
  end

  always @(posedge reset_n) begin
    rises++;
    rise_v = vdd;
  end

  initial begin
    int steps;
    if (!$value$plusargs("code=%d", code)) $fatal(1, "threshold_sweep: no +code=N");

    // POWER-UP AND SETTLE
    for (int i = 1; i <= 1000; i++) #1000 vdd = TOP_V * i / 1000.0;
    #(2 * dut.TIMER_NS + 10000.0);
    if (reset_n !== 1'b1) $fatal(1, "threshold_sweep: RESET_N is not released at %.3f V", TOP_V);
    falls = 0;
    rises = 0;

    // FALLING SWEEP
    steps = $rtoi((TOP_V - BOTTOM_V) / STEP_V + 0.5);
    for (int i = 1; i <= steps; i++) #(HOLD_NS) vdd = TOP_V - STEP_V * i;
    #(HOLD_NS);
    if (falls != 1 || reset_n !== 1'b0)
      $fatal(1, "threshold_sweep: %0d falls of RESET_N on the falling sweep", falls);

    // RISING SWEEP
    for (int i = 1; i <= steps; i++) #(HOLD_NS) vdd = BOTTOM_V + STEP_V * i;
    #(2 * dut.TIMER_NS + 10000.0);
    if (rises != 1 || reset_n !== 1'b1)
      $fatal(1, "threshold_sweep: %0d rises of RESET_N on the rising sweep", rises);

    $display("fall_v = %.7f", fall_v);
    $display("rise_v = %.7f", rise_v);
    $display("fall_eq_v = %.7f", dut.fall_threshold(code));
    $display("rise_eq_v = %.7f", dut.rise_threshold(code));
    $finish;
  end

endmodule
