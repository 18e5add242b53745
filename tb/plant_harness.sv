// Harness around lane_group: clocks, forwarded word clock, and the lane plant's bit path
//
// The plant's numbers live in plant.py. Each core cycle Python writes sixteen drawn bits a lane
// twice: the slicer decisions for when the driver is off (decisions), and the bits to flip for
// when it carries data (flips). Bits at even places belong to the even slicer.
`timescale 1ps/1ps
module plant_harness;
  localparam int FLIGHT_PS = 180;

  logic clk, ck2;
  logic rst_n;                 // starts unknown, so the first reset is an edge for every flop

  // core and ck2 edges from one process, so a core edge and its ck2 edge share a time step
  initial begin
    clk = 1'b0;
    ck2 = 1'b0;
    forever begin
      clk = 1'b1; ck2 = 1'b1; #250;
      ck2 = 1'b0;             #250;
      clk = 1'b0; ck2 = 1'b1; #250;
      ck2 = 1'b0;             #250;
    end
  end

  // driven from Python
  logic         burst_request = 1'b0;
  logic [255:0] tx_payload = '0;
  logic [7:0]   reg_address = '0;
  logic         reg_write = 1'b0;
  logic [31:0]  reg_write_data = '0;
  logic [255:0] decisions = '0, flips = '0;
  logic [79:0]  bit_delay = '0;         // five bits a lane

  // from the logic
  logic         tx_accept, clock_tx_en, gate_en, loop_en, fast_settle, data_valid;
  logic [255:0] rx_payload;
  logic [15:0]  rx_valid, tx_en, rx_en;
  logic [127:0] tx_byte;
  logic [111:0] te, to;
  logic [95:0]  sk;
  logic [79:0]  dcl;
  logic [3:0]   dcc;
  logic [2:0]   mode;
  logic [31:0]  reg_read_data;

  // plant outputs
  logic         word_clock = 1'b0;
  logic [127:0] rx_byte = '0;

  // codes as one vector, so Python wakes only when a code moves
  logic [403:0] codes;
  assign codes = {dcc, dcl, sk, to, te};

  lane_group dut (
    .clk(clk), .ck2(ck2), .rst_n(rst_n), .ck_word({16{word_clock}}),
    .burst_request(burst_request), .tx_payload(tx_payload), .tx_accept(tx_accept),
    .rx_payload(rx_payload), .rx_valid(rx_valid), .tx_byte(tx_byte), .rx_byte(rx_byte),
    .te(te), .to(to), .sk(sk), .dcl(dcl), .dcc(dcc), .tx_en(tx_en), .rx_en(rx_en),
    .clock_tx_en(clock_tx_en), .gate_en(gate_en), .loop_en(loop_en), .fast_settle(fast_settle),
    .mode(mode), .data_valid(data_valid), .reg_address(reg_address), .reg_write(reg_write),
    .reg_write_data(reg_write_data), .reg_read_data(reg_read_data));

  // monitor taps: words that go out through open gates (the gate request one core cycle on)
  logic         send_now;
  logic [255:0] tx_words;
  assign send_now = dut.gate_request;
  for (genvar l = 0; l < 16; l++) begin : g_tap
    assign tx_words[16*l +: 16] = dut.g_lane[l].u_lane.tx_word;
  end

  // receiver settling against the clock release
  // A release less than 8 UI after the receivers were enabled swallows two bits in every enabled
  // lane, as the divider would, and the loss stays for the bursts that follow.
  realtime rx_enable_time = 0.0;
  integer  early_releases = 0;
  integer  release_gap_ps = 0;
  logic [79:0] swallowed = '0;

  always @(posedge (|rx_en))
    rx_enable_time = $realtime;

  always @(posedge gate_en) begin
    release_gap_ps = $rtoi($realtime - rx_enable_time);
    if (rst_n && (|rx_en) && $realtime - rx_enable_time < 499.0) begin
      early_releases = early_releases + 1;
      for (int l = 0; l < 16; l++)
        if (rx_en[l])
          swallowed[5*l +: 5] = swallowed[5*l +: 5] + 5'd2;
    end
  end

  // bit path, one block a lane so that every select is constant
  for (genvar l = 0; l < 16; l++) begin : g_path
    logic [39:0] history;
    logic [5:0]  delay;
    logic [7:0]  bits;

    assign delay = bit_delay[5*l +: 5] + swallowed[5*l +: 5];

    always @(negedge ck2 or negedge rst_n)
      if (!rst_n)
        history = '0;
      else if (gate_en) begin
        history = {tx_byte[8*l +: 8], history[39:8]};
        bits    = 8'(history >> (6'd32 - delay));
        if (!rx_en[l])
          bits = '0;
        else if (!tx_en[l])
          bits = clk ? decisions[16*l +: 8] : decisions[16*l + 8 +: 8];
        else
          bits = bits ^ (clk ? flips[16*l +: 8] : flips[16*l + 8 +: 8]);
        rx_byte[8*l +: 8] <= #(FLIGHT_PS - 100) bits;
      end
  end

  always @(negedge ck2 or negedge rst_n)
    if (!rst_n) begin
      swallowed = '0;
      early_releases = 0;
    end else if (gate_en) begin
      word_clock <= #(FLIGHT_PS) 1'b1;
      word_clock <= #(FLIGHT_PS + 250) 1'b0;
    end
endmodule
