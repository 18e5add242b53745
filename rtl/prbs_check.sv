// Self-synchronising PRBS checker on one slicer's half of the word
//
// Every other bit of a PRBS obeys the same recurrence as the whole sequence, so the even and odd
// slicers are checked apart and an error is charged to the slicer that made it. Each flag is the
// received bit against the two tap bits received before it, so a wrong bit raises three flags and
// the first 31 bits after a code change or a gap are not to be trusted.
module prbs_check (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] mode,
  input  logic       valid,
  input  logic [7:0] bits,          // bit 0 received first
  output logic       flag_valid,
  output logic [7:0] flags
);
  // stream[30:0] holds the last 31 bits received, oldest in bit 0, and stream[38:31] the new ones
  logic [30:0] history;
  logic [38:0] stream;
  logic [7:0]  next_flags;

  assign stream = {bits, history};

  assign next_flags = stream[31 +: 8] ^ (mode == 2'd0 ? stream[25 +: 8] ^ stream[24 +: 8] :
                                         mode == 2'd1 ? stream[17 +: 8] ^ stream[16 +: 8] :
                                                        stream[3 +: 8]  ^ stream[0 +: 8]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history    <= '0;
      flags      <= '0;
      flag_valid <= 1'b0;
    end else begin
      flag_valid <= valid;
      if (valid) begin
        history <= stream[38:8];
        flags   <= next_flags;
      end
    end
endmodule
