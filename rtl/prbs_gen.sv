// PRBS7/15/31 generator, sixteen bits a cycle, bit 0 sent first
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  mode,     // 0 PRBS7, 1 PRBS15, 2 PRBS31
  input  logic        advance,
  output logic [15:0] word
);
  // stream[30:0] holds the last 31 bits sent, oldest in bit 0, and stream[46:31] the word.
  // Each new bit is stream[n - a] ^ stream[n - b] (taps a < b), so a chunk of up to a bits is
  // one vector XOR of bits already known.
  logic [30:0] history;
  logic [46:0] stream, stream7, stream15, stream31;

  assign stream7[30:0]    = history;
  assign stream7[31 +: 6] = stream7[25 +: 6] ^ stream7[24 +: 6];
  assign stream7[37 +: 6] = stream7[31 +: 6] ^ stream7[30 +: 6];
  assign stream7[43 +: 4] = stream7[37 +: 4] ^ stream7[36 +: 4];

  assign stream15[30:0]     = history;
  assign stream15[31 +: 14] = stream15[17 +: 14] ^ stream15[16 +: 14];
  assign stream15[45 +: 2]  = stream15[31 +: 2]  ^ stream15[30 +: 2];

  assign stream31[30:0]     = history;
  assign stream31[31 +: 16] = stream31[3 +: 16] ^ stream31[0 +: 16];

  assign stream = mode == 2'd0 ? stream7 : (mode == 2'd1 ? stream15 : stream31);

  assign word = stream[46:31];

  // An all-zero history locks the register, so the seed is all ones.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      history <= '1;
    else if (advance)
      history <= stream[46:16];
endmodule
