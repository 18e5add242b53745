// Deskew engine shared by the sixteen lanes
//
// Training runs in two passes. In the group pass the engine finds each lane's even eye with a
// deskew sweep on every other code, then sweeps the shared cml2cmos duty trim (dcc) and takes the centre of the odd
// eye; dcc is set once to the rounded mean of those centres and frozen. In the lane pass each lane
// in turn gets its deskew code (sk) at the centre of its even eye, then its own duty trim (dcl) at
// the centre of its odd eye, then the bit slip that shows the alignment word. An eye is the
// longest run of codes with no checker flag. Every visit has a fixed budget counted from when the
// engine takes the lane up, and a lane that overruns ends in FAULT while the engine moves on. A
// lane with no eye in the group pass is only left out of the mean, and in the lane pass a missing
// eye or boundary ends it in FAULT. Clearing run stops the engine wherever it is.
module deskew_engine #(
  parameter int WAIT_CYCLES = 8,         // code to first trusted word with PRBS7 in the checkers
  parameter int ALIGN_WAIT_CYCLES = 16,  // alignment request to first alignment word at the bit slip
  parameter int MEASURE_WORDS = 4,
  parameter logic [15:0] ALIGN_WORD = 16'h0f35
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,           // run cleared
  input  logic [15:0] lane_enable,
  input  logic [15:0] lane_calibrated,
  input  logic [19:0] budget,
  input  logic        flag_valid,     // selected lane
  input  logic [7:0]  even_flags,
  input  logic [7:0]  odd_flags,
  input  logic        word_valid,
  input  logic [15:0] word,           // slipped

  output logic [3:0]  lane,
  output logic [3:0]  write_lane,     // lane of the code and result writes
  output logic        busy,
  output logic        done,
  output logic [3:0]  dcc,
  output logic        dcc_frozen,
  output logic        skew_write,
  output logic [5:0]  skew_code,
  output logic        duty_write,
  output logic [4:0]  duty_code,
  output logic        slip_write,
  output logic [3:0]  slip_code,
  output logic        align_request,
  output logic        result_write,
  output logic        result_fault,
  output logic [3:0]  result_cause
);
  `include "lane_causes.svh"

  typedef enum logic [2:0] {S_IDLE, S_PICK, S_SET, S_WAIT, S_MEASURE, S_DECIDE, S_END, S_DIVIDE} state_t;
  typedef enum logic [2:0] {P_GROUP_EYE, P_GROUP_DUTY, P_SKEW, P_DUTY, P_ALIGN} phase_t;
  state_t state;
  phase_t phase;

  logic        group_pass;
  logic [4:0]  lane_index;        // 16 once every lane has had its turn
  logic [5:0]  point, last_point;
  logic [6:0]  run_start, run_length, best_start, best_length;
  logic [5:0]  centre;
  logic        failed;
  logic [2:0]  words;
  logic [4:0]  wait_count;
  logic [19:0] lane_cycles;
  logic [7:0]  dcc_sum, dcc_remainder;
  logic [4:0]  dcc_lanes;
  logic [3:0]  dcc_quotient;
  logic        lane_taken;

  assign lane          = lane_index[3:0];
  assign busy          = state != S_IDLE;
  assign centre        = 6'(best_start + ((best_length - 7'd1) >> 1));
  assign lane_taken    = state == S_SET || state == S_WAIT || state == S_MEASURE
                         || state == S_DECIDE || state == S_END;
  assign align_request = lane_taken && phase == P_ALIGN;

  // The first slip is measured only once the alignment words have come the whole way from the
  // transmit word to the bit slip, which takes 10 cycles on the bench.
  logic [4:0] wait_last;
  assign wait_last = 5'((phase == P_ALIGN && point == '0 ? ALIGN_WAIT_CYCLES : WAIT_CYCLES) - 1);

  always_comb
    case (phase)
      P_GROUP_EYE: last_point = 6'd31;
      P_SKEW:      last_point = 6'd63;
      P_DUTY:      last_point = 6'd31;
      default:     last_point = 6'd15;
    endcase

  // first lane at or after lane_index that is enabled and calibrated
  logic [4:0] next_index;
  always_comb begin
    next_index = 5'd16;
    for (int i = 15; i >= 0; i--)
      if (5'(i) >= lane_index && lane_enable[i] && lane_calibrated[i])
        next_index = 5'(i);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= S_IDLE;
      phase         <= P_GROUP_EYE;
      group_pass    <= 1'b1;
      lane_index    <= '0;
      point         <= '0;
      run_start     <= '0;
      run_length    <= '0;
      best_start    <= '0;
      best_length   <= '0;
      failed        <= 1'b0;
      words         <= '0;
      wait_count    <= '0;
      lane_cycles   <= '0;
      write_lane    <= '0;
      dcc           <= 4'd8;
      dcc_frozen    <= 1'b0;
      dcc_sum       <= '0;
      dcc_remainder <= '0;
      dcc_lanes     <= '0;
      dcc_quotient  <= '0;
      done          <= 1'b0;
      skew_write    <= 1'b0;
      skew_code     <= '0;
      duty_write    <= 1'b0;
      duty_code     <= '0;
      slip_write    <= 1'b0;
      slip_code     <= '0;
      result_write  <= 1'b0;
      result_fault  <= 1'b0;
      result_cause  <= CAUSE_NONE;
    end else begin
      done         <= 1'b0;
      write_lane   <= lane;
      skew_write   <= 1'b0;
      duty_write   <= 1'b0;
      slip_write   <= 1'b0;
      result_write <= 1'b0;
      if (lane_taken)
        lane_cycles <= lane_cycles + 1'b1;

      // run cleared, dcc back to mid-code unless the group pass has frozen it
      if (stop) begin
        state <= S_IDLE;
        if (!dcc_frozen)
          dcc <= 4'd8;

      end else if (start) begin
        state      <= S_PICK;
        group_pass <= 1'b1;
        dcc        <= 4'd8;
        dcc_frozen <= 1'b0;
        dcc_sum    <= '0;
        dcc_lanes  <= '0;
        lane_index <= '0;

      // lane given up: disabled under the engine, or over its budget
      end else if (lane_taken && (!lane_enable[lane] || lane_cycles >= budget)) begin
        result_write <= 1'b1;
        result_fault <= 1'b1;
        result_cause <= lane_enable[lane] ? CAUSE_TRAIN_TIMEOUT : CAUSE_DISABLED;
        if (!dcc_frozen)
          dcc <= 4'd8;
        lane_index <= lane_index + 1'b1;
        state      <= S_PICK;

      end else
        case (state)
          S_IDLE: ;

          S_PICK:
            if (next_index != 5'd16) begin
              lane_index  <= next_index;
              lane_cycles <= '0;
              phase       <= P_SKEW;
              if (group_pass)
                phase <= P_GROUP_EYE;
              point       <= '0;
              run_length  <= '0;
              best_length <= '0;
              duty_write  <= !group_pass;
              duty_code   <= 5'd16;
              state       <= S_SET;
            end else if (group_pass) begin
              dcc_remainder <= dcc_sum + 8'(dcc_lanes >> 1);
              dcc_quotient  <= '0;
              state         <= S_DIVIDE;
            end else begin
              state <= S_IDLE;
              done  <= 1'b1;
            end

          // rounded mean of the odd-eye centres by repeated subtraction
          S_DIVIDE:
            if (dcc_lanes != '0 && dcc_remainder >= 8'(dcc_lanes)) begin
              dcc_remainder <= dcc_remainder - 8'(dcc_lanes);
              dcc_quotient  <= dcc_quotient + 1'b1;
            end else begin
              dcc        <= dcc_lanes == '0 ? 4'd8 : dcc_quotient;
              dcc_frozen <= 1'b1;
              group_pass <= 1'b0;
              lane_index <= '0;
              state      <= S_PICK;
            end

          S_SET: begin
            case (phase)
              P_GROUP_EYE: begin
                skew_write <= 1'b1;
                skew_code  <= {point[4:0], 1'b0};
              end
              P_SKEW: begin
                skew_write <= 1'b1;
                skew_code  <= point;
              end
              P_GROUP_DUTY: dcc <= point[3:0];
              P_DUTY: begin
                duty_write <= 1'b1;
                duty_code  <= point[4:0];
              end
              default: begin
                slip_write <= 1'b1;
                slip_code  <= point[3:0];
              end
            endcase
            wait_count <= '0;
            state      <= S_WAIT;
          end

          S_WAIT:
            if (wait_count == wait_last) begin
              words  <= '0;
              failed <= 1'b0;
              state  <= S_MEASURE;
            end else
              wait_count <= wait_count + 1'b1;

          S_MEASURE:
            if (phase == P_ALIGN ? word_valid : flag_valid) begin
              case (phase)
                P_GROUP_EYE, P_SKEW:  failed <= failed || (|even_flags);
                P_GROUP_DUTY, P_DUTY: failed <= failed || (|odd_flags);
                default:              failed <= failed || word != ALIGN_WORD;
              endcase
              words <= words + 1'b1;
              if (words == 3'(MEASURE_WORDS - 1))
                state <= S_DECIDE;
            end

          // longest run of passing codes
          S_DECIDE: begin
            if (!failed) begin
              run_length <= run_length + 1'b1;
              if (run_length == '0)
                run_start <= {1'b0, point};
              if (run_length + 7'd1 > best_length) begin
                best_length <= run_length + 7'd1;
                best_start  <= run_length == '0 ? {1'b0, point} : run_start;
              end
            end else
              run_length <= '0;

            if (phase == P_ALIGN && !failed) begin
              result_write <= 1'b1;
              result_fault <= 1'b0;
              result_cause <= CAUSE_NONE;
              lane_index   <= lane_index + 1'b1;
              state        <= S_PICK;
            end else if (point != last_point) begin
              point <= point + 1'b1;
              state <= S_SET;
            end else
              state <= S_END;
          end

          // end of a sweep
          S_END: begin
            point       <= '0;
            run_length  <= '0;
            best_length <= '0;
            state       <= S_SET;
            case (phase)
              P_GROUP_EYE:
                if (best_length == '0) begin
                  lane_index <= lane_index + 1'b1;
                  state      <= S_PICK;
                end else begin
                  skew_write <= 1'b1;
                  skew_code  <= {centre[4:0], 1'b0};
                  phase      <= P_GROUP_DUTY;
                end
              P_GROUP_DUTY: begin
                if (best_length != '0) begin
                  dcc_sum   <= dcc_sum + 8'(centre);
                  dcc_lanes <= dcc_lanes + 1'b1;
                end
                dcc        <= 4'd8;
                lane_index <= lane_index + 1'b1;
                state      <= S_PICK;
              end
              P_SKEW:
                if (best_length == '0) begin
                  result_write <= 1'b1;
                  result_fault <= 1'b1;
                  result_cause <= CAUSE_NO_EVEN_EYE;
                  lane_index   <= lane_index + 1'b1;
                  state        <= S_PICK;
                end else begin
                  skew_write <= 1'b1;
                  skew_code  <= centre;
                  phase      <= P_DUTY;
                end
              P_DUTY:
                if (best_length == '0) begin
                  result_write <= 1'b1;
                  result_fault <= 1'b1;
                  result_cause <= CAUSE_NO_ODD_EYE;
                  lane_index   <= lane_index + 1'b1;
                  state        <= S_PICK;
                end else begin
                  duty_write <= 1'b1;
                  duty_code  <= 5'(centre);
                  phase      <= P_ALIGN;
                end
              default: begin
                result_write <= 1'b1;
                result_fault <= 1'b1;
                result_cause <= CAUSE_NO_BOUNDARY;
                lane_index   <= lane_index + 1'b1;
                state        <= S_PICK;
              end
            endcase
          end

          default: state <= S_IDLE;
        endcase
    end
endmodule
