module trim_cal_restart_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real HALF_PERIOD = 250.0;  // 2 MHz
  localparam int  LAST_EDGE   = 38;     // edge after the CAL release that takes the last decision
  localparam real RESOLVE     = 50.0;   // comparator and SR latch delay after the rising cmp_clk

  logic       clk = 1'b0;
  logic       cal;
  logic       cmp_out = 1'b0;
  logic [4:0] trim;
  logic       pre, intg, chop, cmp_clk;

  logic       clock_running = 1'b1;
  logic [4:0] target = 5'd0;
  logic       armed = 1'b0;
  int         passed = 0;
  int         failed = 0;
  int         errors = 0;
  realtime    last_clock_rise = 0.0;
  realtime    last_clock_fall = 0.0;
  realtime    last_cal_rise = 0.0;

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

  // CLOCK
  // The clock toggles on a fixed grid, so a stop leaves it at its level and a
  // restart continues on the same grid.
  initial forever begin
    #(HALF_PERIOD);
    if (clock_running) begin
      if (clk)
        last_clock_fall = $realtime;
      else
        last_clock_rise = $realtime;
      clk = ~clk;
    end
  end

  // COMPARATOR MODEL
  // Latched on the rising cmp_clk like the StrongARM and its SR latch. The
  // result appears RESOLVE later and holds until the next rising cmp_clk, so
  // a decision sampled too soon after cmp_clk rises gets the previous result.
  always @(posedge cmp_clk)
    cmp_out <= #(RESOLVE) (trim > target);

  // UNKNOWN OUTPUTS
  always @(trim, pre, intg, chop, cmp_clk, clk)
    if (armed && (^{trim, pre, intg, chop, cmp_clk}) === 1'bx) begin
      errors++;
      $display("%t: unknown output trim=%b pre=%b intg=%b chop=%b cmp_clk=%b",
               $realtime, trim, pre, intg, chop, cmp_clk);
    end

  // STRAY CHANGES
  // CAL only ever clears cmp_clk, so cmp_clk rises on a falling CLK edge alone.
  always @(trim, pre, intg, chop)
    if (armed && $realtime != last_clock_rise && $realtime != last_cal_rise) begin
      errors++;
      $display("%t: trim, pre, intg or chop changed away from a rising CLK or CAL edge", $realtime);
    end

  always @(posedge cmp_clk)
    if (armed && $realtime != last_clock_fall) begin
      errors++;
      $display("%t: cmp_clk rose away from a falling CLK edge", $realtime);
    end

  always @(negedge cmp_clk)
    if (armed && $realtime != last_clock_fall && $realtime != last_cal_rise) begin
      errors++;
      $display("%t: cmp_clk fell away from a falling CLK or CAL edge", $realtime);
    end

  // EXPECTED OUTPUTS
  // Edges count from the CAL release. Edges 1 and 2 belong to the
  // synchroniser, each step has seven edges from edge 3, and the fifth
  // decision is taken at edge 38. The period after edge 3 + 7 * step + 6 is
  // the decide period, and cmp_clk is high from its falling edge to the
  // falling edge of the period after it.
  function automatic logic decide_period(int edge_count);
    return edge_count >= 3 && edge_count < LAST_EDGE && (edge_count - 3) % 7 == 6;
  endfunction

  // Outputs in the period after edge_count, in its high half or, with late
  // set, in its low half.
  function automatic logic [8:0] expected_outputs(int edge_count, logic [4:0] code, logic late);
    int         step, phase, trial;
    logic [4:0] upper;
    logic       comparator_clock;

    comparator_clock = decide_period(late ? edge_count : edge_count - 1);
    if (edge_count < 3)
      return {5'b10000, 3'b100, comparator_clock};
    if (edge_count >= LAST_EDGE)
      return {code, 3'b100, comparator_clock};

    step  = (edge_count - 3) / 7;
    phase = (edge_count - 3) % 7;
    trial = 4 - step;
    upper = (code >> (trial + 1)) << (trial + 1);

    // chop in the middle two integration periods
    return {upper | (5'd1 << trial), phase < 2, phase >= 2 && phase <= 5,
            phase == 3 || phase == 4, comparator_clock};
  endfunction

  function automatic logic [8:0] outputs_now();
    return {trim, pre, intg, chop, cmp_clk};
  endfunction

  task automatic compare(logic [8:0] expected, string where);
    if (outputs_now() !== expected) begin
      errors++;
      $display("%t: %s: trim=%b pre=%b intg=%b chop=%b cmp_clk=%b, expected trim=%b pre=%b intg=%b chop=%b cmp_clk=%b",
               $realtime, where, trim, pre, intg, chop, cmp_clk, expected[8:4],
               expected[3], expected[2], expected[1], expected[0]);
    end
  endtask

  // Check edges first_edge to last_edge of a search, counted from the CAL
  // release, and the falling edges between them, and return 100 ns after the
  // last rising edge.
  task automatic follow_search(int first_edge, int last_edge, logic [4:0] code, string label);
    for (int edge_count = first_edge; edge_count <= last_edge; edge_count++) begin
      @(posedge clk);
      #10 compare(expected_outputs(edge_count, code, 1'b0), $sformatf("%s, edge %0d", label, edge_count));
      if (edge_count < last_edge) begin
        @(negedge clk);
        #10 compare(expected_outputs(edge_count, code, 1'b1),
                    $sformatf("%s, falling edge after edge %0d", label, edge_count));
      end
    end
    if (last_edge >= first_edge)
      #90;
  endtask

  task automatic pulse_cal(real width);
    last_cal_rise = $realtime;
    cal = 1'b1;
    #1 compare({5'b10000, 4'b1000}, "while CAL is high");
    #(width - 1.0);
    cal = 1'b0;
    #1 compare({5'b10000, 4'b1000}, "just after CAL release");
  endtask

  task automatic close_test(string label);
    if (errors == 0)
      passed++;
    else begin
      failed++;
      $display("FAIL %s (%0d errors)", label, errors);
    end
    errors = 0;
  endtask

  // Wait until 100 ns after a rising edge.
  task automatic align_to_edge();
    @(posedge clk);
    #100;
  endtask

  // CAL pulse widths, their starts after 100 ns past an edge, and the
  // targets before and after the pulse
  real        widths [3] = '{40.0, 650.0, 1200.0};
  real        offsets [3] = '{0.0, 200.0, 300.0};
  logic [4:0] first_targets [3] = '{5'd21, 5'd31, 5'd0};
  logic [4:0] second_targets [3] = '{5'd9, 5'd0, 5'd31};

  initial begin
    string label;

    // RESET FROM POWER-UP
    #1 cal = 1'b1;
    #1 compare({5'b10000, 4'b1000}, "CAL high at power-up");
    armed = 1'b1;
    repeat (3) align_to_edge();
    cal = 1'b0;
    follow_search(1, LAST_EDGE + 8, 5'd0, "power-up search, target 0");
    close_test("power-up search");

    // EVERY TARGET
    for (int code = 0; code < 32; code++) begin
      target = code;
      pulse_cal(600.0);
      label = $sformatf("search, target %0d", code);
      follow_search(1, LAST_EDGE + 8, target, label);
      close_test(label);
    end

    // CAL IN EVERY PERIOD
    // The first search is cut by CAL after interrupt_edge edges (0 is the
    // period between the release and the first edge, 38 and 39 are in hold).
    // Pulses start in the high or the low clock phase, and either stay
    // between two edges or span one or two of them.
    for (int pair = 0; pair < 3; pair++)
      for (int variant = 0; variant < 3; variant++)
        for (int interrupt_edge = 0; interrupt_edge <= LAST_EDGE + 1; interrupt_edge++) begin
          label = $sformatf("CAL after edge %0d, %0.0f ns at +%0.0f ns, targets %0d then %0d",
                            interrupt_edge, widths[variant], 100.0 + offsets[variant],
                            first_targets[pair], second_targets[pair]);
          target = first_targets[pair];
          pulse_cal(500.0);
          follow_search(1, interrupt_edge, target, label);
          #(offsets[variant]);

          target = second_targets[pair];
          pulse_cal(widths[variant]);
          follow_search(1, LAST_EDGE + 8, target, label);
          close_test(label);
        end

    // CLOCK STOPPED, THEN CAL
    // Outputs must reset at once with the clock stopped and stay there until
    // the clock returns; the search after the release must be whole.
    for (int stop_edge = 1; stop_edge <= LAST_EDGE; stop_edge++)
      for (int stopped_high = 0; stopped_high < 2; stopped_high++) begin
        logic [8:0] frozen;
        label = $sformatf("clock stopped %s after edge %0d, then CAL",
                          stopped_high ? "high" : "low", stop_edge);
        target = 5'd9;
        pulse_cal(600.0);
        follow_search(1, stop_edge, target, label);
        if (!stopped_high)
          #200;
        clock_running = 1'b0;
        frozen = outputs_now();
        #1000 compare(frozen, {label, ", clock stopped"});

        target = 5'd22;
        pulse_cal(300.0);
        #2000 compare({5'b10000, 4'b1000}, {label, ", CAL released with the clock stopped"});
        clock_running = 1'b1;
        follow_search(1, LAST_EDGE + 8, target, label);
        close_test(label);
      end

    // CLOCK STOPPED, THEN RESUMED
    // The spoiled search runs on from where it stopped, and the next CAL
    // pulse gives a whole search.
    for (int stop_edge = 1; stop_edge <= LAST_EDGE; stop_edge++) begin
      logic [8:0] frozen;
      label = $sformatf("clock held 1 us after edge %0d, then resumed", stop_edge);
      target = 5'd13;
      pulse_cal(600.0);
      follow_search(1, stop_edge, target, label);
      clock_running = 1'b0;
      frozen = outputs_now();
      #1000 compare(frozen, {label, ", clock stopped"});
      clock_running = 1'b1;
      follow_search(stop_edge + 1, LAST_EDGE + 1, target, label);

      target = 5'd18;
      pulse_cal(600.0);
      follow_search(1, LAST_EDGE + 8, target, {label, ", next search"});
      close_test(label);
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

endmodule
