// Receive framer: takes each park's trailer out of the slipped words
//
// The receive pipeline stalls while the forwarded clock is parked, so the core side sees a gap of
// at least GAP_CYCLES cycles without a word at every park. A MARK is held with the words after it
// until a gap shows that it was the trailer's, when it is dropped together with the rest of the
// trailer (TRAILER_WORDS words counted from the MARK, the last ones after the gap), or until three
// more words come without a gap, when it was payload and goes on. Words leave one a cycle, in order.
module rx_framer #(
  parameter logic [15:0] MARK_WORD = 16'hf0f0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        in_valid,
  input  logic [15:0] in_word,
  output logic        out_valid,
  output logic [15:0] out_word
);
  localparam int GAP_CYCLES = 3, TRAILER_WORDS = 4;

  // held words, oldest first
  logic [15:0] held [3];
  logic [2:0]  held_mark;             // a MARK not yet resolved
  logic [1:0]  held_count;
  logic [1:0]  empty_cycles;          // saturates at GAP_CYCLES
  logic [1:0]  drop_count;            // trailer words still to drop after a gap

  // held words with the new one behind them
  logic [15:0] queue [4];
  logic [3:0]  queue_mark;
  logic [2:0]  queue_count;
  logic        take, gap, found, leave;
  logic [1:0]  last_mark;
  logic [2:0]  kept;

  assign take = in_valid && drop_count == '0;
  assign gap  = !in_valid && empty_cycles == 2'(GAP_CYCLES - 1);

  for (genvar i = 0; i < 4; i++) begin : g_queue
    if (i < 3) begin : g_held
      assign queue[i]      = 2'(i) < held_count ? held[i] : in_word;
      assign queue_mark[i] = 2'(i) < held_count ? held_mark[i] : in_word == MARK_WORD;
    end else begin : g_new
      assign queue[i]      = in_word;
      assign queue_mark[i] = in_word == MARK_WORD;
    end
  end
  assign queue_count = {1'b0, held_count} + 3'(take);

  // Only idle words follow a trailer's MARK, so at a gap the last MARK held is the trailer's
  // and any MARK held before it is payload.
  logic [2:0] marks_held;
  assign marks_held = held_mark & ~(3'b111 << held_count);
  assign found      = |marks_held;
  assign last_mark  = marks_held[2] ? 2'd2 : (marks_held[1] ? 2'd1 : 2'd0);

  assign kept  = gap && found ? {1'b0, last_mark} : queue_count;
  assign leave = kept != '0 && (gap || !queue_mark[0] || queue_count == 3'd4);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 3; i++)
        held[i] <= '0;
      held_mark    <= '0;
      held_count   <= '0;
      empty_cycles <= '0;
      drop_count   <= '0;
      out_valid    <= 1'b0;
      out_word     <= '0;
    end else begin
      if (in_valid)
        empty_cycles <= '0;
      else if (empty_cycles != 2'(GAP_CYCLES))
        empty_cycles <= empty_cycles + 1'b1;

      if (gap && found)
        drop_count <= 2'(TRAILER_WORDS - (held_count - last_mark));
      else if (in_valid && drop_count != '0)
        drop_count <= drop_count - 1'b1;

      // a gap releases every MARK it leaves held
      for (int i = 0; i < 3; i++) begin
        held[i]      <= leave ? queue[i + 1] : queue[i];
        held_mark[i] <= !gap && (leave ? queue_mark[i + 1] : queue_mark[i]);
      end
      held_count <= 2'(kept - 3'(leave));

      out_valid <= leave;
      out_word  <= queue[0];
    end
endmodule
