// Harness around lane_group: clocks, forwarded word clock, and the lane plant's bit path
//
// The plant's numbers live in plant.py. Each core cycle with the clock receiver on, Python writes
// sixteen drawn bits a lane twice: the slicer decisions for when the driver is off (decisions),
// and the bits to flip for when it carries data (flips). Bits at even places belong to the even
// slicer. Python also sets each lane's park figures once: the receive clock path's lag behind the
// data in bits (lookahead), the bits the serialiser tree holds through a park (held_bits), the
// deserialiser's byte phase (byte_phase) and whether its flops lose their bits in a park
// (park_loss). The deserialiser's keepers hold those bits, and the plant still drops them on some
// lanes so that the framer is held to its rule without them.
`timescale 1ps/1ps
module plant_harness;
  localparam int FLIGHT_PS = 180;

  logic rst_n;                 // starts unknown, so the first reset is an edge for every flop

  `include "lane_group_bench.svh"

  // driven from Python
  logic [255:0] tx_payload = '0;
  logic [255:0] decisions = '0, flips = '0;
  logic [63:0]  lookahead = '0;         // four bits a lane, 0 to 8
  logic [63:0]  held_bits = {16{4'd6}}; // 4 or 6
  logic [47:0]  byte_phase = '0;        // 0, 2, 4 or 6
  logic [15:0]  park_loss = '0;

  // plant outputs
  logic         word_clock = 1'b0;
  logic [127:0] rx_byte = '0;

  // codes as one vector, so Python wakes only when a code moves
  logic [403:0] codes;
  assign codes = {dcc, dcl, sk, to, te};

  lane_group dut (.*, .ck_word({16{word_clock}}));

  // monitor taps: words that go out through open gates (the gate request one core cycle on), and
  // whether each is a data word (PRBS, payload or a training word)
  logic         send_now, send_data = 1'b0;
  logic [255:0] tx_words;
  assign send_now = dut.gate_request;
  for (genvar l = 0; l < 16; l++) begin : g_tap
    assign tx_words[16*l +: 16] = dut.g_lane[l].u_lane.tx_word;
  end

  always @(posedge clk)
    send_data <= dut.gate_open && !dut.trailer && dut.tx_select[0] != 2'd0;

  // gearbox order: each byte taken through open gates against the word it belongs to, the high
  // byte of the word before on the mid-cycle edge and the low byte of this word on the core edge
  logic [255:0] words_before = '0;
  logic [127:0] low_bytes, high_bytes;
  integer       gearbox_bytes = 0, gearbox_wrong = 0;

  always @(posedge clk)
    words_before <= tx_words;

  for (genvar l = 0; l < 16; l++) begin : g_order
    assign low_bytes[8*l +: 8]  = words_before[16*l +: 8];
    assign high_bytes[8*l +: 8] = words_before[16*l + 8 +: 8];
  end

  always @(negedge ck2)
    if (rst_n && gate_en) begin
      gearbox_bytes = gearbox_bytes + 16;
      if (tx_byte !== (clk ? low_bytes : high_bytes))
        for (int l = 0; l < 16; l++)
          if (tx_byte[8*l +: 8] !== (clk ? low_bytes[8*l +: 8] : high_bytes[8*l +: 8]))
            gearbox_wrong = gearbox_wrong + 1;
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
  // The tree sends, in each gated ck2 cycle, the bits it held through the last park and then the
  // start of the byte it takes, so the line is the bytes taken in order behind held_bits bits of
  // the tree's first content. Decision g, one a forwarded edge, samples line bit g + lookahead if
  // that bit went out in the same burst and the parked line (zero) if not. The decisions of a ck2
  // cycle are made one cycle later, when the next cycle's bits are known, and the word clock ticks
  // with them, so the last cycle of a burst still gets its tick after the gates close. With the clock
  // receiver off the slicers have no clock, so they neither decide nor move rx_byte.
  for (genvar l = 0; l < 16; l++) begin : g_path
    logic [7:0]  previous_byte;
    logic [39:0] line;                 // this burst's last five ck2 cycles of line bits, oldest first
    logic        pending;              // a gated cycle whose decisions are still to be made
    logic        was_gated;
    logic        rx_on, tx_on;
    logic [7:0]  pending_draws;        // decisions with the driver off, else the bits to flip
    logic [15:0] last_decisions;       // decisions of the last two cycles, oldest first
    logic [7:0]  bits;
    integer      place, held, in_chain;

    assign held = held_bits[4*l +: 4];
    assign place = 24 + $signed({1'b0, lookahead[4*l +: 4]}) - $signed({1'b0, swallowed[5*l +: 5]});
    assign in_chain = (8 - byte_phase[3*l +: 3]) % 8;

    always @(negedge ck2 or negedge rst_n)
      if (!rst_n) begin
        previous_byte  = '0;
        line           = '0;
        pending        = 1'b0;
        was_gated      = 1'b0;
        last_decisions = '0;
      end else begin
        // the tree's bits of this cycle
        if (gate_en) begin
          line = {8'({tx_byte[8*l +: 8], previous_byte} >> (8 - held)), line[39:8]};
          previous_byte = tx_byte[8*l +: 8];

          // On a park_loss lane the deserialiser's flops lose the bits they held through the park.
          if (!was_gated && park_loss[l]) begin
            rx_byte[8*l +: 8] <= '1;
            last_decisions[15:8] = '1;
          end
        end else if (pending) begin
          line = {8'd0, line[39:8]};
        end

        // decisions of the cycle before, now at line bits 24 to 31
        if (pending) begin
          bits = place < 0 ? '0 : 8'(line >> place);
          if (!rx_on)
            bits = '0;
          else if (!tx_on)
            bits = pending_draws;
          else
            bits = bits ^ pending_draws;
          last_decisions = {bits, last_decisions[15:8]};

          // word register: the byte of phase byte_phase, taken by the receive gearbox a tick later
          rx_byte[8*l +: 8] <= #(FLIGHT_PS + 20) 8'(last_decisions >> (8 - in_chain));
        end

        if (!gate_en)
          line = '0;
        pending = gate_en && clock_rx_en;
        was_gated = gate_en;
        if (pending) begin
          rx_on = rx_en[l];
          tx_on = tx_en[l];
          pending_draws = tx_on ? (clk ? flips[16*l +: 8] : flips[16*l + 8 +: 8])
                                : (clk ? decisions[16*l +: 8] : decisions[16*l + 8 +: 8]);
        end
      end
  end

  // the word clock ticks a ck2 cycle after each gated cycle, with that cycle's decisions
  logic clocked_before = 1'b0;

  always @(negedge ck2 or negedge rst_n)
    if (!rst_n) begin
      swallowed = '0;
      early_releases = 0;
      clocked_before = 1'b0;
    end else begin
      if (clocked_before) begin
        word_clock <= #(FLIGHT_PS) 1'b1;
        word_clock <= #(FLIGHT_PS + 250) 1'b0;
      end
      clocked_before = gate_en && clock_rx_en;
    end
endmodule
