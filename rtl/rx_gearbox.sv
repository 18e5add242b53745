// 8:16 receive gearbox, word clock side: pairs deserialiser bytes into words for the FIFO
//
// The word clock stops whenever the forwarded clock is parked, and the pairing flop keeps its
// state through the stop, so the byte pairing holds across bursts as the analog dividers do.
// The bit slip that finds the word boundary sits on the core side of the FIFO (bit_slip).
module rx_gearbox (
  input  logic        ck_word,
  input  logic        rst_n,        // synchronous to ck_word
  input  logic [7:0]  byte_in,      // q0 earliest
  output logic [15:0] word,
  output logic        word_write
);
  logic       second;
  logic [7:0] first_byte;

  always_ff @(posedge ck_word or negedge rst_n)
    if (!rst_n) begin
      second     <= 1'b0;
      first_byte <= '0;
      word       <= '0;
      word_write <= 1'b0;
    end else begin
      second     <= !second;
      word_write <= second;
      if (second)
        word <= {byte_in, first_byte};
      else
        first_byte <= byte_in;
    end
endmodule
