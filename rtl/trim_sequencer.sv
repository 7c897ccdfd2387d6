// Trim sequencer

module trim_sequencer #(parameter int SETTLE_CYCLES = 450, parameter int RISE_LIMIT = 4) (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  input  logic       strobe,
  input  logic [7:0] power,
  output logic       request,
  output logic [4:0] s,
  output logic [4:0] d,
  output logic       done);

  `include "cut_points.svh"

  localparam int TIMER_BITS = $clog2(SETTLE_CYCLES + 1);
  localparam int RISE_BITS = $clog2(RISE_LIMIT + 1);
  localparam logic [TIMER_BITS-1:0] TIMER_LAST = TIMER_BITS'(SETTLE_CYCLES - 1);
  localparam logic [RISE_BITS-1:0] RISE_LAST = RISE_BITS'(RISE_LIMIT);
  localparam logic [4:0] STRONGEST = 5'd31;
  localparam logic [4:0] LAST_DAC = 5'd31;

  typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, RELEASE, FINISH, DONE} state_t;

  state_t state;
  logic strobe_meta, strobe_seen;
  logic [TIMER_BITS-1:0] timer;
  logic [RISE_BITS-1:0] rises;
  logic [7:0] reading, previous, best_power;
  logic [4:0] best_s, best_d;

  // Synchronise the strobe
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      strobe_meta <= 1'b0;
      strobe_seen <= 1'b0;
    end else begin
      strobe_meta <= strobe;
      strobe_seen <= strobe_meta;
    end

  // Compare the reading with the best so far and with the word's previous reading.
  // A rise counts against the previous reading, not the best, because each word is
  // entered at D = 0 above the duty where the last word was left.
  logic lower, rising, word_end, last_code, finished;
  logic [RISE_BITS-1:0] rises_next;

  always_comb begin
    lower = reading < best_power;
    rising = reading > previous;
    if (reading < previous)
      rises_next = '0;
    else if (rising && rises != RISE_LAST)
      rises_next = rises + 1'b1;
    else
      rises_next = rises;
    word_end = d == cut_point(s) || d == LAST_DAC;
    last_code = word_end && s == 5'd0;
    finished = rises_next == RISE_LAST || last_code;
  end

  // Walk the codes
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      request <= 1'b0;
      done <= 1'b0;
      s <= STRONGEST;
      d <= 5'd0;
      timer <= '0;
      rises <= '0;
      reading <= 8'hff;
      previous <= 8'hff;
      best_power <= 8'hff;
      best_s <= STRONGEST;
      best_d <= 5'd0;
    end else if (start) begin
      state <= SETTLE;
      request <= 1'b0;
      done <= 1'b0;
      s <= STRONGEST;
      d <= 5'd0;
      timer <= '0;
      rises <= '0;
      previous <= 8'hff;
      best_power <= 8'hff;
      best_s <= STRONGEST;
      best_d <= 5'd0;
    end else begin
      case (state)
        // Wait out vdac's settling. A start in mid-handshake can leave the strobe high,
        // so request also waits for it to fall.
        SETTLE:
          if (timer != TIMER_LAST)
            timer <= timer + 1'b1;
          else if (!strobe_seen) begin
            request <= 1'b1;
            state <= MEASURE;
          end

        // Capture the power word
        MEASURE:
          if (strobe_seen) begin
            reading <= power;
            request <= 1'b0;
            state <= RELEASE;
          end

        // Move on only once the tester has dropped its strobe
        RELEASE:
          if (!strobe_seen) begin
            rises <= rises_next;
            previous <= reading;
            if (lower) begin
              best_power <= reading;
              best_s <= s;
              best_d <= d;
            end
            timer <= '0;
            if (finished) begin
              s <= lower ? s : best_s;
              d <= lower ? d : best_d;
              state <= FINISH;
            end else if (word_end) begin
              s <= s - 1'b1;
              d <= 5'd0;
              rises <= '0;
              previous <= 8'hff;
              state <= SETTLE;
            end else begin
              d <= d + 1'b1;
              state <= SETTLE;
            end
          end

        // Settle the best code before done
        FINISH:
          if (timer != TIMER_LAST)
            timer <= timer + 1'b1;
          else begin
            done <= 1'b1;
            state <= DONE;
          end

        default: ;
      endcase
    end

endmodule
