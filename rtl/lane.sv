// One data lane: transmit word and gearbox, receive gearbox, FIFO, bit slip, framer, checkers, errors
//
// The transmit word is chosen each core cycle from the idle word, the PRBS, the alignment word, the
// port's payload and the trailer's MARK. The PRBS moves on only for PRBS and training words that go
// out through open gates, and the framer takes every trailer out of the received words, so in IDLE,
// ACTIVE and REFRESH the checkers see one unbroken sequence across bursts. The even and odd slicers
// are checked apart, because the engines judge each slicer's eye on its own.
module lane #(
  parameter logic [15:0] ALIGN_WORD = 16'h0f35,
  parameter logic [15:0] IDLE_WORD = 16'h0f0f,
  parameter logic [15:0] MARK_WORD = 16'hf0f0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ck2,
  input  logic        ck2_rst_n,
  input  logic        ck_word,
  input  logic        ck_word_rst_n,

  // transmit
  input  logic        send,           // this word goes out through open gates
  input  logic [1:0]  tx_select,      // 0 idle, 1 PRBS, 2 alignment word, 3 payload
  input  logic        mark,           // the trailer's MARK in place of the selected word
  input  logic [1:0]  prbs_mode,
  input  logic [15:0] payload,
  output logic [15:0] tx_word,
  output logic [7:0]  tx_byte,        // ck2 domain

  // receive
  input  logic [7:0]  rx_byte,        // ck_word domain
  input  logic [3:0]  slip,
  input  logic        check_enable,   // register bit, PRBS payload expected
  input  logic        arm_window,     // group ACTIVE
  input  logic        count_window,   // group IDLE, ACTIVE or REFRESH, checkers on framed words
  input  logic        disarm,         // group SETTLE
  input  logic        clear_errors,
  output logic        raw_valid,      // unslipped word, even slicer on even bits
  output logic [15:0] raw_word,
  output logic        rx_valid,
  output logic [15:0] rx_word,
  output logic        framed_valid,   // slipped word with the trailers taken out
  output logic [15:0] framed_word,
  output logic        flag_valid,
  output logic [7:0]  even_flags,
  output logic [7:0]  odd_flags,
  output logic [15:0] error_count,
  output logic        armed,
  output logic        overflow
);
  // transmit word
  logic [15:0] prbs_word;
  logic        word_toggle;

  prbs_gen u_gen (
    .clk(clk), .rst_n(rst_n), .mode(prbs_mode),
    .advance(send && tx_select == 2'd1 && !mark), .word(prbs_word));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tx_word     <= IDLE_WORD;
      word_toggle <= 1'b0;
    end else begin
      word_toggle <= !word_toggle;
      if (mark)
        tx_word <= MARK_WORD;
      else
        case (tx_select)
          2'd1:    tx_word <= prbs_word;
          2'd2:    tx_word <= ALIGN_WORD;
          2'd3:    tx_word <= payload;
          default: tx_word <= IDLE_WORD;
        endcase
    end

  tx_gearbox u_tx_gearbox (
    .ck2(ck2), .rst_n(ck2_rst_n), .word(tx_word), .word_toggle(word_toggle), .byte_out(tx_byte));

  // receive path
  logic [15:0] paired_word;
  logic        paired_write;
  logic        fifo_overflow;

  rx_gearbox u_rx_gearbox (
    .ck_word(ck_word), .rst_n(ck_word_rst_n), .byte_in(rx_byte),
    .word(paired_word), .word_write(paired_write));

  async_fifo #(.WIDTH(16), .DEPTH_LOG2(3)) u_fifo (
    .write_clk(ck_word), .write_rst_n(ck_word_rst_n), .write_en(paired_write),
    .write_data(paired_word), .overflow(fifo_overflow),
    .read_clk(clk), .read_rst_n(rst_n), .read_valid(raw_valid), .read_data(raw_word));

  // overflow is set on the word clock
  sync2 u_overflow_sync (.clk(clk), .rst_n(rst_n), .d(fifo_overflow), .q(overflow));

  bit_slip u_slip (
    .clk(clk), .rst_n(rst_n), .slip(slip), .in_valid(raw_valid), .in_word(raw_word),
    .out_valid(rx_valid), .out_word(rx_word));

  rx_framer #(.MARK_WORD(MARK_WORD)) u_framer (
    .clk(clk), .rst_n(rst_n), .in_valid(rx_valid), .in_word(rx_word),
    .out_valid(framed_valid), .out_word(framed_word));

  // checkers
  // Slipped bit k is raw bit k + slip, so on framed words the even slicer's bits sit where
  // k + slip is even.
  logic        check_valid;
  logic [15:0] check_word;
  logic        odd_start;
  logic [7:0]  even_bits, odd_bits;

  assign check_valid = count_window ? framed_valid : raw_valid;
  assign check_word  = count_window ? framed_word : raw_word;
  assign odd_start   = count_window && slip[0];

  always_comb
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = odd_start ? check_word[2*i+1] : check_word[2*i];
      odd_bits[i]  = odd_start ? check_word[2*i] : check_word[2*i+1];
    end

  prbs_check u_check_even (
    .clk(clk), .rst_n(rst_n), .mode(prbs_mode), .valid(check_valid), .bits(even_bits),
    .flag_valid(flag_valid), .flags(even_flags));

  prbs_check u_check_odd (
    .clk(clk), .rst_n(rst_n), .mode(prbs_mode), .valid(check_valid), .bits(odd_bits),
    .flag_valid(), .flags(odd_flags));

  // saturating error count
  // Counting starts once four words in a row pass the checkers in ACTIVE, because the words that
  // lead the first burst (training words and the switch from raw to framed words) are not one PRBS.
  // Once armed the count stays armed through idles and bursts, so a bit lost at a wake shows as
  // flags in the next burst. A new SETTLE or a change of PRBS order disarms it, and flags are
  // counted only in IDLE, ACTIVE and REFRESH, so the idle, calibration and training words of a
  // restart are never counted. A lane that never arms is reported as not locked.
  logic [4:0] flag_count;
  logic [2:0] arm_count;
  logic [1:0] last_order;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      last_order <= '0;
    else
      last_order <= prbs_mode;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      arm_count <= '0;
    else if (clear_errors || !check_enable || disarm || prbs_mode != last_order)
      arm_count <= '0;
    else if (arm_window && flag_valid && !armed)
      arm_count <= (|even_flags || |odd_flags) ? 3'd0 : arm_count + 1'b1;

  assign armed = arm_count == 3'd4;

  always_comb begin
    flag_count = '0;
    for (int i = 0; i < 8; i++)
      flag_count = flag_count + even_flags[i] + odd_flags[i];
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      error_count <= '0;
    else if (clear_errors)
      error_count <= '0;
    else if (armed && count_window && flag_valid)
      error_count <= (error_count > 16'hffff - flag_count) ? 16'hffff : error_count + flag_count;
endmodule
