// Slow VRET sweep of the model at one retention code, VDD held at 1.2 V: falling and rising
// thresholds of RET_N.
`timescale 1ns / 1ps

module ret_threshold_sweep;

  `include "assurebor_ret_params.svh"

  localparam real VDD_V = 1.2;
  localparam real TOP_V = 0.99;
  localparam real BOTTOM_V = 0.60;
  localparam real STEP_V = 10e-6;
  localparam real HOLD_NS = 20000.0;    // longer than the whole detection delay

  real  vdd = 0.0;
  real  vret = TOP_V;
  logic en = 1'b1;
  logic ret_en = 1'b1;
  logic [4:0] rcode;
  wire  reset_n, ret_n;

  // main channel at code 0, its lowest threshold
  assurebor `ASSUREBOR_RET_PARAMS dut (
      .VDD(vdd), .VSS(0.0), .EN(en),
      .TRIM4(1'b0), .TRIM3(1'b0), .TRIM2(1'b0), .TRIM1(1'b0), .TRIM0(1'b0),
      .RESET_N(reset_n),
      .VRET(vret), .RET_EN(ret_en),
      .RTRIM4(rcode[4]), .RTRIM3(rcode[3]), .RTRIM2(rcode[2]), .RTRIM1(rcode[1]), .RTRIM0(rcode[0]),
      .RET_N(ret_n)
  );

  real fall_v = -1.0, rise_v = -1.0;
  int  falls = 0, rises = 0;

  always @(negedge ret_n) begin
    falls++;
    fall_v = vret;
  end

  always @(posedge ret_n) begin
    rises++;
    rise_v = vret;
  end

  always @(negedge reset_n) if ($realtime > 0) $fatal(1, "ret_threshold_sweep: RESET_N fell");

  initial begin
    int steps;
    if (!$value$plusargs("code=%d", rcode)) $fatal(1, "ret_threshold_sweep: no +code=N");

    // POWER-UP AND SETTLE
    for (int i = 1; i <= 1000; i++) #1000 vdd = VDD_V * i / 1000.0;
    #(2 * dut.TIMER_NS + 10000.0);
    if (reset_n !== 1'b1) $fatal(1, "ret_threshold_sweep: RESET_N is not released at %.3f V", VDD_V);
    if (ret_n !== 1'b1) $fatal(1, "ret_threshold_sweep: RET_N is not released at VRET %.3f V", TOP_V);
    falls = 0;
    rises = 0;

    // FALLING SWEEP
    steps = $rtoi((TOP_V - BOTTOM_V) / STEP_V + 0.5);
    for (int i = 1; i <= steps; i++) #(HOLD_NS) vret = TOP_V - STEP_V * i;
    #(HOLD_NS);
    if (falls != 1 || ret_n !== 1'b0)
      $fatal(1, "ret_threshold_sweep: %0d falls of RET_N on the falling sweep", falls);

    // RISING SWEEP
    for (int i = 1; i <= steps; i++) #(HOLD_NS) vret = BOTTOM_V + STEP_V * i;
    #(HOLD_NS);
    if (rises != 1 || ret_n !== 1'b1)
      $fatal(1, "ret_threshold_sweep: %0d rises of RET_N on the rising sweep", rises);

    $display("fall_v = %.7f", fall_v);
    $display("rise_v = %.7f", rise_v);
    $display("fall_eq_v = %.7f", dut.ret_fall_threshold(rcode, VDD_V));
    $display("rise_eq_v = %.7f", dut.ret_rise_threshold(rcode, VDD_V));
    $finish;
  end

endmodule
