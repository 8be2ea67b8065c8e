// Successive-approximation search of the Croleap trim code.
module croleap_trim (
  input  logic       clk,
  input  logic       cal,
  input  logic       cmp_out,
  output logic [4:0] trim,
  output logic       pre,
  output logic       intg,
  output logic       chop,
  output logic       cmp_clk
);

  typedef enum logic [3:0] {
    START,
    PRECHARGE_FIRST,
    PRECHARGE_SECOND,
    INTEGRATE_STRAIGHT_FIRST,
    INTEGRATE_CHOPPED_FIRST,
    INTEGRATE_CHOPPED_SECOND,
    INTEGRATE_STRAIGHT_SECOND,
    DECIDE,
    HOLD
  } phase_t;

  logic [1:0] synchroniser;
  logic       reset;
  phase_t     phase;
  logic [2:0] trial_bit;

  // CAL SYNCHRONISER
  always_ff @(posedge clk or posedge cal)
    if (cal)
      synchroniser <= 2'b11;
    else
      synchroniser <= {synchroniser[0], 1'b0};

  assign reset = synchroniser[1];

  // SEARCH SEQUENCE
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      phase     <= START;
      trial_bit <= 3'd4;
      trim      <= 5'b10000;
      pre       <= 1'b1;
      intg      <= 1'b0;
      chop      <= 1'b0;
    end else begin
      case (phase)
        START:
          phase <= PRECHARGE_FIRST;

        PRECHARGE_FIRST:
          phase <= PRECHARGE_SECOND;

        PRECHARGE_SECOND: begin
          phase <= INTEGRATE_STRAIGHT_FIRST;
          pre   <= 1'b0;
          intg  <= 1'b1;
        end

        // Straight, chopped, chopped, straight. The replica's offset moves the
        // plates at both chops by opposite amounts, so the charge shared there
        // cancels as well as the offset's own charge.
        INTEGRATE_STRAIGHT_FIRST: begin
          phase <= INTEGRATE_CHOPPED_FIRST;
          chop  <= 1'b1;
        end

        INTEGRATE_CHOPPED_FIRST:
          phase <= INTEGRATE_CHOPPED_SECOND;

        INTEGRATE_CHOPPED_SECOND: begin
          phase <= INTEGRATE_STRAIGHT_SECOND;
          chop  <= 1'b0;
        end

        INTEGRATE_STRAIGHT_SECOND: begin
          phase <= DECIDE;
          intg  <= 1'b0;
        end

        DECIDE: begin
          pre <= 1'b1;
          if (cmp_out)
            trim[trial_bit] <= 1'b0;
          if (trial_bit == 3'd0)
            phase <= HOLD;
          else begin
            phase                  <= PRECHARGE_FIRST;
            trial_bit              <= trial_bit - 3'd1;
            trim[trial_bit - 3'd1] <= 1'b1;
          end
        end

        default:
          phase <= HOLD;
      endcase
    end

  // COMPARATOR CLOCK
  // Clocked on the falling edge to give the preamplifier half a period to
  // settle after the replica capacitor freezes at the start of DECIDE.
  always_ff @(negedge clk or posedge reset)
    if (reset)
      cmp_clk <= 1'b0;
    else
      cmp_clk <= (phase == DECIDE);

endmodule
