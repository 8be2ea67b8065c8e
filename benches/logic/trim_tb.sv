// Closed-loop testbench of the trim logic with the behavioural analog model, run in Verilator.
module trim_tb;

  timeunit 1ns;
  timeprecision 1ps;

  parameter real R_PAIR = 3.8e3;
  parameter real R_DEG = 21e3;

  localparam real PERIOD    = 500.0;
  localparam int  LAST_EDGE = 38;     // rising edge after the CAL release that takes the fifth decision
  localparam real STOP_TIME = 5000.0;
  localparam int  SHOWN     = 40;     // failures printed in full

  logic       clk = 1'b0;
  logic       cal = 1'b0;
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

  trim_analog #(.R_PAIR(R_PAIR), .R_DEG(R_DEG), .PERIOD(PERIOD)) analog (
    .trim    (trim),
    .pre     (pre),
    .intg    (intg),
    .chop    (chop),
    .cmp_clk (cmp_clk),
    .cmp_out (cmp_out)
  );

  int  checks = 0;
  int  failures = 0;
  int  spoiled = 0;
  real duty = 0.5;

  task automatic check(logic good, string what);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= SHOWN)
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // CLOCK
  // A stop holds CLK at its level. The pending edge comes as soon as the
  // clock runs again, and stall_time records how long it waited.
  logic clock_running = 1'b1;
  real  stall_start;
  real  stall_time = 0.0;

  task automatic stall_if_stopped();
    if (!clock_running) begin
      stall_start = $realtime;
      wait (clock_running);
      stall_time = $realtime - stall_start;
    end
  endtask

  initial forever begin
    #(PERIOD * (1.0 - duty));
    stall_if_stopped();
    clk = 1'b1;
    #(PERIOD * duty);
    stall_if_stopped();
    clk = 1'b0;
  end

  // EDGE COUNT
  // Rising CLK edges and comparator clocks since the last CAL release.
  int  edges = 0;
  int  pulses = 0;
  real last_fall = -1.0;

  initial forever begin
    @(posedge clk);
    edges++;
  end

  initial forever begin
    @(negedge clk);
    last_fall = $realtime;
  end

  initial forever begin
    @(negedge cal);
    edges = 0;
    pulses = 0;
  end

  // COMPARISON TIMING
  // Each comparison integrates two periods straight and two chopped, after two
  // periods of precharge (the first after CAL, longer). Checked only with the
  // clock running.
  logic timed = 1'b1;

  initial forever begin
    @(posedge cmp_clk);
    check(clk === 1'b0 && $realtime == last_fall, "cmp_clk rose away from a falling CLK edge");
    if (timed) begin
      check(analog.window_straight > 2.0 * PERIOD - 0.01 && analog.window_straight < 2.0 * PERIOD + 0.01,
            $sformatf("straight integration lasted %0.3f ns", analog.window_straight));
      check(analog.window_chopped > 2.0 * PERIOD - 0.01 && analog.window_chopped < 2.0 * PERIOD + 0.01,
            $sformatf("chopped integration lasted %0.3f ns", analog.window_chopped));
      if (pulses == 0)
        check(analog.precharge_time > 2.0 * PERIOD - 0.01,
              $sformatf("first precharge lasted %0.3f ns", analog.precharge_time));
      else
        check(analog.precharge_time > 2.0 * PERIOD - 0.01 && analog.precharge_time < 2.0 * PERIOD + 0.01,
              $sformatf("precharge lasted %0.3f ns", analog.precharge_time));
    end
    pulses++;
  end

  // HOLD WATCH
  // Once the code holds, no output moves until CAL rises.
  logic holding = 1'b0;

  initial forever begin
    @(trim or pre or intg or chop or cmp_clk);
    if (holding && cal !== 1'b1)
      check(1'b0, $sformatf("output moved in hold: trim=%b pre=%b intg=%b chop=%b cmp_clk=%b",
                            trim, pre, intg, chop, cmp_clk));
  end

  // EXPECTED OUTPUTS
  // Edge 1 and 2 belong to the synchroniser. Each step takes seven edges from
  // edge 3 (two precharge; integrate straight, chopped, chopped, straight;
  // decide), so decisions fall on edges 10, 17, 24, 31 and 38. With late set,
  // the low half of the period is meant.
  function automatic logic [8:0] expected(int edge_count, logic [4:0] code, logic late);
    int         taken, phase;
    logic [4:0] decided;
    logic       comparator_clock;

    phase = (edge_count - 3) % 7;
    comparator_clock = edge_count >= 3 && edge_count < LAST_EDGE && phase == 6 && late;
    if (edge_count >= 3 && edge_count <= LAST_EDGE && phase == 0 && !late && edge_count > 3)
      comparator_clock = 1'b1;

    taken = edge_count < 10 ? 0 : (edge_count >= LAST_EDGE ? 5 : (edge_count - 10) / 7 + 1);
    decided = taken == 5 ? code : ((code >> (5 - taken)) << (5 - taken)) | (5'd1 << (4 - taken));
    if (edge_count < 3 || edge_count >= LAST_EDGE)
      return {decided, 3'b100, comparator_clock};
    return {decided, phase < 2, phase >= 2 && phase <= 5, phase == 3 || phase == 4, comparator_clock};
  endfunction

  function automatic logic [8:0] outputs();
    return {trim, pre, intg, chop, cmp_clk};
  endfunction

  localparam logic [8:0] RESET_OUTPUTS = {5'b10000, 4'b1000};

  // STIMULUS
  // CAL high for width ns; the outputs must reset at once.
  task automatic pulse_cal(real width, string label);
    holding = 1'b0;
    cal = 1'b1;
    #(width / 2.0);
    check(outputs() === RESET_OUTPUTS, $sformatf("%s: outputs %b while CAL is high", label, outputs()));
    #(width / 2.0);
    cal = 1'b0;
    #0.5;
    check(outputs() === RESET_OUTPUTS, $sformatf("%s: outputs %b after CAL fell", label, outputs()));
  endtask

  // From a CAL release, follow the search to its end and a few periods of
  // hold. The last trial must still stand at edge 37 (unless a resumed clock
  // has passed it) and the code at edge 38, and cmp_clk falls at the next
  // falling edge.
  task automatic finish_search(logic [4:0] code, string label);
    if (edges < LAST_EDGE) begin
      wait (edges == LAST_EDGE - 1);
      #100;
      check(trim === (code | 5'd1), $sformatf("%s: trim %b at edge %0d, expected %b", label, trim, LAST_EDGE - 1,
                                              code | 5'd1));
    end
    wait (edges == LAST_EDGE);
    #100;
    check(outputs() === {code, 4'b1001},
          $sformatf("%s: trim=%b pre=%b intg=%b chop=%b cmp_clk=%b after the last decision, expected trim %b",
                    label, trim, pre, intg, chop, cmp_clk, code));
    @(negedge clk);
    #1;
    check(outputs() === {code, 4'b1000}, $sformatf("%s: outputs %b in hold", label, outputs()));
    check(pulses == 5, $sformatf("%s: %0d comparisons, expected 5", label, pulses));
    holding = 1'b1;
    repeat (3) @(posedge clk);
    #100;
  endtask

  // Wait for the given rising edge after the release and go 100 ns into the
  // high or the low half of its period.
  task automatic reach(int edge_count, logic late);
    if (edge_count == 0) begin
      #50;
      return;
    end
    wait (edges == edge_count);
    if (late)
      @(negedge clk);
    #100;
  endtask

  // Reference search with the model, where one step integrates longer.
  function automatic logic [4:0] search_result(int stretched_step, real straight_extra, real chopped_extra);
    logic [4:0] code = 5'b10000;
    for (int step = 0; step < 5; step++) begin
      real straight = 2.0 * PERIOD + (step == stretched_step ? straight_extra : 0.0);
      real chopped = 2.0 * PERIOD + (step == stretched_step ? chopped_extra : 0.0);
      if (analog.decision(code, straight, chopped))
        code[4 - step] = 1'b0;
      if (step < 4)
        code[3 - step] = 1'b1;
    end
    return code;
  endfunction

  string      label;
  logic [4:0] target;
  real        widths [3] = '{2.0, 200.0, 1500.0};
  logic [4:0] first_targets [2] = '{5'd21, 5'd31};
  logic [4:0] second_targets [2] = '{5'd10, 5'd0};
  logic [4:0] stop_targets [2] = '{5'd21, 5'd10};
  real        short_widths [5] = '{1.0, 10.0, 100.0, 240.0, 350.0};

  initial begin
    $display("model: r_pair %0.6e Ohm, r_deg %0.6e Ohm", R_PAIR, R_DEG);

    // POWER-UP
    #1;
    pulse_cal(3.0 * PERIOD + 10.0, "power-up");
    finish_search(5'd16, "power-up search, target 16");

    // EVERY TARGET
    // At the two ends of the duty range and in the middle
    for (int duty_index = 0; duty_index < 3; duty_index++) begin
      duty = 0.45 + 0.05 * duty_index;
      for (int code = 0; code < 32; code++) begin
        label = $sformatf("duty %0.2f, target %0d", duty, code);
        analog.retarget(code[4:0]);
        pulse_cal(600.0, label);
        finish_search(code[4:0], label);
      end
    end
    duty = 0.5;

    // CAL IN EVERY STATE
    // A first search is cut after interrupt_edge edges (0 is before the first
    // edge, 1 and 2 the synchroniser, 38 to 40 hold), in the high or the low
    // half of the period, by a glitch, a pulse inside one period, or the
    // three periods of the datasheet.
    for (int pair = 0; pair < 2; pair++)
      for (int width_index = 0; width_index < 3; width_index++)
        for (int interrupt_edge = 0; interrupt_edge <= LAST_EDGE + 2; interrupt_edge++)
          for (int late = 0; late < 2; late++) begin
            if (interrupt_edge == 0 && late != 0)
              continue;
            label = $sformatf("CAL of %0.0f ns after edge %0d%s, targets %0d then %0d",
                              widths[width_index], interrupt_edge, late != 0 ? " (low half)" : "",
                              first_targets[pair], second_targets[pair]);
            analog.retarget(first_targets[pair]);
            pulse_cal(600.0, label);
            reach(interrupt_edge, late[0]);
            if (interrupt_edge > 0)
              check(outputs() === expected(interrupt_edge, first_targets[pair], late[0]),
                    $sformatf("%s: outputs %b before CAL, expected %b", label, outputs(),
                              expected(interrupt_edge, first_targets[pair], late[0])));

            analog.retarget(second_targets[pair]);
            pulse_cal(widths[width_index], label);
            finish_search(second_targets[pair], label);
          end

    // STOPPED CLOCK
    // The outputs hold while CLK stands still, and the search runs on when it
    // returns. A stop while INTG is high lengthens the straight integration in
    // the first and last integration periods and the chopped one in the two
    // between, and the larger ramp clears the trial bit. A stop in any other
    // phase leaves the result as it was, because the model's plates do not
    // leak. The next CAL pulse gives a whole search.
    for (int target_index = 0; target_index < 2; target_index++)
      for (int stop_edge = 1; stop_edge <= LAST_EDGE + 2; stop_edge++)
        for (int late = 0; late < 2; late++) begin
          logic [8:0] frozen;
          logic [4:0] spoiled_code;
          int         phase;
          real        straight_extra, chopped_extra;

          target = stop_targets[target_index];
          label = $sformatf("clock stopped %s after edge %0d, target %0d", late != 0 ? "low" : "high", stop_edge,
                            target);
          analog.retarget(target);
          pulse_cal(600.0, label);
          reach(stop_edge, late[0]);

          timed = 1'b0;
          clock_running = 1'b0;
          frozen = outputs();
          check(frozen === expected(stop_edge, target, late[0]),
                $sformatf("%s: outputs %b at the stop, expected %b", label, frozen, expected(stop_edge, target, late[0])));
          #(STOP_TIME);
          check(outputs() === frozen, $sformatf("%s: outputs moved from %b to %b with the clock stopped",
                                                label, frozen, outputs()));
          clock_running = 1'b1;
          #1;

          phase = (stop_edge - 3) % 7;
          straight_extra = stop_edge >= 3 && stop_edge < LAST_EDGE && (phase == 2 || phase == 5) ? stall_time : 0.0;
          chopped_extra = stop_edge >= 3 && stop_edge < LAST_EDGE && (phase == 3 || phase == 4) ? stall_time : 0.0;
          spoiled_code = search_result(stop_edge < 3 ? -1 : (stop_edge - 3) / 7, straight_extra, chopped_extra);
          if (straight_extra + chopped_extra > 0.0)
            check(spoiled_code[4 - (stop_edge - 3) / 7] === 1'b0,
                  $sformatf("%s: the lengthened integration kept its trial bit", label));
          if (spoiled_code != target)
            spoiled++;
          if (stop_edge < LAST_EDGE)
            finish_search(spoiled_code, {label, ", resumed"});
          else begin
            #(3.0 * PERIOD);
            check(trim === target && pre === 1'b1 && intg === 1'b0 && chop === 1'b0,
                  $sformatf("%s: hold lost, trim %b", label, trim));
          end
          timed = 1'b1;

          analog.retarget(target);
          pulse_cal(600.0, {label, ", next CAL"});
          finish_search(target, {label, ", next CAL"});
        end
    $display("clock stops that spoiled the code: %0d of %0d", spoiled, 2 * 2 * (LAST_EDGE + 2));

    // CAL WITH THE CLOCK STOPPED
    // The outputs reset at once and stay reset until CLK returns, and the
    // search from the release is whole.
    for (int stop_edge = 1; stop_edge <= LAST_EDGE; stop_edge += 3) begin
      label = $sformatf("CAL with the clock stopped after edge %0d", stop_edge);
      analog.retarget(5'd9);
      pulse_cal(600.0, label);
      reach(stop_edge, 1'b0);
      timed = 1'b0;
      clock_running = 1'b0;
      #1000;
      analog.retarget(5'd22);
      pulse_cal(300.0, label);
      #2000;
      check(outputs() === RESET_OUTPUTS, $sformatf("%s: outputs %b before the clock returned", label, outputs()));
      clock_running = 1'b1;
      timed = 1'b1;
      finish_search(5'd22, label);
    end

    // CAL SHORTER THAN ITS MINIMUM
    // CAL sets the synchroniser without a clock edge, so a pulse of any
    // width resets the logic at once and a whole search starts from its
    // falling edge, mid-search and in hold alike.
    foreach (short_widths[index])
      for (int place = 0; place < 2; place++) begin
        label = $sformatf("CAL of %0.0f ns %s", short_widths[index], place != 0 ? "in hold" : "at edge 15");
        analog.retarget(5'd27);
        pulse_cal(600.0, label);
        if (place != 0)
          finish_search(5'd27, label);
        else
          reach(15, 1'b0);
        analog.retarget(5'd5);
        pulse_cal(short_widths[index], label);
        finish_search(5'd5, label);
      end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A stuck search must still end the run.
  initial begin
    #100ms;
    $display("time-out: the testbench ran past 100 ms");
    $finish;
  end

endmodule
