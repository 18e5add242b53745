// Logic of a sixteen-lane group: lanes, mode sequencer, calibration and deskew engines, registers
//
// Everything runs on the 1 GHz core clock except the transmit gearboxes and the gate flop on ck2
// and each lane's receive gearbox on its forwarded word clock. The analog enables leave through one
// register stage, and the gate flop releases the clock gates on the ck2 edge that follows, so the
// gates open 8 UI after the drivers and receivers are enabled.
module lane_group (
  input  logic          clk,
  input  logic          ck2,
  input  logic          rst_n,
  input  logic [15:0]   ck_word,

  // port side
  input  logic          burst_request,
  input  logic [255:0]  tx_payload,
  output logic          tx_accept,
  output logic [255:0]  rx_payload,
  output logic [15:0]   rx_valid,

  // analog side
  output logic [127:0]  tx_byte,        // ck2 domain
  input  logic [127:0]  rx_byte,        // ck_word domain of each lane
  output logic [111:0]  te,             // even slicer trim, sign and magnitude
  output logic [111:0]  to,             // odd slicer trim
  output logic [95:0]   sk,             // deskew code
  output logic [79:0]   dcl,            // lane duty trim
  output logic [3:0]    dcc,            // group duty trim of cml2cmos
  output logic [15:0]   tx_en,
  output logic [15:0]   rx_en,
  output logic          clock_tx_en,
  output logic          clock_rx_en,    // group clock receiver, never gated by a lane
  output logic          gate_en,        // ck2 domain
  output logic          loop_en,
  output logic          fast_settle,
  output logic [2:0]    mode,
  output logic          data_valid,

  // register port
  input  logic [7:0]    reg_address,
  input  logic          reg_write,
  input  logic [31:0]   reg_write_data,
  output logic [31:0]   reg_read_data
);
  `include "lane_causes.svh"

  // The MARK is the idle word inverted, so that no few bit errors turn a trailer's idle word into one.
  localparam logic [15:0] ALIGN_WORD = 16'h0f35;
  localparam logic [15:0] MARK_WORD = 16'hf0f0;
  localparam logic [2:0]  M_SETTLE = 3'd1, M_CAL = 3'd2, M_TRAIN = 3'd3, M_IDLE = 3'd4, M_ACTIVE = 3'd5,
                          M_REFRESH = 3'd6;

  // resets
  logic core_rst_n, ck2_rst_n;
  logic [15:0] word_rst_n;

  reset_sync u_core_reset (.clk(clk), .rst_n_in(rst_n), .rst_n(core_rst_n));
  reset_sync u_ck2_reset  (.clk(ck2), .rst_n_in(rst_n), .rst_n(ck2_rst_n));

  // registers
  logic        run, burst_register, cal_enable, train_enable, prbs_payload, check_enable;
  logic [1:0]  prbs_mode;
  logic [15:0] lane_enable;
  logic [19:0] settle_limit, cal_budget, train_budget, hold_limit, refresh_limit, wake_limit;
  logic        clear_errors;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      run            <= 1'b0;
      burst_register <= 1'b0;
      prbs_mode      <= 2'd0;
      cal_enable     <= 1'b1;
      train_enable   <= 1'b1;
      prbs_payload   <= 1'b0;
      check_enable   <= 1'b0;
      lane_enable    <= 16'hffff;
      settle_limit   <= 20'd2000;
      cal_budget     <= 20'd3000;
      train_budget   <= 20'd3000;
      hold_limit     <= 20'd1000000;  // 1 ms: the held tail gate moves 0.61 mV at worst over eight seeds at ff, 0.735 V, 105 C
      refresh_limit  <= 20'd2000;
      wake_limit     <= 20'd2;
      clear_errors   <= 1'b0;
    end else begin
      clear_errors <= reg_write && reg_address == 8'h03 && reg_write_data[0];
      if (reg_write)
        case (reg_address)
          8'h00: begin
            run            <= reg_write_data[0];
            burst_register <= reg_write_data[1];
            prbs_mode      <= reg_write_data[3:2];
            cal_enable     <= reg_write_data[4];
            train_enable   <= reg_write_data[5];
            prbs_payload   <= reg_write_data[6];
            check_enable   <= reg_write_data[7];
          end
          8'h01: lane_enable   <= reg_write_data[15:0];
          8'h04: settle_limit  <= reg_write_data[19:0];
          8'h05: cal_budget    <= reg_write_data[19:0];
          8'h06: train_budget  <= reg_write_data[19:0];
          8'h07: hold_limit    <= reg_write_data[19:0];
          8'h08: refresh_limit <= reg_write_data[19:0];
          8'h09: wake_limit    <= reg_write_data[19:0];
          default: ;
        endcase
    end

  // sequencer
  logic        tx_on, clock_tx_on, rx_on, clock_rx_on, gate_open, loop_closed, settle_bias, sequencer_valid;
  logic        trailer, mark;
  logic        settle_start, cal_start, train_start, cal_done, train_done;
  logic [19:0] hold_count;

  mode_sequencer u_sequencer (
    .clk(clk), .rst_n(core_rst_n), .run(run), .burst(burst_register || burst_request),
    .cal_enable(cal_enable), .train_enable(train_enable),
    .settle_limit(settle_limit), .hold_limit(hold_limit), .refresh_limit(refresh_limit),
    .wake_limit(wake_limit), .cal_done(cal_done), .train_done(train_done),
    .mode(mode), .tx_on(tx_on), .clock_tx_on(clock_tx_on), .rx_on(rx_on),
    .clock_rx_on(clock_rx_on), .gate_open(gate_open),
    .loop_closed(loop_closed), .fast_settle(settle_bias), .data_valid(sequencer_valid), .trailer(trailer),
    .mark(mark),
    .settle_start(settle_start), .cal_start(cal_start), .train_start(train_start), .hold_count(hold_count));

  // per-lane state
  logic [2:0] lane_state [16];
  logic [3:0] lane_cause [16];
  logic [6:0] even_trim [16];
  logic [6:0] odd_trim [16];
  logic [5:0] skew [16];
  logic [4:0] duty [16];
  logic [3:0] slip [16];
  logic [15:0] lane_active, lane_calibrated;

  // engines
  logic [3:0]  cal_lane, train_lane, cal_write_lane, train_write_lane;
  logic        cal_busy, train_busy;
  logic        code_write, cal_result_write, cal_result_fault;
  logic [6:0]  even_code, odd_code;
  logic [3:0]  cal_result_cause;
  logic        dcc_frozen, skew_write, duty_write, slip_write, align_request;
  logic        train_result_write, train_result_fault;
  logic [5:0]  skew_code;
  logic [4:0]  duty_code;
  logic [3:0]  slip_code, train_result_cause, dcc_code;

  logic [15:0] raw_valid, lane_rx_valid, framed_valid, flag_valid, overflow, locked;
  logic [15:0] raw_word [16];
  logic [15:0] rx_word [16];
  logic [15:0] framed_word [16];
  logic [7:0]  even_flags [16];
  logic [7:0]  odd_flags [16];
  logic [15:0] error_count [16];
  logic [15:0] tx_word [16];

  cal_engine u_cal (
    .clk(clk), .rst_n(core_rst_n), .start(cal_start), .stop(!run), .lane_enable(lane_enable),
    .budget(cal_budget), .word_valid(raw_valid[cal_lane]), .word(raw_word[cal_lane]),
    .lane(cal_lane), .write_lane(cal_write_lane), .busy(cal_busy), .done(cal_done), .code_write(code_write),
    .even_code(even_code), .odd_code(odd_code), .result_write(cal_result_write),
    .result_fault(cal_result_fault), .result_cause(cal_result_cause));

  deskew_engine #(.ALIGN_WORD(ALIGN_WORD)) u_deskew (
    .clk(clk), .rst_n(core_rst_n), .start(train_start), .stop(!run), .lane_enable(lane_enable),
    .lane_calibrated(lane_calibrated), .budget(train_budget),
    .flag_valid(flag_valid[train_lane]), .even_flags(even_flags[train_lane]),
    .odd_flags(odd_flags[train_lane]), .word_valid(lane_rx_valid[train_lane]),
    .word(rx_word[train_lane]), .lane(train_lane), .write_lane(train_write_lane), .busy(train_busy), .done(train_done),
    .dcc(dcc_code), .dcc_frozen(dcc_frozen), .skew_write(skew_write), .skew_code(skew_code),
    .duty_write(duty_write), .duty_code(duty_code), .slip_write(slip_write),
    .slip_code(slip_code), .align_request(align_request), .result_write(train_result_write),
    .result_fault(train_result_fault), .result_cause(train_result_cause));

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      for (int i = 0; i < 16; i++) begin
        lane_state[i] <= LANE_OFF;
        lane_cause[i] <= CAUSE_NONE;
        even_trim[i]  <= 7'd0;
        odd_trim[i]   <= 7'd0;
        skew[i]       <= 6'd32;
        duty[i]       <= 5'd16;
        slip[i]       <= 4'd0;
      end
    end else begin
      // a fresh start takes every enabled lane up again
      if (settle_start) begin
        for (int i = 0; i < 16; i++) begin
          lane_state[i] <= lane_enable[i] ? LANE_WAITING : LANE_OFF;
          lane_cause[i] <= CAUSE_NONE;
        end
      end

      // engine writes, each taken only in its engine's own mode
      if (code_write && mode == M_CAL) begin
        even_trim[cal_write_lane] <= even_code;
        odd_trim[cal_write_lane]  <= odd_code;
      end
      if (cal_result_write && mode == M_CAL) begin
        lane_state[cal_write_lane] <= cal_result_fault ? LANE_FAULT : LANE_CALIBRATED;
        lane_cause[cal_write_lane] <= cal_result_cause;
      end

      if (skew_write && mode == M_TRAIN)
        skew[train_write_lane] <= skew_code;
      if (duty_write && mode == M_TRAIN)
        duty[train_write_lane] <= duty_code;
      if (slip_write && mode == M_TRAIN)
        slip[train_write_lane] <= slip_code;
      if (train_result_write && mode == M_TRAIN) begin
        lane_state[train_write_lane] <= train_result_fault ? LANE_FAULT : LANE_READY;
        lane_cause[train_write_lane] <= train_result_cause;
      end
    end

  always_comb
    for (int i = 0; i < 16; i++) begin
      lane_active[i]     = lane_enable[i] && lane_state[i] != LANE_FAULT;
      lane_calibrated[i] = lane_state[i] == LANE_CALIBRATED || lane_state[i] == LANE_WAITING;
    end

  // lanes
  // Training always runs on PRBS7, whose checker trusts a word one word after a code change.
  // Trailer and park words are idle words (the MARK is put in by the lane), so the word that
  // straddles a park is idle on both sides of it.
  logic [1:0] tx_select [16];
  logic [1:0] lane_prbs_mode;
  logic       data_word;
  assign lane_prbs_mode = mode == M_TRAIN ? 2'd0 : prbs_mode;
  assign data_word      = gate_open && !trailer;

  always_comb
    for (int i = 0; i < 16; i++)
      if (mode == M_TRAIN && data_word)
        tx_select[i] = (align_request && train_lane == 4'(i)) ? 2'd2 : 2'd1;
      else if (mode == M_ACTIVE && data_word)
        tx_select[i] = prbs_payload ? 2'd1 : 2'd3;
      else
        tx_select[i] = 2'd0;

  assign tx_accept = data_word && mode == M_ACTIVE && !prbs_payload;

  logic count_window;
  assign count_window = mode == M_IDLE || mode == M_ACTIVE || mode == M_REFRESH;

  for (genvar i = 0; i < 16; i++) begin : g_lane
    reset_sync u_word_reset (.clk(ck_word[i]), .rst_n_in(rst_n), .rst_n(word_rst_n[i]));

    lane #(.ALIGN_WORD(ALIGN_WORD), .MARK_WORD(MARK_WORD)) u_lane (
      .clk(clk), .rst_n(core_rst_n), .ck2(ck2), .ck2_rst_n(ck2_rst_n),
      .ck_word(ck_word[i]), .ck_word_rst_n(word_rst_n[i]),
      .send(gate_open), .tx_select(tx_select[i]), .mark(mark), .prbs_mode(lane_prbs_mode),
      .payload(tx_payload[16*i +: 16]), .tx_word(tx_word[i]), .tx_byte(tx_byte[8*i +: 8]),
      .rx_byte(rx_byte[8*i +: 8]), .slip(slip[i]), .check_enable(check_enable),
      .arm_window(mode == M_ACTIVE), .count_window(count_window), .disarm(mode == M_SETTLE),
      .clear_errors(clear_errors),
      .raw_valid(raw_valid[i]), .raw_word(raw_word[i]),
      .rx_valid(lane_rx_valid[i]), .rx_word(rx_word[i]),
      .framed_valid(framed_valid[i]), .framed_word(framed_word[i]),
      .flag_valid(flag_valid[i]), .even_flags(even_flags[i]), .odd_flags(odd_flags[i]),
      .error_count(error_count[i]), .armed(locked[i]), .overflow(overflow[i]));

    assign rx_payload[16*i +: 16] = framed_word[i];
    assign rx_valid[i]            = framed_valid[i];
    assign te[7*i +: 7]           = even_trim[i];
    assign to[7*i +: 7]           = odd_trim[i];
    assign sk[6*i +: 6]           = skew[i];
    assign dcl[5*i +: 5]          = duty[i];
  end

  assign dcc = dcc_code;

  // analog enables, one register stage, then the gate flop on ck2
  logic gate_request;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      tx_en        <= '0;
      rx_en        <= '0;
      clock_tx_en  <= 1'b0;
      clock_rx_en  <= 1'b0;
      gate_request <= 1'b0;
      loop_en      <= 1'b0;
      fast_settle  <= 1'b0;
      data_valid   <= 1'b0;
    end else begin
      tx_en        <= tx_on ? lane_active : '0;
      rx_en        <= rx_on ? lane_active : '0;
      clock_tx_en  <= clock_tx_on;
      clock_rx_en  <= clock_rx_on;
      gate_request <= gate_open;
      loop_en      <= loop_closed;
      fast_settle  <= settle_bias;
      data_valid   <= sequencer_valid;
    end

  // The gate flop samples the core-domain request on every ck2 edge. The request moves on a core
  // edge, which is also a ck2 edge, so the flop sees it half a core cycle later, on the ck2 edge
  // between core edges where the high byte of the word before is launched. A park therefore begins
  // after the low byte of the last word sent.
  always_ff @(posedge ck2 or negedge ck2_rst_n)
    if (!ck2_rst_n)
      gate_en <= 1'b0;
    else
      gate_en <= gate_request;

  // register read
  logic [31:0] read_value;
  logic [3:0]  read_lane;
  assign read_lane = reg_address[5:2];

  always_comb begin
    read_value = '0;
    if (reg_address[7:6] == 2'b01)
      case (reg_address[1:0])
        2'd0: read_value = {18'd0, locked[read_lane], overflow[read_lane], slip[read_lane],
                            lane_cause[read_lane], 1'b0, lane_state[read_lane]};
        2'd1: read_value = {17'd0, odd_trim[read_lane], 1'b0, even_trim[read_lane]};
        2'd2: read_value = {19'd0, duty[read_lane], 2'd0, skew[read_lane]};
        default: read_value = {16'd0, error_count[read_lane]};
      endcase
    else
      case (reg_address)
        8'h00: read_value = {24'd0, check_enable, prbs_payload, train_enable, cal_enable,
                             prbs_mode, burst_register, run};
        8'h01: read_value = {16'd0, lane_enable};
        8'h02: read_value = {15'd0, |overflow, cal_busy ? cal_lane : train_lane, dcc_code,
                             1'b0, dcc_frozen, train_busy, cal_busy, data_valid, mode};
        8'h04: read_value = {12'd0, settle_limit};
        8'h05: read_value = {12'd0, cal_budget};
        8'h06: read_value = {12'd0, train_budget};
        8'h07: read_value = {12'd0, hold_limit};
        8'h08: read_value = {12'd0, refresh_limit};
        8'h09: read_value = {12'd0, wake_limit};
        8'h0a: read_value = {12'd0, hold_count};
        default: read_value = '0;
      endcase
  end

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n)
      reg_read_data <= '0;
    else
      reg_read_data <= read_value;
endmodule
