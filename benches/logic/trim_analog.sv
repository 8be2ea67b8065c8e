// Behavioural replica integrator, StrongARM comparator and trim DAC for the logic benches.
module trim_analog #(
  parameter real R_PAIR    = 3.8e3,   // the pair's own 2/gm1 (Ohm)
  parameter real R_DEG     = 21e3,    // degeneration at UNITS_REF (Ohm)
  parameter real UNITS_REF = 133.0,   // DAC units of code 16
  parameter real C_REP     = 10e-12,
  parameter real V_IN      = 25e-3,   // between the input taps
  parameter real V_TH      = 150e-3,  // between the threshold taps
  parameter real OFFSET    = 2e-3,    // replica input offset
  parameter real PERIOD    = 500.0,   // ns
  parameter real RESOLVE   = 50.0,    // ns from the rising cmp_clk to cmp_out
  parameter int  TARGET    = 16
) (
  input  logic [4:0] trim,
  input  logic       pre,
  input  logic       intg,
  input  logic       chop,
  input  logic       cmp_clk,
  output logic       cmp_out
);

  timeunit 1ns;
  timeprecision 1ps;

  real        plate = 0.0;            // differential plate voltage (V)
  real        trip;                   // comparator trip (V)
  real        last_update = 0.0;
  logic       pre_state = 1'b0;
  logic       intg_state = 1'b0;
  logic       chop_state = 1'b0;
  logic [4:0] trim_state = 5'd0;
  real        straight_time = 0.0;    // integration so far, chop low and chop high (ns)
  real        chopped_time = 0.0;
  real        precharge_start = 0.0;

  // last whole comparison, read by the testbench
  real        window_straight = 0.0;
  real        window_chopped = 0.0;
  real        precharge_time = 0.0;

  // CODE TO GM
  function automatic int step(logic [1:0] segment);
    case (segment)
      2'd0:    return 4;
      2'd1:    return 6;
      2'd2:    return 9;
      default: return 16;
    endcase
  endfunction

  function automatic int units(logic [4:0] code);
    int total = 53;
    for (int segment = 0; segment < int'(code[4:3]); segment++)
      total += 8 * step(segment[1:0]);
    return total + int'(code[2:0]) * step(code[4:3]);
  endfunction

  function automatic real gm(logic [4:0] code);
    return 1.0 / (R_PAIR + R_DEG * $sqrt(UNITS_REF / units(code)));
  endfunction

  // Plate voltage at the decision after the given integration times (ns).
  function automatic real plate_after(logic [4:0] code, real straight, real chopped);
    return -V_TH / 2.0 + gm(code) * (V_IN * (straight + chopped) + OFFSET * (straight - chopped)) * 1e-9 / C_REP;
  endfunction

  function automatic logic decision(logic [4:0] code, real straight, real chopped);
    return plate_after(code, straight, chopped) > trip;
  endfunction

  // TRIP LEVEL
  // Half a step above the target's ramp after two periods straight and two
  // chopped, so that the search ends exactly on the target. Code 31 takes the
  // step below it.
  function automatic real trip_for(logic [4:0] code);
    real here = plate_after(code, 2.0 * PERIOD, 2.0 * PERIOD);
    if (code != 5'd31)
      return (here + plate_after(code + 5'd1, 2.0 * PERIOD, 2.0 * PERIOD)) / 2.0;
    return here + (here - plate_after(code - 5'd1, 2.0 * PERIOD, 2.0 * PERIOD)) / 2.0;
  endfunction

  task automatic retarget(logic [4:0] code);
    trip = trip_for(code);
  endtask

  initial trip = trip_for(TARGET[4:0]);

  // REPLICA
  // The chop swaps the replica's input and output together, so its offset
  // cancels over equal halves while the signal ramp adds.
  function automatic real plate_now();
    if (pre_state === 1'b1)
      return -V_TH / 2.0;
    if (intg_state === 1'b1)
      return plate + gm(trim_state) * (V_IN + (chop_state === 1'b1 ? -OFFSET : OFFSET)) *
             ($realtime - last_update) * 1e-9 / C_REP;
    return plate;
  endfunction

  initial forever begin
    @(trim or pre or intg or chop);
    plate = plate_now();
    if (intg_state === 1'b1) begin
      if (chop_state === 1'b1)
        chopped_time += $realtime - last_update;
      else
        straight_time += $realtime - last_update;
    end
    last_update = $realtime;

    if (intg_state === 1'b1 && intg !== 1'b1) begin
      window_straight = straight_time;
      window_chopped = chopped_time;
    end
    if (intg_state !== 1'b1 && intg === 1'b1) begin
      straight_time = 0.0;
      chopped_time = 0.0;
    end
    if (pre_state !== 1'b1 && pre === 1'b1)
      precharge_start = $realtime;
    if (pre_state === 1'b1 && pre !== 1'b1)
      precharge_time = $realtime - precharge_start;

    pre_state = pre;
    intg_state = intg;
    chop_state = chop;
    trim_state = trim;
    if (pre_state === 1'b1)
      plate = -V_TH / 2.0;
  end

  // COMPARATOR
  // The SR latch after the StrongARM holds the result until the next rising
  // cmp_clk, and starts unknown.
  always @(posedge cmp_clk)
    cmp_out <= #(RESOLVE) plate_now() > trip;

endmodule
