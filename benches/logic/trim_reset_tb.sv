// Reset test of the trim logic from unknown inputs and registers, run in Icarus.
module trim_reset_case #(
  parameter string LABEL       = "",
  parameter real   R_PAIR      = 3.8e3,
  parameter real   R_DEG       = 21e3,
  parameter real   CLOCK_START = 200.0,   // CLK leaves x (ns)
  parameter real   CAL_START   = 1000.0,  // CAL rises (ns)
  parameter real   CAL_WIDTH   = 1500.0,
  parameter bit    CAL_LOW     = 1'b0,    // CAL low from 10 ns until it rises
  parameter int    TARGET      = 21
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam int LAST_EDGE = 38;

  logic       clk;
  logic       cal;
  logic       cmp_out;
  logic [4:0] trim;
  logic       pre, intg, chop, cmp_clk;

  croleap_trim dut (
    .clk     (clk),
    .cal     (cal),
    .cmp_out (cmp_out),
    .trim    (trim),
    .pre     (pre),
    .intg    (intg),
    .chop    (chop),
    .cmp_clk (cmp_clk)
  );

  trim_analog #(.R_PAIR(R_PAIR), .R_DEG(R_DEG), .TARGET(TARGET)) analog (
    .trim    (trim),
    .pre     (pre),
    .intg    (intg),
    .chop    (chop),
    .cmp_clk (cmp_clk),
    .cmp_out (cmp_out)
  );

  int   unknown = 0;
  int   checks = 0;
  int   failures = 0;
  logic armed = 1'b0;
  logic done = 1'b0;

  function automatic logic [8:0] outputs();
    return {trim, pre, intg, chop, cmp_clk};
  endfunction

  task automatic inspect(string where);
    logic [8:0] value = outputs();
    int         bad = 0;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
        bad++;
    checks++;
    if (bad > 0) begin
      if (unknown == 0)
        $display("%s: unknown output at %0.3f ns (%s): trim=%b pre=%b intg=%b chop=%b cmp_clk=%b",
                 LABEL, $realtime, where, trim, pre, intg, chop, cmp_clk);
      unknown += bad;
    end
  endtask

  // STIMULUS
  initial begin
    #(CLOCK_START);
    clk = 1'b0;
    forever begin
      #250 clk = 1'b1;
      #250 clk = 1'b0;
    end
  end

  initial begin
    if (CAL_LOW) begin
      #10 cal = 1'b0;
      #(CAL_START - 10.0);
    end else
      #(CAL_START);
    $display("%s: before CAL trim=%b pre=%b intg=%b chop=%b cmp_clk=%b cmp_out=%b", LABEL, trim, pre, intg, chop,
             cmp_clk, cmp_out);
    cal = 1'b1;
    #(CAL_WIDTH) cal = 1'b0;

    repeat (LAST_EDGE) @(posedge clk);
    #100;
    checks++;
    if (trim !== TARGET) begin
      failures++;
      $display("%s: search ended at trim=%b, expected %b", LABEL, trim, TARGET[4:0]);
    end
    repeat (3) @(posedge clk);
    #100 inspect("hold");
    done = 1'b1;
  end

  // UNKNOWN OUTPUTS
  // From 1 ps after CAL rises, at every output change and 1 ns after every
  // CLK edge, through the search and into hold.
  initial begin
    @(posedge cal);
    #0.001;
    armed = 1'b1;
    inspect("CAL rose");
    checks++;
    if (outputs() !== {5'b10000, 4'b1000}) begin
      failures++;
      $display("%s: outputs %b after CAL rose, expected the reset code", LABEL, outputs());
    end
  end

  always @(trim, pre, intg, chop, cmp_clk)
    if (armed && !done)
      inspect("output change");

  always @(clk)
    if (armed && !done) begin
      #1;
      inspect("CLK edge");
    end

endmodule


module trim_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  parameter real R_PAIR = 3.8e3;
  parameter real R_DEG = 21e3;

  // CASES
  // Every input is x at power-up. CAL rises from x or from low, for the
  // datasheet's three periods, inside one period, or as a 2 ns glitch while
  // CLK is still unknown.
  trim_reset_case #(.LABEL("three periods"), .R_PAIR(R_PAIR), .R_DEG(R_DEG),
                    .CLOCK_START(200.0), .CAL_START(1100.0), .CAL_WIDTH(1500.0), .TARGET(21)) three_periods ();
  trim_reset_case #(.LABEL("glitch before the clock"), .R_PAIR(R_PAIR), .R_DEG(R_DEG),
                    .CLOCK_START(3000.0), .CAL_START(100.0), .CAL_WIDTH(2.0), .TARGET(10)) glitch_before_clock ();
  trim_reset_case #(.LABEL("inside one period"), .R_PAIR(R_PAIR), .R_DEG(R_DEG),
                    .CLOCK_START(0.0), .CAL_START(1280.0), .CAL_WIDTH(100.0), .TARGET(31)) inside_period ();
  trim_reset_case #(.LABEL("CAL low first"), .R_PAIR(R_PAIR), .R_DEG(R_DEG),
                    .CLOCK_START(50.0), .CAL_START(4100.0), .CAL_WIDTH(600.0), .CAL_LOW(1'b1),
                    .TARGET(0)) cal_low_first ();

  initial begin
    $display("model: r_pair %0.6e Ohm, r_deg %0.6e Ohm", R_PAIR, R_DEG);
    wait (three_periods.done && glitch_before_clock.done && inside_period.done && cal_low_first.done);
    $display("checks = %0d", three_periods.checks + glitch_before_clock.checks + inside_period.checks +
                             cal_low_first.checks);
    $display("failures = %0d", three_periods.failures + glitch_before_clock.failures + inside_period.failures +
                               cal_low_first.failures);
    $display("unknown_outputs = %0d", three_periods.unknown + glitch_before_clock.unknown + inside_period.unknown +
                                      cal_low_first.unknown);
    $finish;
  end

  initial begin
    #1ms;
    $display("time-out: the reset test ran past 1 ms");
    $finish;
  end

endmodule
