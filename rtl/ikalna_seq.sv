`timescale 1ns / 1ps

module ikalna_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       pd,
  input  logic [1:0] hold_sel,
  input  logic       cmp_q,
  output logic       test_en,
  output logic       att_hi,
  output logic       att_lo,
  output logic       strobe,
  output logic       pins_on,
  output logic [1:0] result,
  output logic       done
);

  localparam int SettleHighCycles = 40;
  localparam int SettleLowCycles = 30;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE_HIGH,
    STROBE_HIGH,
    SETTLE_LOW,
    STROBE_LOW,
    HOLD,
    DONE
  } state_t;

  state_t state, state_next;
  logic [5:0] count, count_next;
  logic [1:0] result_next;
  logic done_next;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // input synchronisers
  logic [2:0] start_sync;
  logic [1:0] pd_sync;
  logic [1:0] hold_sync [2];
  logic [1:0] hold_step;
  logic start_seen, start_rise, power_down;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      // preset, so that a start already high when reset is released is no edge
      start_sync <= '1;
      pd_sync <= '0;
      hold_sync[0] <= '0;
      hold_sync[1] <= '0;
      hold_step <= '0;
    end else begin
      start_sync <= {start_sync[1:0], start};
      pd_sync <= {pd_sync[0], pd};
      hold_sync[0] <= hold_sel;
      hold_sync[1] <= hold_sync[0];
      // both bits may not land in the same cycle, so take a new step only after two equal samples
      if (hold_sync[1] == hold_sync[0]) hold_step <= hold_sync[1];
    end

  assign start_seen = start_sync[1];
  assign start_rise = start_sync[1] & ~start_sync[2];
  assign power_down = pd_sync[1];

  logic running, start_taken, abort;

  assign running = state == SETTLE_HIGH || state == STROBE_HIGH || state == SETTLE_LOW || state == STROBE_LOW;
  assign start_taken = (state == IDLE || state == DONE) && start_rise;
  assign abort = power_down && (start_taken || running);

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    result_next = result;
    done_next = done;

    case (state)
      SETTLE_HIGH:
        if (count == 0) state_next = STROBE_HIGH;
        else count_next = count - 1'b1;

      // cmp_q is taken without a synchroniser by the edge that ends each strobe cycle, so the
      // comparator and its latch get one period less the strobe's clock-to-output and buffer delay
      STROBE_HIGH: begin
        state_next = SETTLE_LOW;
        count_next = 6'(SettleLowCycles - 1);
        result_next[1] = cmp_q;
      end

      SETTLE_LOW:
        if (count == 0) state_next = STROBE_LOW;
        else count_next = count - 1'b1;

      STROBE_LOW: begin
        if (start_seen) state_next = HOLD;
        else state_next = DONE;
        result_next[0] = cmp_q;
        done_next = 1'b1;
      end

      HOLD:
        if (!start_seen) state_next = DONE;

      default: ;
    endcase

    // power-down aborts a start or a run and leaves the hold state
    if (abort || (power_down && state == HOLD)) state_next = DONE;
    else if (start_taken) begin
      state_next = SETTLE_HIGH;
      count_next = 6'(SettleHighCycles - 1);
    end

    // an aborted start ends in done with 00 too, so a powered-down part never shows the last pass
    if (start_taken || abort) begin
      result_next = 2'b00;
      done_next = abort;
    end
  end

  // state and registered outputs
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      count <= '0;
      result <= 2'b00;
      done <= 1'b0;
      test_en <= 1'b0;
      att_hi <= 1'b0;
      att_lo <= 1'b0;
      strobe <= 1'b0;
      pins_on <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      result <= result_next;
      done <= done_next;
      test_en <= 1'b0;
      att_hi <= 1'b0;
      att_lo <= 1'b0;
      strobe <= 1'b0;
      pins_on <= 1'b0;

      case (state_next)
        SETTLE_HIGH: begin
          test_en <= 1'b1;
          att_hi <= 1'b1;
        end
        STROBE_HIGH: begin
          test_en <= 1'b1;
          att_hi <= 1'b1;
          strobe <= 1'b1;
        end
        SETTLE_LOW: begin
          test_en <= 1'b1;
          att_lo <= 1'b1;
        end
        STROBE_LOW: begin
          test_en <= 1'b1;
          att_lo <= 1'b1;
          strobe <= 1'b1;
        end
        HOLD:
          if (hold_step != 2'd3) begin
            test_en <= 1'b1;
            pins_on <= 1'b1;
            att_hi <= hold_step == 2'd0;
            att_lo <= hold_step == 2'd1;
          end
        default: ;
      endcase
    end

endmodule
