// Clocks, nets of lane_group's ports and the clock receiver count, for a testbench with rst_n

// core and ck2 edges from one process, so a core edge and its ck2 edge share a time step
logic clk = 1'b0, ck2 = 1'b0;

always begin
  clk = 1'b1; ck2 = 1'b1; #250;
  ck2 = 1'b0;             #250;
  clk = 1'b0; ck2 = 1'b1; #250;
  ck2 = 1'b0;             #250;
end

// every port but the clocks, reset, ck_word, tx_payload and rx_byte
logic         burst_request = 1'b0;
logic [7:0]   reg_address = '0;
logic         reg_write = 1'b0;
logic [31:0]  reg_write_data = '0;

logic         tx_accept, clock_tx_en, clock_rx_en, gate_en, loop_en, fast_settle, data_valid;
logic [255:0] rx_payload;
logic [15:0]  rx_valid, tx_en, rx_en;
logic [127:0] tx_byte;
logic [111:0] te, to;
logic [95:0]  sk;
logic [79:0]  dcl;
logic [3:0]   dcc;
logic [2:0]   mode;
logic [31:0]  reg_read_data;

// clock receiver enable, counted per core cycle by the mode of the cycle before, because it
// leaves through the group's output register one cycle after the mode moves. Lane 0 stands for
// the lane whose receiver carried the clock receiver before the group had a clock level.
logic [2:0]       mode_before = 3'd0;
logic [7:0][31:0] clock_rx_high = '0, clock_rx_low = '0, clock_rx_unknown = '0, host_off_clocked = '0;

always @(negedge clk)
  if (rst_n !== 1'b1)
    mode_before = 3'd0;
  else begin
    case (clock_rx_en)
      1'b1:    clock_rx_high[mode_before] = clock_rx_high[mode_before] + 1;
      1'b0:    clock_rx_low[mode_before] = clock_rx_low[mode_before] + 1;
      default: clock_rx_unknown[mode_before] = clock_rx_unknown[mode_before] + 1;
    endcase
    if (clock_rx_en === 1'b1 && rx_en[0] === 1'b0)
      host_off_clocked[mode_before] = host_off_clocked[mode_before] + 1;
    mode_before = mode;
  end
