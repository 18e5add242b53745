// 16:8 transmit gearbox, core word to the 2 GHz serialiser byte, one byte behind the word grid
//
// ck2 runs at twice the core clock with its rising edges on the core edges. The core side flips
// word_toggle with every word. On the first ck2 edge after the toggle moves we launch the previous
// word's high byte and take in the new word, and its low byte follows one ck2 cycle later. The gates
// park after a low byte, so the word that straddles a park sends its high byte first after the
// release. The serialiser's mux tree takes the byte on ck2 falling, half a cycle after launch.
module tx_gearbox (
  input  logic        ck2,
  input  logic        rst_n,        // synchronous to ck2
  input  logic [15:0] word,         // core domain, held for one core cycle
  input  logic        word_toggle,  // core domain
  output logic [7:0]  byte_out
);
  logic       seen;
  logic [7:0] low_byte, high_byte;

  // The low byte is taken in with the word, half a core cycle after the word moves, because the
  // ck2 edge that launches it is also the core edge that replaces the word.
  always_ff @(posedge ck2 or negedge rst_n)
    if (!rst_n) begin
      seen      <= 1'b0;
      low_byte  <= '0;
      high_byte <= '0;
      byte_out  <= '0;
    end else begin
      seen <= word_toggle;
      if (word_toggle != seen) begin
        byte_out  <= high_byte;
        low_byte  <= word[7:0];
        high_byte <= word[15:8];
      end else begin
        byte_out <= low_byte;
      end
    end
endmodule
