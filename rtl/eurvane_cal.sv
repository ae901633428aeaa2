// Power-up offset calibration controller for the Eurvane PTAT amplifier.
module eurvane_cal (
    input  logic       CLK,
    input  logic       PGOOD,
    input  logic       SIGN,
    output logic       CAL,
    output logic       LATCH,
    output logic       ZERO,
    output logic [5:0] TRIM,
    output logic       CAL_DONE
);

  typedef enum logic [2:0] {
    WAIT,
    HOLD,
    SEARCH,
    RELEASE,
    DONE
  } step_t;

  localparam int WaitCycles = 32;
  localparam int HoldCycles = 2;
  localparam int BitCycles = 5;
  localparam int ZeroCycles = 2;
  localparam int ReleaseCycles = 2;

  logic [1:0] pgood_sync;
  logic       ready;
  step_t      step;
  logic [4:0] count;
  logic [2:0] bit_index;
  logic       step_end;

  // RESET SYNCHRONISER
  always_ff @(posedge CLK or negedge PGOOD)
    if (!PGOOD) pgood_sync <= '0;
    else pgood_sync <= {pgood_sync[0], 1'b1};

  assign ready = pgood_sync[1];

  // SEQUENCER
  always_comb
    case (step)
      WAIT:    step_end = (count == 5'(WaitCycles - 1));
      HOLD:    step_end = (count == 5'(HoldCycles - 1));
      SEARCH:  step_end = (count == 5'(BitCycles - 1));
      RELEASE: step_end = (count == 5'(ReleaseCycles - 1));
      default: step_end = 1'b0;
    endcase

  always_ff @(posedge CLK or negedge ready)
    if (!ready) begin
      step      <= WAIT;
      count     <= '0;
      bit_index <= 3'd5;
      CAL       <= 1'b0;
      LATCH     <= 1'b0;
      ZERO      <= 1'b0;
      CAL_DONE  <= 1'b0;
    end else begin
      count <= step_end ? '0 : count + 5'd1;

      case (step)
        WAIT:
        if (step_end) begin
          step <= HOLD;
          CAL  <= 1'b1;
        end

        HOLD:
        if (step_end) begin
          step <= SEARCH;
          ZERO <= 1'b1;
        end

        // Each bit starts with the sense inverter shorted for ZeroCycles, so that its
        // input leaves the trip point and not a rail, and then has three cycles to move.
        SEARCH:
        if (step_end) begin
          if (bit_index == 3'd0) begin
            step  <= RELEASE;
            LATCH <= 1'b1;
          end else begin
            bit_index <= bit_index - 3'd1;
            ZERO      <= 1'b1;
          end
        end else if (count == 5'(ZeroCycles - 1)) begin
          ZERO <= 1'b0;
        end

        // LATCH falls one cycle before CAL so that the latches close on the searched code
        RELEASE: begin
          LATCH <= 1'b0;
          if (step_end) begin
            step     <= DONE;
            CAL      <= 1'b0;
            CAL_DONE <= 1'b1;
          end
        end

        default: count <= count;
      endcase
    end

  // TRIM REGISTER
  // The reset is synchronous so that a PGOOD fall during the LATCH pulse never
  // races a clearing TRIM into the latches.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge CLK)
    if (!ready) TRIM <= '0;
    else if (step == HOLD && step_end) TRIM[5] <= 1'b1;
    else if (step == SEARCH && step_end) begin
      TRIM[bit_index] <= SIGN;
      if (bit_index != 3'd0) TRIM[bit_index-3'd1] <= 1'b1;
    end
  /* verilator lint_on SYNCASYNCNET */

endmodule
