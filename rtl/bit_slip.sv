// Bit slip on the core side of the receive gearbox
module bit_slip (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  slip,
  input  logic        in_valid,
  input  logic [15:0] in_word,      // bit 0 received first
  output logic        out_valid,
  output logic [15:0] out_word
);
  logic [15:0] previous;
  logic [31:0] stream;

  assign stream = {in_word, previous} >> slip;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous  <= '0;
      out_valid <= 1'b0;
      out_word  <= '0;
    end else begin
      out_valid <= in_valid;
      if (in_valid) begin
        previous <= in_word;
        out_word <= stream[15:0];
      end
    end
endmodule
