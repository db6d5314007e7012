// Self-checking testbench of the assurebor model: ramps, dips and EN at codes 0, 16 and 31; the
// retention channel's thresholds, deglitch and gating at retention codes 0, 15, 16 and 31.
`timescale 1ns / 1ps

`ifndef ASSUREBOR_PARAMS
`define ASSUREBOR_PARAMS
`endif

module tb_assurebor;

  localparam real DETECTION_NS = 3000.0;   // the specification's detection delay
  localparam real MARGIN_V = 0.002;
  localparam real EDGE_NS = 100.0;
  localparam real RET_STEP_V = 0.0002;     // retention staircase step
  localparam real RET_SPAN_V = 0.012;      // staircase reach either side of a threshold
  localparam real TIMING_NS = 2.0;         // tolerance on a delay sum

  real  vdd = 0.0;
  logic en = 1'b1;
  logic [4:0] code = 5'd16;
  wire  reset_n;
  real  vret = 0.9;
  logic ret_en = 1'b1;
  logic [4:0] rcode = 5'd16;
  wire  ret_n;

  assurebor `ASSUREBOR_PARAMS dut (
      .VDD(vdd), .VSS(0.0), .EN(en),
      .TRIM4(code[4]), .TRIM3(code[3]), .TRIM2(code[2]), .TRIM1(code[1]), .TRIM0(code[0]),
      .RESET_N(reset_n),
      .VRET(vret), .RET_EN(ret_en),
      .RTRIM4(rcode[4]), .RTRIM3(rcode[3]), .RTRIM2(rcode[2]), .RTRIM1(rcode[1]), .RTRIM0(rcode[0]),
      .RET_N(ret_n)
  );

  int  errors = 0;
  int  checks = 0;
  real fall_v, rise_v, rail_v;
  real release_ns, timer_ns;
  real ret_detect_ns, ret_release_ns;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("FAIL at %0.3f us, code %0d, VDD %.4f V, EN %b, RESET_N %b, RTRIM %b, VRET %.4f V, RET_EN %b, RET_N %b: %0s",
               $realtime / 1000.0, code, vdd, en, reset_n, rcode, vret, ret_en, ret_n, what);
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

  // RETENTION CONTINUOUS CHECKS
  // An unknown RTRIM bit reads as low, as in the model.
  function automatic int read_code(input logic [4:0] bits);
    return {bits[4] === 1'b1, bits[3] === 1'b1, bits[2] === 1'b1, bits[1] === 1'b1, bits[0] === 1'b1};
  endfunction

  always @(ret_n) check(!$isunknown(ret_n), "RET_N unknown");

  always @(posedge ret_n) begin
    check(reset_n === 1'b1, "RET_N rose while RESET_N is low");
    check(en === 1'b1 && ret_en === 1'b1, "RET_N rose while EN or RET_EN is low");
  end

  // RESET_N, EN or RET_EN low takes RET_N low within the driver's delay
  task automatic follows_low(input string what);
    #(dut.DRIVER_FALL_NS + 1.0);
    if (reset_n !== 1'b1 || en !== 1'b1 || ret_en !== 1'b1)
      check(ret_n === 1'b0, {"RET_N high after ", what, " fell"});
  endtask

  always @(negedge reset_n) follows_low("RESET_N");
  always @(negedge en) follows_low("EN");
  always @(negedge ret_en) follows_low("RET_EN");

  // Under its falling threshold for the detection delay RET_N is low; over its rising threshold,
  // with RESET_N, EN and RET_EN high for the release delay, it is high.
  realtime ret_below_since = 0.0, ret_above_since = 0.0;
  bit      ret_below = 1'b0, ret_above = 1'b0;

  always #100 begin
    int rc;
    rc = read_code(rcode);
    if (vret < dut.ret_fall_threshold(rc, vdd) - MARGIN_V) begin
      if (!ret_below) ret_below_since = $realtime;
      ret_below = 1'b1;
      if ($realtime - ret_below_since > ret_detect_ns + 100.0)
        check(ret_n === 1'b0, "RET_N high below its falling threshold");
    end else ret_below = 1'b0;
    if (vret > dut.ret_rise_threshold(rc, vdd) + MARGIN_V && reset_n === 1'b1 && en === 1'b1 &&
        ret_en === 1'b1) begin
      if (!ret_above) ret_above_since = $realtime;
      ret_above = 1'b1;
      if ($realtime - ret_above_since > ret_release_ns + 100.0)
        check(ret_n === 1'b1, "RET_N low above its rising threshold");
    end else ret_above = 1'b0;
  end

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

  // RETENTION SCENARIOS
  real ret_fall_seen, ret_rise_seen;

  always @(negedge ret_n) ret_fall_seen = vret;
  always @(posedge ret_n) ret_rise_seen = vret;

  task automatic expect_ret(input logic level, input real within_ns, input string what);
    realtime start;
    start = $realtime;
    while (ret_n !== level && $realtime - start < within_ns) #1;
    check(ret_n === level, what);
  endtask

  // RET_N holds its level for at least early_ns and reaches the other by late_ns
  task automatic expect_ret_at(input logic level, input real at_ns, input string what);
    #(at_ns - TIMING_NS);
    check(ret_n === !level, {what, ": RET_N early"});
    #(2 * TIMING_NS);
    check(ret_n === level, {what, ": RET_N late"});
  endtask

  // Staircases of RET_STEP_V across both thresholds, each step longer than the detection delay:
  // the edges fall on the first step past each threshold that the equations give.
  task automatic ret_staircase(input int as_code, input string what);
    real fall, rise, hold_ns;
    int  steps;
    fall = dut.ret_fall_threshold(as_code, vdd);
    rise = dut.ret_rise_threshold(as_code, vdd);
    hold_ns = ret_detect_ns + ret_release_ns + 200.0;
    steps = $rtoi(2 * RET_SPAN_V / RET_STEP_V + 0.5);
    $display("%0s: retention falling %.4f V, rising %.4f V at VDD %.2f V", what, fall, rise, vdd);

    vret = rise + RET_SPAN_V;
    expect_ret(1'b1, hold_ns, {what, ": RET_N not released above the rising threshold"});
    #(hold_ns);
    ret_fall_seen = -1.0;
    for (int i = 0; i <= steps; i++) begin
      vret = fall + RET_SPAN_V - RET_STEP_V * i;
      #(hold_ns);
    end
    check(ret_n === 1'b0, {what, ": RET_N not asserted on the way down"});
    check(ret_fall_seen <= fall + 1e-6 && ret_fall_seen > fall - RET_STEP_V - 1e-6,
          $sformatf("%0s: RET_N fell at %.5f V, the table gives %.5f V", what, ret_fall_seen, fall));

    ret_rise_seen = -1.0;
    for (int i = 0; i <= steps; i++) begin
      vret = rise - RET_SPAN_V + RET_STEP_V * i;
      #(hold_ns);
    end
    check(ret_n === 1'b1, {what, ": RET_N not released on the way up"});
    check(ret_rise_seen > rise - 1e-6 && ret_rise_seen < rise + RET_STEP_V + 1e-6,
          $sformatf("%0s: RET_N rose at %.5f V, the table gives %.5f V", what, ret_rise_seen, rise));
  endtask

  // A step of VRET under the threshold reaches RET_N after comparator, deglitch and driver; a
  // dip whose comparator output is low for half the deglitch time does not.
  task automatic ret_deglitch;
    real fall, rise, short_ns, long_ns;
    int  rc;
    rc = read_code(rcode);
    fall = dut.ret_fall_threshold(rc, vdd);
    rise = dut.ret_rise_threshold(rc, vdd);
    check(ret_n === 1'b1, "deglitch: RET_N not released before the steps");

    vret = fall - 0.03;
    expect_ret_at(1'b0, ret_detect_ns, "step under the falling threshold");
    #5000;
    vret = rise + 0.03;
    expect_ret_at(1'b1, ret_release_ns, "step over the rising threshold");
    #5000;

    short_ns = dut.COMP_FALL_NS + 0.5 * dut.DEGLITCH_FALL_NS - dut.COMP_RISE_NS;
    if (short_ns < 1.0) short_ns = 1.0;
    ret_fall_seen = -1.0;
    vret = fall - 0.03;
    #(short_ns);
    vret = rise + 0.03;
    #(ret_detect_ns + ret_release_ns);
    check(ret_fall_seen < 0.0 && ret_n === 1'b1,
          $sformatf("dip of %.0f ns under the threshold reached RET_N", short_ns));

    long_ns = dut.COMP_FALL_NS + 1.5 * dut.DEGLITCH_FALL_NS;
    vret = fall - 0.03;
    #(long_ns);
    vret = rise + 0.03;
    expect_ret(1'b0, ret_detect_ns, $sformatf("dip of %.0f ns under the threshold did not reach RET_N", long_ns));
    expect_ret(1'b1, ret_detect_ns + ret_release_ns, "RET_N not released after the dip");
    #5000;
  endtask

  // RESET_N low (supply dip), EN low and RET_EN low each hold RET_N low.
  task automatic ret_gating;
    realtime reset_rise;
    check(ret_n === 1'b1 && reset_n === 1'b1, "gating: not released before");

    ramp(0.9, EDGE_NS);
    #20000;
    check(reset_n === 1'b0 && ret_n === 1'b0, "VDD dip: RET_N not low with RESET_N");
    ramp(1.2, EDGE_NS);
    while (reset_n !== 1'b1) #1;
    reset_rise = $realtime;
    check(ret_n === 1'b0, "VDD dip: RET_N released with RESET_N");
    expect_ret(1'b1, dut.DEGLITCH_RISE_NS + dut.DRIVER_RISE_NS + TIMING_NS,
               "VDD dip: RET_N not released after RESET_N");
    check($realtime - reset_rise >= dut.DEGLITCH_RISE_NS + dut.DRIVER_RISE_NS - TIMING_NS,
          "VDD dip: RET_N released before its deglitch after RESET_N");
    #10000;

    en = 1'b0;
    #20000;
    check(ret_n === 1'b0, "EN low: RET_N not low");
    en = 1'b1;
    while (reset_n !== 1'b1) #1;
    check(ret_n === 1'b0, "EN high: RET_N released with RESET_N");
    expect_ret(1'b1, dut.DEGLITCH_RISE_NS + dut.DRIVER_RISE_NS + ret_release_ns,
               "EN high: RET_N not released");
    #10000;

    ret_en = 1'b0;
    #20000;
    check(ret_n === 1'b0 && reset_n === 1'b1, "RET_EN low: RET_N not low or RESET_N moved");
    ret_en = 1'b1;
    expect_ret_at(1'b1, ret_release_ns, "RET_EN high");
    #10000;
  endtask

  // SEQUENCE
  int codes[3] = '{0, 16, 31};
  int ret_codes[4] = '{0, 15, 16, 31};

  initial begin
    #1;
    check(reset_n === 1'b0, "RESET_N not low at time zero");
    timer_ns = dut.TIMER_NS;
    release_ns = dut.COMP_RISE_NS + dut.DEGLITCH_RISE_NS + dut.DRIVER_RISE_NS;
    ret_detect_ns = dut.COMP_FALL_NS + dut.DEGLITCH_FALL_NS + dut.DRIVER_FALL_NS;
    ret_release_ns = release_ns;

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

    // RETENTION CHANNEL
    code = 5'd16;
    fall_v = dut.fall_threshold(code);
    rise_v = dut.rise_threshold(code);
    rail_v = 1.2;
    ramp(rail_v, 1000.0);
    expect_edge(1'b1, 1.2 * timer_ns + release_ns + 1000.0, "retention: RESET_N not released");
    foreach (ret_codes[i]) begin
      rcode = ret_codes[i];
      ret_staircase(ret_codes[i], $sformatf("retention code %0d", ret_codes[i]));
      ret_deglitch();
      ret_gating();
    end
    // unknown bits read as low
    rcode = 5'bxxxxx;
    ret_staircase(0, "RTRIM xxxxx as code 0");
    rcode = 5'b1xz01;
    ret_staircase(17, "RTRIM 1xz01 as code 17");
    rcode = 5'd16;
    ramp(1.08, 1000.0);
    ret_staircase(16, "retention code 16 at 1.08 V");
    ramp(1.32, 1000.0);
    ret_staircase(16, "retention code 16 at 1.32 V");
    power_down();
    check(ret_n === 1'b0, "RET_N high with no supply");

    if (errors != 0) $fatal(1, "tb_assurebor: %0d of %0d checks failed", errors, checks);
    $display("tb_assurebor: %0d checks passed", checks);
    $finish;
  end

endmodule
