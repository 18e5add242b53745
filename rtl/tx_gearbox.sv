// 16:8 transmit gearbox, core word to the 2 GHz serialiser byte
//
// ck2 runs at twice the core clock with its rising edges on the core edges. The core side flips
// word_toggle with every word, and the ck2 side launches the low byte on the first ck2 edge after
// the toggle moves and the high byte one ck2 cycle later. The serialiser's mux tree takes the byte
// on ck2 falling, half a cycle after launch.
module tx_gearbox (
  input  logic        ck2,
  input  logic        rst_n,        // synchronous to ck2
  input  logic [15:0] word,         // core domain, held for one core cycle
  input  logic        word_toggle,  // core domain
  output logic [7:0]  byte_out
);
  logic       seen;
  logic [7:0] high_byte;

  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n) begin
      seen      <= 1'b0;
      high_byte <= '0;
      byte_out  <= '0;
    end else begin
      seen <= word_toggle;
      if (word_toggle != seen) begin
        byte_out  <= word[7:0];
        high_byte <= word[15:8];
      end else begin
        byte_out <= high_byte;
      end
    end
endmodule
