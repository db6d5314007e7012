// Self-checking testbench of the assurebor model: ramps, dips and EN at codes 0, 16 and 31.
`timescale 1ns / 1ps

`ifndef ASSUREBOR_PARAMS
`define ASSUREBOR_PARAMS
`endif

module tb_assurebor;

  localparam real DETECTION_NS = 3000.0;   // the specification's detection delay
  localparam real MARGIN_V = 0.002;
  localparam real EDGE_NS = 100.0;

  real  vdd = 0.0;
  logic en = 1'b1;
  logic [4:0] code = 5'd16;
  wire  reset_n;

  assurebor `ASSUREBOR_PARAMS dut (
      .VDD(vdd), .VSS(0.0), .EN(en),
      .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]),
      .RESET_N(reset_n)
  );

  int  errors = 0;
  int  checks = 0;
  real fall_v, rise_v, rail_v;
  real release_ns, timer_ns;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("FAIL at %0.3f us, code %0d, VDD %.4f V, EN %b, RESET_N %b: %0s",
               $realtime / 1000.0, code, vdd, en, reset_n, what);
    end
  endtask

  // CONTINUOUS CHECKS
  always @(reset_n) check(!$isunknown(reset_n), "RESET_N unknown");

  // sampled 10 ps after the change, once the model has settled
  always @(vdd or reset_n)
    if (vdd < dut.HOLD_FALL_V) begin
      #0.01;
      if (vdd < dut.HOLD_FALL_V) check(reset_n === 1'b0, "RESET_N high below the holder's switching point");
    end

  // RESET_N may stay high below the falling threshold only for the detection delay
  realtime below_since = 0.0;
  bit      below = 1'b0;

  always @(vdd) begin
    if (vdd < fall_v - MARGIN_V && !below) begin
      below = 1'b1;
      below_since = $realtime;
    end else if (vdd >= fall_v - MARGIN_V) below = 1'b0;
  end

  always #100 if (below && $realtime - below_since > DETECTION_NS)
    check(reset_n === 1'b0, "RESET_N high below the falling threshold");

  // STIMULUS
  task automatic ramp(input real to_v, input real time_ns);
    real from_v;
    int  steps;
    from_v = vdd;
    steps = $rtoi(time_ns / 10.0);
    if (steps < 1) steps = 1;
    for (int i = 1; i <= steps; i++) #(time_ns / steps) vdd = from_v + (to_v - from_v) * i / steps;
  endtask

  task automatic wait_crossing(input real level_v, input bit rising, output realtime at);
    while (rising ? vdd < level_v : vdd > level_v) #1;
    at = $realtime;
  endtask

  task automatic expect_edge(input logic level, input real within_ns, input string what);
    realtime start;
    start = $realtime;
    while (reset_n !== level && $realtime - start < within_ns) #1;
    check(reset_n === level, what);
  endtask

  task automatic power_down;
    ramp(0.0, 1000.0);
    #10000;
    check(reset_n === 1'b0, "RESET_N high with no supply");
  endtask

  // SCENARIOS
  task automatic power_up_fast;
    ramp(rail_v, 1000.0);
    #(0.9 * timer_ns);
    check(reset_n === 1'b0, "1 us ramp: released before the start-up timer");
    expect_edge(1'b1, 0.2 * timer_ns + release_ns + 1000.0, "1 us ramp: not released");
  endtask

  task automatic ramp_slow_up_down;
    realtime crossed;
    fork
      ramp(rail_v, 1.0e6);
      begin
        wait_crossing(rise_v - MARGIN_V, 1'b1, crossed);
        check(reset_n === 1'b0, "1 ms ramp up: released under the rising threshold");
        wait_crossing(rise_v + MARGIN_V, 1'b1, crossed);
        expect_edge(1'b1, release_ns + 1000.0, "1 ms ramp up: not released above the rising threshold");
      end
    join
    #(2 * timer_ns);
    fork
      ramp(0.0, 1.0e6);
      begin
        wait_crossing(fall_v + MARGIN_V, 1'b0, crossed);
        check(reset_n === 1'b1, "1 ms ramp down: asserted above the falling threshold");
        wait_crossing(fall_v - MARGIN_V, 1'b0, crossed);
        expect_edge(1'b0, DETECTION_NS, "1 ms ramp down: not asserted within the detection delay");
      end
    join
    #10000;
  endtask

  task automatic dip(input real low_v, input bit trips);
    realtime crossed;
    check(reset_n === 1'b1, "dip: not released before the dip");
    fork
      ramp(low_v, EDGE_NS);
      if (trips) begin
        wait_crossing(fall_v - MARGIN_V, 1'b0, crossed);
        expect_edge(1'b0, DETECTION_NS, $sformatf("dip to %.2f V: not asserted within 3 us", low_v));
      end
    join
    #20000;
    check(reset_n === (trips ? 1'b0 : 1'b1), $sformatf("dip to %.2f V: wrong RESET_N", low_v));
    ramp(rail_v, EDGE_NS);
    expect_edge(1'b1, release_ns + 1000.0, $sformatf("dip to %.2f V: not released after it", low_v));
    #10000;
  endtask

  task automatic enable_toggle(input real at_v);
    ramp(at_v, EDGE_NS);
    #20000;
    en = 1'b0;
    expect_edge(1'b0, 100.0, $sformatf("EN low at %.2f V: RESET_N not asserted", at_v));
    #20000;
    check(reset_n === 1'b0, $sformatf("EN low at %.2f V: RESET_N released", at_v));
    en = 1'b1;
    if (at_v > rise_v + MARGIN_V) begin
      #(0.9 * dut.TIMER_EN_NS);
      check(reset_n === 1'b0, "EN high: released before the timer");
      expect_edge(1'b1, 0.2 * dut.TIMER_EN_NS + release_ns + 1000.0, "EN high: not released");
    end else begin
      #(2 * dut.TIMER_EN_NS);
      check(reset_n === 1'b0, $sformatf("EN high at %.2f V: released under the threshold", at_v));
    end
  endtask

  // SEQUENCE
  int codes[3] = '{0, 16, 31};

  initial begin
    #1;
    check(reset_n === 1'b0, "RESET_N not low at time zero");
    timer_ns = dut.TIMER_NS;
    release_ns = dut.COMP_RISE_NS + dut.DEGLITCH_RISE_NS + dut.DRIVER_RISE_NS;

    foreach (codes[i]) begin
      code = codes[i];
      fall_v = dut.fall_threshold(code);
      rise_v = dut.rise_threshold(code);
      rail_v = rise_v < 1.2 - 0.01 ? 1.2 : 1.32;
      $display("code %0d: falling %.4f V, rising %.4f V, rail %.2f V", code, fall_v, rise_v, rail_v);

      power_up_fast();
      power_down();
      ramp_slow_up_down();
      power_up_fast();
      dip(0.9, 1'b1);
      dip(1.10, fall_v > 1.10);
      enable_toggle(0.9);
      enable_toggle(rail_v);
      power_down();
    end

    if (errors != 0) $fatal(1, "tb_assurebor: %0d of %0d checks failed", errors, checks);
    $display("tb_assurebor: %0d checks passed", checks);
    $finish;
  end

endmodule
