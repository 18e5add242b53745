// Harness around lane_group: clocks, forwarded word clock, and the lane plant's bit path
//
// The plant's numbers live in plant.py. Each core cycle with the clock receiver on, Python writes
// sixteen drawn bits a lane twice: the slicer decisions for when the driver is off (decisions),
// and the bits to flip for when it carries data (flips). Bits at even places belong to the even
// slicer.
`timescale 1ps/1ps
module plant_harness;
  localparam int FLIGHT_PS = 180;

  logic rst_n;                 // starts unknown, so the first reset is an edge for every flop

  `include "lane_group_bench.svh"

  // driven from Python
  logic [255:0] tx_payload = '0;
  logic [255:0] decisions = '0, flips = '0;
  logic [79:0]  bit_delay = '0;         // five bits a lane

  // plant outputs
  logic         word_clock = 1'b0;
  logic [127:0] rx_byte = '0;

  // codes as one vector, so Python wakes only when a code moves
  logic [403:0] codes;
  assign codes = {dcc, dcl, sk, to, te};

  lane_group dut (.*, .ck_word({16{word_clock}}));

  // monitor taps: words that go out through open gates (the gate request one core cycle on)
  logic         send_now;
  logic [255:0] tx_words;
  assign send_now = dut.gate_request;
  for (genvar l = 0; l < 16; l++) begin : g_tap
    assign tx_words[16*l +: 16] = dut.g_lane[l].u_lane.tx_word;
  end

  // receiver settling against the clock release
  // A release less than 8 UI after the receivers or the clock receiver were enabled swallows two
  // bits in every enabled lane, as the divider would, and the loss stays for the bursts that follow.
  realtime rx_enable_time = 0.0, clock_rx_enable_time = 0.0;
  integer  early_releases = 0;
  integer  release_gap_ps = 0, clock_release_gap_ps = 0;
  logic [79:0] swallowed = '0;

  always @(posedge (|rx_en))
    rx_enable_time = $realtime;

  always @(posedge clock_rx_en)
    clock_rx_enable_time = $realtime;

  always @(posedge gate_en) begin
    release_gap_ps = $rtoi($realtime - rx_enable_time);
    clock_release_gap_ps = $rtoi($realtime - clock_rx_enable_time);
    if (rst_n && (|rx_en) && clock_rx_en
        && ($realtime - rx_enable_time < 499.0 || $realtime - clock_rx_enable_time < 499.0)) begin
      early_releases = early_releases + 1;
      for (int l = 0; l < 16; l++)
        if (rx_en[l])
          swallowed[5*l +: 5] = swallowed[5*l +: 5] + 5'd2;
    end
  end

  // bit path, one block a lane so that every select is constant
  // With the clock receiver off the slicers have no clock, so they neither decide nor move rx_byte.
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
        if (clock_rx_en) begin
          bits = 8'(history >> (6'd32 - delay));
          if (!rx_en[l])
            bits = '0;
          else if (!tx_en[l])
            bits = clk ? decisions[16*l +: 8] : decisions[16*l + 8 +: 8];
          else
            bits = bits ^ (clk ? flips[16*l +: 8] : flips[16*l + 8 +: 8]);
          rx_byte[8*l +: 8] <= #(FLIGHT_PS - 100) bits;
        end
      end
  end

  always @(negedge ck2 or negedge rst_n)
    if (!rst_n) begin
      swallowed = '0;
      early_releases = 0;
    end else if (gate_en && clock_rx_en) begin
      word_clock <= #(FLIGHT_PS) 1'b1;
      word_clock <= #(FLIGHT_PS + 250) 1'b0;
    end
endmodule
