// Group mode sequencer: one for the sixteen data lanes and the clock lane
//
// The lanes share one forwarded clock driver, one cml2cmos and one clk_dist, so they sleep,
// refresh and wake together. A wake turns drivers, receivers and the gate request on in one cycle,
// and the ck2 gate flop in lane_group opens the gates 8 UI later. The hold timer is cleared only
// once the loop has stayed closed for refresh_limit cycles, so short bursts can't hold REFRESH off.
// Every park from open gates starts with a trailer of TRAILER_WORDS words with the gates open (a
// MARK, then idle words), which the receive framers drop, and keeps the gates closed for at least
// PARK_MIN cycles. Only then does the group go to IDLE, or reopen the gates at once when a burst
// request came back during the trailer or the park.
module mode_sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        burst,
  input  logic        cal_enable,
  input  logic        train_enable,
  input  logic [19:0] settle_limit,
  input  logic [19:0] hold_limit,
  input  logic [19:0] refresh_limit,
  input  logic [19:0] wake_limit,
  input  logic        cal_done,
  input  logic        train_done,

  output logic [2:0]  mode,
  output logic        tx_on,          // data drivers, header and tail
  output logic        clock_tx_on,    // forwarded clock driver
  output logic        rx_on,          // receivers, through the sideband
  output logic        clock_rx_on,    // group clock receiver, through the sideband
  output logic        gate_open,      // clock gates, released on the next ck2 edge
  output logic        loop_closed,    // cm_loop sensing, filter connected
  output logic        fast_settle,    // cm_loop fast-settle bias
  output logic        data_valid,
  output logic        trailer,        // this cycle's word is a trailer word, gates open
  output logic        mark,           // this cycle's word is the trailer's MARK
  output logic        settle_start,
  output logic        cal_start,
  output logic        train_start,
  output logic [19:0] hold_count
);
  localparam logic [2:0] OFF = 3'd0, SETTLE = 3'd1, CAL = 3'd2, TRAIN = 3'd3,
                         IDLE = 3'd4, ACTIVE = 3'd5, REFRESH = 3'd6;

  localparam int TRAILER_WORDS = 4, PARK_MIN = 4;

  logic [19:0] mode_count;        // cycles in this mode, saturating
  logic [20:0] mode_cycles;       // this cycle included
  logic [19:0] closed_count;      // cycles the loop has stayed closed, saturating
  logic        closing;           // trailer or park under way
  logic [2:0]  close_count;       // cycles since the trailer began
  logic        settled;
  logic [2:0]  next_mode;
  logic        next_closing;
  logic [2:0]  next_close_count;
  logic        to_idle;
  logic        receiving;

  assign settled = closed_count >= refresh_limit;

  // One bit wider than the count, so that the sum can't wrap to zero once the count saturates
  // in a burst longer than 2^20 cycles.
  assign mode_cycles = {1'b0, mode_count} + 21'd1;

  // next mode
  always_comb begin
    next_mode = mode;
    to_idle   = 1'b0;
    if (!run)
      next_mode = OFF;
    else
      case (mode)
        OFF:     next_mode = SETTLE;
        SETTLE:  if (mode_cycles >= {1'b0, settle_limit}) begin
                   if (cal_enable)
                     next_mode = CAL;
                   else if (train_enable)
                     next_mode = TRAIN;
                   else
                     to_idle = 1'b1;
                 end
        CAL:     if (cal_done) begin
                   if (train_enable)
                     next_mode = TRAIN;
                   else
                     to_idle = 1'b1;
                 end
        TRAIN:   to_idle = train_done;
        IDLE:    if (burst)
                   next_mode = ACTIVE;
                 else if (hold_count >= hold_limit)
                   next_mode = REFRESH;
        ACTIVE:  to_idle = !burst;
        REFRESH: if (burst)
                   next_mode = ACTIVE;
                 else if (settled)
                   next_mode = IDLE;
        default: next_mode = OFF;
      endcase

    // trailer and park
    // Once begun they always run to the end, so the receive framers see every trailer followed by
    // a gap. A request that came back by the last park cycle reopens the gates without IDLE.
    next_closing     = 1'b0;
    next_close_count = '0;
    if (run && (closing || to_idle)) begin
      next_mode        = mode;
      next_closing     = 1'b1;
      next_close_count = closing ? close_count + 1'b1 : '0;
      if (closing && close_count == 3'(TRAILER_WORDS + PARK_MIN - 1)) begin
        next_closing = 1'b0;
        next_mode    = mode == ACTIVE && burst ? ACTIVE : IDLE;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode        <= OFF;
      mode_count  <= '0;
      closing     <= 1'b0;
      close_count <= '0;
      settle_start <= 1'b0;
      cal_start   <= 1'b0;
      train_start <= 1'b0;
    end else begin
      mode        <= next_mode;
      closing     <= next_closing;
      close_count <= next_close_count;
      mode_count  <= (next_mode != mode) ? '0 : (mode_count == 20'hfffff ? mode_count : mode_count + 1'b1);
      settle_start <= next_mode == SETTLE && mode != SETTLE;
      cal_start   <= next_mode == CAL && mode != CAL;
      train_start <= next_mode == TRAIN && mode != TRAIN;
    end

  // The clock receiver has the data receivers' modes and timing but never a lane's enable or fault,
  // because CAL and TRAIN need the forwarded clock on every lane that is still running.
  assign receiving = next_mode == SETTLE || next_mode == CAL || next_mode == TRAIN || next_mode == ACTIVE;

  // enables, registered from the next mode so that they change with it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tx_on       <= 1'b0;
      clock_tx_on <= 1'b0;
      rx_on       <= 1'b0;
      clock_rx_on <= 1'b0;
      gate_open   <= 1'b0;
      loop_closed <= 1'b0;
      fast_settle <= 1'b0;
      trailer     <= 1'b0;
      mark        <= 1'b0;
    end else begin
      tx_on       <= next_mode == SETTLE || next_mode == TRAIN || next_mode == ACTIVE || next_mode == REFRESH;
      clock_tx_on <= next_mode != OFF && next_mode != IDLE;
      rx_on       <= receiving;
      clock_rx_on <= receiving;
      gate_open   <= (next_mode == SETTLE || next_mode == CAL || next_mode == TRAIN
                      || next_mode == ACTIVE)
                     && !(next_closing && next_close_count >= 3'(TRAILER_WORDS));
      trailer     <= next_closing && next_close_count < 3'(TRAILER_WORDS);
      mark        <= next_closing && next_close_count == '0;
      loop_closed <= next_mode == SETTLE || next_mode == TRAIN || next_mode == ACTIVE || next_mode == REFRESH;
      fast_settle <= next_mode == SETTLE || next_mode == REFRESH;
    end

  // loop timers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      closed_count <= '0;
      hold_count   <= '0;
    end else begin
      if (!loop_closed)
        closed_count <= '0;
      else if (!settled)
        closed_count <= closed_count + 1'b1;

      if (settled)
        hold_count <= '0;
      else if (!loop_closed && mode != OFF && hold_count != 20'hfffff)
        hold_count <= hold_count + 1'b1;
    end

  // wake
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      data_valid <= 1'b0;
    else
      data_valid <= mode == ACTIVE && next_mode == ACTIVE && !next_closing && mode_cycles >= {1'b0, wake_limit};
endmodule
