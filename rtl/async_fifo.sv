// Asynchronous FIFO with gray pointers and two-flop synchronisers
//
// The read side takes a word whenever the FIFO is not empty. The word clock and the core clock
// come from one source, so the fill level stays bounded. A write into a full FIFO is dropped and
// sets overflow, which stays set until reset.
module async_fifo #(
  parameter int WIDTH = 16,
  parameter int DEPTH_LOG2 = 3
) (
  input  logic             write_clk,
  input  logic             write_rst_n,
  input  logic             write_en,
  input  logic [WIDTH-1:0] write_data,
  output logic             overflow,
  input  logic             read_clk,
  input  logic             read_rst_n,
  output logic             read_valid,
  output logic [WIDTH-1:0] read_data
);
  localparam int DEPTH = 1 << DEPTH_LOG2;

  logic [WIDTH-1:0] memory [DEPTH];

  logic [DEPTH_LOG2:0] write_bin, write_gray, read_bin, read_gray;
  logic [DEPTH_LOG2:0] read_gray_at_write, write_gray_at_read;

  function automatic logic [DEPTH_LOG2:0] to_gray(input logic [DEPTH_LOG2:0] b);
    return b ^ (b >> 1);
  endfunction

  // write side
  logic full;
  assign full = write_gray == {~read_gray_at_write[DEPTH_LOG2:DEPTH_LOG2-1],
                               read_gray_at_write[DEPTH_LOG2-2:0]};

  always_ff @(posedge write_clk)
    if (write_en && !full)
      memory[write_bin[DEPTH_LOG2-1:0]] <= write_data;

  always_ff @(posedge write_clk or negedge write_rst_n)
    if (!write_rst_n) begin
      write_bin  <= '0;
      write_gray <= '0;
      overflow   <= 1'b0;
    end else if (write_en) begin
      if (full) begin
        overflow <= 1'b1;
      end else begin
        write_bin  <= write_bin + 1'b1;
        write_gray <= to_gray(write_bin + 1'b1);
      end
    end

  sync2 #(.WIDTH(DEPTH_LOG2 + 1)) u_sync_read (
    .clk(write_clk), .rst_n(write_rst_n), .d(read_gray), .q(read_gray_at_write));

  // read side
  logic empty;
  assign empty = read_gray == write_gray_at_read;

  always_ff @(posedge read_clk or negedge read_rst_n)
    if (!read_rst_n) begin
      read_bin   <= '0;
      read_gray  <= '0;
      read_valid <= 1'b0;
      read_data  <= '0;
    end else begin
      read_valid <= !empty;
      if (!empty) begin
        read_data <= memory[read_bin[DEPTH_LOG2-1:0]];
        read_bin  <= read_bin + 1'b1;
        read_gray <= to_gray(read_bin + 1'b1);
      end
    end

  sync2 #(.WIDTH(DEPTH_LOG2 + 1)) u_sync_write (
    .clk(read_clk), .rst_n(read_rst_n), .d(write_gray), .q(write_gray_at_read));
endmodule
