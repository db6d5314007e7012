// Real-number model of the assurebor brown-out and power-on reset supervisor, with its
// retention-rail channel (VRET, RET_EN, RTRIM4..0 -> RET_N).
`timescale 1ns / 1ps

module automatic assurebor #(
    // BIAS AND REFERENCE
    parameter real VDD0 = 1.050,               // expansion point of VREF, the target threshold
    parameter real VREF0 = 0.414,              // placeholder
    parameter real S_VREF = 0.008,             // placeholder, dVREF/dVDD

    // DIVIDER
    // Table of 'code ratio_low ratio_high', VTAP / VDD with HYS low and high. An empty name
    // takes the placeholder ladder below.
    parameter DIVIDER = "",
    parameter real LADDER_LOWEST_V = 0.9289,   // placeholder ladder, falling threshold at code 0
    parameter real LADDER_STEP_V = 0.00781,    // placeholder ladder, step per code
    parameter real LADDER_HYST_V = 0.035,      // placeholder ladder, hysteresis

    // RETENTION DIVIDER
    // Table of 'code ratio_low ratio_high', VTAP_RET / VRET with HYS_RET low and high. An empty
    // name takes the placeholder ladder below, whose thresholds hold at VDD = RET_LADDER_VDD_V.
    parameter DIVIDER_RET = "",
    parameter real RET_LADDER_LOWEST_V = 0.710,  // placeholder ladder, falling threshold at code 0
    parameter real RET_LADDER_STEP_V = 0.00516,  // placeholder ladder, step per code
    parameter real RET_LADDER_HYST_V = 0.025,    // placeholder ladder, hysteresis
    parameter real RET_LADDER_VDD_V = 1.2,       // placeholder ladder, supply

    // COMPARATOR
    parameter real OFFSET_FALL = 0.0,          // VTAP - VREF where OUT falls, placeholder
    parameter real OFFSET_RISE = 0.0,          // VTAP - VREF where OUT rises, placeholder
    parameter real COMP_FALL_NS = 800.0,       // placeholder
    parameter real COMP_RISE_NS = 400.0,       // placeholder

    // OUTPUT STAGE
    parameter real DEGLITCH_FALL_NS = 900.0,   // OUT low to good low, placeholder
    parameter real DEGLITCH_RISE_NS = 600.0,   // placeholder
    parameter real DRIVER_FALL_NS = 20.0,      // good low to RESET_N low, placeholder
    parameter real DRIVER_RISE_NS = 20.0,      // placeholder

    // HOLDER
    parameter real HOLD_RISE_V = 0.30,         // HOLD_N switching point, rising supply, placeholder
    parameter real HOLD_FALL_V = 0.28,         // placeholder
    parameter real TIMER_NS = 50000.0,         // start-up timer, placeholder
    parameter real TIMER_EN_NS = 50000.0       // timer after EN rises, placeholder
) (
    input  real  VDD,
    input  real  VSS,
    input  logic EN,
    input  logic TRIM4,
    input  logic TRIM3,
    input  logic TRIM2,
    input  logic TRIM1,
    input  logic TRIM0,
    output logic RESET_N = 1'b0,
    input  real  VRET,
    input  logic RET_EN,
    input  logic RTRIM4,
    input  logic RTRIM3,
    input  logic RTRIM2,
    input  logic RTRIM1,
    input  logic RTRIM0,
    output logic RET_N = 1'b0
);

  localparam int CODES = 32;

  // PINS
  // An unknown EN, RET_EN, TRIM or RTRIM bit reads as low, so neither output goes unknown.
  wire       enable = (EN === 1'b1);
  wire [4:0] code = {TRIM4 === 1'b1, TRIM3 === 1'b1, TRIM2 === 1'b1, TRIM1 === 1'b1, TRIM0 === 1'b1};
  wire       en_ret = enable && (RET_EN === 1'b1);   // EN_RET, the and gate of the top cell
  wire [4:0] ret_code = {RTRIM4 === 1'b1, RTRIM3 === 1'b1, RTRIM2 === 1'b1, RTRIM1 === 1'b1,
                         RTRIM0 === 1'b1};
  real       supply = 0.0;
  real       retention;

  always @(VDD or VSS) supply = VDD - VSS;
  assign retention = VRET - VSS;   // continuous: VRET may hold its level from time zero

  // REFERENCE
  function real vref_at(input real vdd);
    return VREF0 + S_VREF * (vdd - VDD0);
  endfunction

  // DIVIDER TABLES
  // One row of a table: a code not seen before, 0 < ratio_high < ratio_low < 1.
  task automatic read_row(input int file, input string name, input int i, inout bit [CODES-1:0] seen,
                          output int row, output real low, output real high);
    int count;
    count = $fscanf(file, "%d %f %f\n", row, low, high);
    if (count != 3 || row < 0 || row >= CODES || seen[row] || !(low > 0.0 && low < 1.0) ||
        !(high > 0.0 && high < low))
      $fatal(1, "assurebor: divider table %0s, bad row %0d", name, i);
    seen[row] = 1'b1;
  endtask

  real ratio_low[CODES];
  real ratio_high[CODES];

  initial begin
    if (DIVIDER == "") begin
      for (int i = 0; i < CODES; i++) begin
        real fall, rise;
        fall = LADDER_LOWEST_V + LADDER_STEP_V * i;
        rise = fall + LADDER_HYST_V;
        ratio_low[i] = (vref_at(fall) + OFFSET_FALL) / fall;
        ratio_high[i] = (vref_at(rise) + OFFSET_RISE) / rise;
      end
    end else begin
      int file, row;
      real low, high;
      bit [CODES-1:0] seen = 0;
      file = $fopen(DIVIDER, "r");
      if (file == 0) $fatal(1, "assurebor: cannot open divider table %0s", DIVIDER);
      for (int i = 0; i < CODES; i++) begin
        read_row(file, DIVIDER, i, seen, row, low, high);
        ratio_low[row] = low;
        ratio_high[row] = high;
      end
      $fclose(file);
    end
  end

  // The retention ladder divides VRET, while VREF follows VDD.
  real ratio_low_ret[CODES];
  real ratio_high_ret[CODES];

  initial begin
    if (DIVIDER_RET == "") begin
      for (int i = 0; i < CODES; i++) begin
        real fall, rise;
        fall = RET_LADDER_LOWEST_V + RET_LADDER_STEP_V * i;
        rise = fall + RET_LADDER_HYST_V;
        ratio_low_ret[i] = (vref_at(RET_LADDER_VDD_V) + OFFSET_FALL) / fall;
        ratio_high_ret[i] = (vref_at(RET_LADDER_VDD_V) + OFFSET_RISE) / rise;
      end
    end else begin
      int file, row;
      real low, high;
      bit [CODES-1:0] seen = 0;
      file = $fopen(DIVIDER_RET, "r");
      if (file == 0) $fatal(1, "assurebor: cannot open divider table %0s", DIVIDER_RET);
      for (int i = 0; i < CODES; i++) begin
        read_row(file, DIVIDER_RET, i, seen, row, low, high);
        ratio_low_ret[row] = low;
        ratio_high_ret[row] = high;
      end
      $fclose(file);
    end
  end

  // Thresholds that the equations give, for testbenches and reports: the trip solves
  // VDD * ratio = VREF0 + S_VREF * (VDD - VDD0) + offset.
  function real fall_threshold(input int at_code);
    return (VREF0 - S_VREF * VDD0 + OFFSET_FALL) / (ratio_low[at_code] - S_VREF);
  endfunction

  function real rise_threshold(input int at_code);
    return (VREF0 - S_VREF * VDD0 + OFFSET_RISE) / (ratio_high[at_code] - S_VREF);
  endfunction

  // Retention thresholds at a supply: VRET * ratio_ret = VREF(VDD) + offset.
  function real ret_fall_threshold(input int at_code, input real vdd);
    return (vref_at(vdd) + OFFSET_FALL) / ratio_low_ret[at_code];
  endfunction

  function real ret_rise_threshold(input int at_code, input real vdd);
    return (vref_at(vdd) + OFFSET_RISE) / ratio_high_ret[at_code];
  endfunction

  // HOLDER
  logic supply_valid = 1'b0;
  logic hold_n = 1'b0;

  always @(supply)
    if (supply >= HOLD_RISE_V) supply_valid = 1'b1;
    else if (supply < HOLD_FALL_V) supply_valid = 1'b0;

  // The timer restarts on every rise of the request; a fall clears HOLD_N at once.
  logic    hold_request;
  int      hold_change = 0;
  realtime valid_since = 0.0;

  assign hold_request = supply_valid && enable;

  always @(posedge supply_valid) valid_since = $realtime;

  always @(hold_request) begin
    hold_change++;
    if (!hold_request) hold_n = 1'b0;
    else
      fork
        begin
          int mine;
          mine = hold_change;
          #(valid_since < $realtime ? TIMER_EN_NS : TIMER_NS);
          if (mine == hold_change) hold_n = 1'b1;
        end
      join_none
  end

  // COMPARATOR
  logic hys;
  logic decision = 1'b0;
  logic out;
  real  vtap, vref;

  always @(supply or code or hys or enable) begin
    vref = vref_at(supply);
    vtap = supply * (hys ? ratio_high[code] : ratio_low[code]);
    if (!enable) decision = 1'b0;
    else if (decision) decision = vtap > vref + OFFSET_FALL;
    else decision = vtap > vref + OFFSET_RISE;
  end

  delay_line #(.RISE_NS(COMP_RISE_NS), .FALL_NS(COMP_FALL_NS)) comparator (.d(decision), .q(out));

  // OUTPUT STAGE
  // The deglitch capacitor is emptied at once while HOLD_N or EN is low.
  logic drive, filtered, good, driven;

  assign drive = out && hold_n && enable;

  delay_line #(.RISE_NS(DEGLITCH_RISE_NS), .FALL_NS(DEGLITCH_FALL_NS)) deglitch (.d(drive), .q(filtered));

  assign good = filtered && hold_n && enable;
  assign hys = !good;

  delay_line #(.RISE_NS(DRIVER_RISE_NS), .FALL_NS(DRIVER_FALL_NS)) driver (.d(good), .q(driven));

  // below the holder's switching point the driver holds RESET_N low with no delay
  always @(driven or supply_valid) RESET_N = driven && supply_valid;

  // RETENTION COMPARATOR
  // The same cell on VTAP_RET and the shared VREF, powered down while EN_RET is low.
  logic hys_ret;
  logic decision_ret = 1'b0;
  logic out_ret;
  real  vtap_ret, vref_ret;

  always @(supply or retention or ret_code or hys_ret or en_ret) begin
    vref_ret = vref_at(supply);
    vtap_ret = retention * (hys_ret ? ratio_high_ret[ret_code] : ratio_low_ret[ret_code]);
    if (!en_ret) decision_ret = 1'b0;
    else if (decision_ret) decision_ret = vtap_ret > vref_ret + OFFSET_FALL;
    else decision_ret = vtap_ret > vref_ret + OFFSET_RISE;
  end

  delay_line #(.RISE_NS(COMP_RISE_NS), .FALL_NS(COMP_FALL_NS)) comparator_ret (.d(decision_ret), .q(out_ret));

  // RETENTION OUTPUT STAGE
  // The same cell with RESET_N on its HOLD_N input and EN_RET on its EN input.
  logic drive_ret, filtered_ret, good_ret, driven_ret;

  assign drive_ret = out_ret && RESET_N && en_ret;

  delay_line #(.RISE_NS(DEGLITCH_RISE_NS), .FALL_NS(DEGLITCH_FALL_NS)) deglitch_ret (.d(drive_ret), .q(filtered_ret));

  assign good_ret = filtered_ret && RESET_N && en_ret;
  assign hys_ret = !good_ret;

  delay_line #(.RISE_NS(DRIVER_RISE_NS), .FALL_NS(DRIVER_FALL_NS)) driver_ret (.d(good_ret), .q(driven_ret));

  // low at once below the holder's switching point, as RESET_N
  always @(driven_ret or supply_valid) RET_N = driven_ret && supply_valid;

endmodule

// Inertial delay: a change reaches q only if d holds it for the whole delay.
module automatic delay_line #(
    parameter real RISE_NS = 0.0,
    parameter real FALL_NS = 0.0
) (
    input  logic d,
    output logic q = 1'b0
);

  int change = 0;

  always @(d) begin
    change++;
    fork
      begin
        int mine;
        logic value;
        mine = change;
        value = (d === 1'b1);
        #(value ? RISE_NS : FALL_NS);
        if (mine == change) q = value;
      end
    join_none
  end

endmodule
