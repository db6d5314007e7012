// Real-number model of the assurebor brown-out and power-on reset supervisor.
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
    output logic RESET_N = 1'b0
);

  localparam int CODES = 32;

  // PINS
  // An unknown EN or TRIM bit reads as low, so RESET_N never goes unknown.
  wire       enable = (EN === 1'b1);
  wire [4:0] code = {TRIM4 === 1'b1, TRIM3 === 1'b1, TRIM2 === 1'b1, TRIM1 === 1'b1, TRIM0 === 1'b1};
  real       supply = 0.0;

  always @(VDD or VSS) supply = VDD - VSS;

  // REFERENCE
  function real vref_at(input real vdd);
    return VREF0 + S_VREF * (vdd - VDD0);
  endfunction

  // DIVIDER TABLE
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
      int file, count, row;
      real low, high;
      bit seen[CODES];
      file = $fopen(DIVIDER, "r");
      if (file == 0) $fatal(1, "assurebor: cannot open divider table %0s", DIVIDER);
      for (int i = 0; i < CODES; i++) begin
        count = $fscanf(file, "%d %f %f\n", row, low, high);
        if (count != 3 || row < 0 || row >= CODES || seen[row] || !(low > 0.0 && low < 1.0) ||
            !(high > 0.0 && high < low))
          $fatal(1, "assurebor: divider table %0s, bad row %0d", DIVIDER, i);
        seen[row] = 1'b1;
        ratio_low[row] = low;
        ratio_high[row] = high;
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
