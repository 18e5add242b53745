// Offset-calibration engine shared by the sixteen lanes
//
// With the pads at vref the slicers see zero input, so a decision of one means the offset is above
// the trim. The engine takes the enabled lanes in turn and runs a successive approximation on the
// even and odd trim codes together, then checks that the decisions turn over between two codes
// below the result and three above it (at least two steps of margin on each side). A lane gets a fixed budget counted from when the engine takes it up;
// a saturated code, an overrun or a lane disabled under the engine ends that lane in FAULT and the
// engine moves on to the next. Clearing run stops the engine wherever it is.
module cal_engine #(
  parameter int WAIT_CYCLES = 8,    // code to first trusted word, through the FIFO
  parameter int MEASURE_WORDS = 4,  // 32 decisions a slicer
  parameter int HIGH_ONES = 24,
  parameter int LOW_ONES = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,           // run cleared
  input  logic [15:0] lane_enable,
  input  logic [19:0] budget,
  input  logic        word_valid,     // selected lane, unslipped
  input  logic [15:0] word,

  output logic [3:0]  lane,
  output logic [3:0]  write_lane,     // lane of the code and result writes
  output logic        busy,
  output logic        done,
  output logic        code_write,
  output logic [6:0]  even_code,      // sign and magnitude, as trim_dac takes it
  output logic [6:0]  odd_code,
  output logic        result_write,
  output logic        result_fault,
  output logic [3:0]  result_cause
);
  `include "lane_causes.svh"

  typedef enum logic [2:0] {S_IDLE, S_PICK, S_SET, S_WAIT, S_MEASURE, S_DECIDE} state_t;
  state_t state;

  logic [3:0]  step;              // 0..6 approximation bits, 7 check below, 8 check above
  logic [6:0]  even_sar, odd_sar; // offset binary, level (code - 63.5) steps
  logic [6:0]  even_trial, odd_trial;
  logic [5:0]  even_ones, odd_ones;
  logic [5:0]  even_below, odd_below;
  logic [2:0]  words;
  logic [4:0]  wait_count;
  logic [19:0] lane_cycles;

  function automatic logic [6:0] sign_magnitude(input logic [6:0] offset_binary);
    return offset_binary[6] ? {1'b0, offset_binary[5:0]} : {1'b1, ~offset_binary[5:0]};
  endfunction

  function automatic logic [3:0] ones8(input logic [7:0] bits);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++)
      n = n + bits[i];
    return n;
  endfunction

  logic [7:0] even_bits, odd_bits;
  always_comb
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = word[2*i];
      odd_bits[i]  = word[2*i+1];
    end

  // trial codes for this step
  always_comb begin
    if (step < 4'd7) begin
      even_trial = even_sar | (7'd64 >> step);
      odd_trial  = odd_sar  | (7'd64 >> step);
    end else if (step == 4'd7) begin
      even_trial = even_sar < 7'd2 ? 7'd0 : even_sar - 7'd2;
      odd_trial  = odd_sar  < 7'd2 ? 7'd0 : odd_sar  - 7'd2;
    end else begin
      even_trial = even_sar > 7'd124 ? 7'd127 : even_sar + 7'd3;
      odd_trial  = odd_sar  > 7'd124 ? 7'd127 : odd_sar  + 7'd3;
    end
  end

  // verdict after the check above
  logic even_saturated, odd_saturated, even_good, odd_good;
  always_comb begin
    // Near either end of the range the check point is clamped to the last code, and decisions
    // that still don't turn over there mean the offset lies beyond the trim.
    even_saturated = (even_sar > 7'd124 && even_below >= HIGH_ONES && even_ones > LOW_ONES) ||
                     (even_sar < 7'd2 && even_below < HIGH_ONES && even_ones <= LOW_ONES);
    odd_saturated  = (odd_sar > 7'd124 && odd_below >= HIGH_ONES && odd_ones > LOW_ONES) ||
                     (odd_sar < 7'd2 && odd_below < HIGH_ONES && odd_ones <= LOW_ONES);
    even_good = even_below >= HIGH_ONES && even_ones <= LOW_ONES;
    odd_good  = odd_below >= HIGH_ONES && odd_ones <= LOW_ONES;
  end

  assign busy = state != S_IDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= S_IDLE;
      lane         <= '0;
      step         <= '0;
      even_sar     <= '0;
      odd_sar      <= '0;
      even_ones    <= '0;
      odd_ones     <= '0;
      even_below   <= '0;
      odd_below    <= '0;
      words        <= '0;
      wait_count   <= '0;
      lane_cycles  <= '0;
      write_lane   <= '0;
      done         <= 1'b0;
      code_write   <= 1'b0;
      even_code    <= '0;
      odd_code     <= '0;
      result_write <= 1'b0;
      result_fault <= 1'b0;
      result_cause <= CAUSE_NONE;
    end else begin
      done         <= 1'b0;
      code_write   <= 1'b0;
      result_write <= 1'b0;
      write_lane   <= lane;
      if (state != S_IDLE && state != S_PICK)
        lane_cycles <= lane_cycles + 1'b1;

      if (stop)
        state <= S_IDLE;
      else if (start) begin
        state <= S_PICK;
        lane  <= '0;
      end else if (state != S_IDLE && state != S_PICK && !lane_enable[lane]) begin
        result_write <= 1'b1;
        result_fault <= 1'b1;
        result_cause <= CAUSE_DISABLED;
        state        <= S_PICK;
        lane         <= lane + 1'b1;
        if (lane == 4'd15) begin
          state <= S_IDLE;
          done  <= 1'b1;
        end
      end else if (state != S_IDLE && state != S_PICK && lane_cycles >= budget) begin
        result_write <= 1'b1;
        result_fault <= 1'b1;
        result_cause <= CAUSE_CAL_TIMEOUT;
        state        <= S_PICK;
        lane         <= lane + 1'b1;
        if (lane == 4'd15) begin
          state <= S_IDLE;
          done  <= 1'b1;
        end
      end else
        case (state)
          S_IDLE: ;

          S_PICK:
            if (lane_enable[lane]) begin
              lane_cycles <= '0;
              step        <= '0;
              even_sar    <= '0;
              odd_sar     <= '0;
              state       <= S_SET;
            end else if (lane == 4'd15) begin
              state <= S_IDLE;
              done  <= 1'b1;
            end else
              lane <= lane + 1'b1;

          S_SET: begin
            code_write <= 1'b1;
            even_code  <= sign_magnitude(even_trial);
            odd_code   <= sign_magnitude(odd_trial);
            wait_count <= '0;
            state      <= S_WAIT;
          end

          S_WAIT:
            if (wait_count == WAIT_CYCLES - 1) begin
              words     <= '0;
              even_ones <= '0;
              odd_ones  <= '0;
              state     <= S_MEASURE;
            end else
              wait_count <= wait_count + 1'b1;

          S_MEASURE:
            if (word_valid) begin
              even_ones <= even_ones + ones8(even_bits);
              odd_ones  <= odd_ones + ones8(odd_bits);
              words     <= words + 1'b1;
              if (words == MEASURE_WORDS - 1)
                state <= S_DECIDE;
            end

          S_DECIDE:
            if (step < 4'd7) begin
              if (even_ones >= 6'(4 * MEASURE_WORDS))
                even_sar <= even_trial;
              if (odd_ones >= 6'(4 * MEASURE_WORDS))
                odd_sar <= odd_trial;
              step  <= step + 1'b1;
              state <= S_SET;
            end else if (step == 4'd7) begin
              even_below <= even_ones;
              odd_below  <= odd_ones;
              step       <= 4'd8;
              state      <= S_SET;
            end else if (even_saturated || odd_saturated) begin
              code_write   <= 1'b1;
              even_code    <= sign_magnitude(even_sar);
              odd_code     <= sign_magnitude(odd_sar);
              result_write <= 1'b1;
              result_fault <= 1'b1;
              result_cause <= even_saturated ? CAUSE_EVEN_SATURATED : CAUSE_ODD_SATURATED;
              state        <= S_PICK;
              if (lane == 4'd15) begin
                state <= S_IDLE;
                done  <= 1'b1;
              end
              lane         <= lane + 1'b1;
            end else if (even_good && odd_good) begin
              code_write   <= 1'b1;
              even_code    <= sign_magnitude(even_sar);
              odd_code     <= sign_magnitude(odd_sar);
              result_write <= 1'b1;
              result_fault <= 1'b0;
              result_cause <= CAUSE_NONE;
              state        <= S_PICK;
              if (lane == 4'd15) begin
                state <= S_IDLE;
                done  <= 1'b1;
              end
              lane         <= lane + 1'b1;
            end else begin
              // decisions did not turn over cleanly, so search again within the budget
              step     <= '0;
              even_sar <= '0;
              odd_sar  <= '0;
              state    <= S_SET;
            end

          default: state <= S_IDLE;
        endcase
    end
endmodule
