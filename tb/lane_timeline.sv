// Lane group on the lane bench's time line: its own bytes, enables and gate request out, and the
// transistor lane's deserialiser words back into its receive path
//
// The group runs PRBS7 with the engines off. It settles, parks in REFRESH, takes an optional first
// burst, parks for the idle (with an optional refresh at its end) and wakes into a burst that lasts
// to the end. Every event leaves as a line of the timeline file. In a replay the words that the
// transistor deserialiser gave (one line a word clock edge: time from the bench's zero, byte) drive
// every lane's word clock and rx_byte from the bench's zero on, and lane l runs with slip l, so the
// bench reads the lane whose slip matches the sent words.
`timescale 1ps/1ps
module lane_timeline;
  localparam int FLIGHT_PS = 180;
  localparam logic [31:0] RUN = 1, PRBS_PAYLOAD = 64, CHECK_ENABLE = 128;
  localparam logic [2:0] M_IDLE = 3'd4, M_ACTIVE = 3'd5, M_REFRESH = 3'd6;

  logic rst_n;

  `include "lane_group_bench.svh"

  logic [255:0] tx_payload = '0;
  logic [127:0] rx_byte = '0;
  logic [15:0]  word_clock = '0;

  lane_group dut (.*, .ck_word(word_clock));

  // plan, in core cycles
  integer first_cycles, idle_cycles, refresh_cycles, refresh_hold_cycles, run_cycles;
  longint zero_ps;
  logic   replaying;
  integer timeline, replay;
  string  path;

  // time line
  always @(posedge ck2) begin
    #1;
    if (rst_n === 1'b1)
      $fdisplay(timeline, "ck2 %0d %0d %0d", $time - 1, tx_byte[7:0], gate_en);
  end

  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1)
      $fdisplay(timeline, "core %0d %0d %0d %0d %0d %0d %0d %0d %0d", $time - 1, tx_en[0], rx_en[0],
                clock_tx_en, clock_rx_en, mode, dut.gate_request, dut.tx_word[0], dut.g_lane[0].u_lane.u_gen.advance);
  end

  // word clock before the bench's zero: one edge a gated ck2 cycle, as the clock receiver gives
  always @(negedge ck2)
    if (!replaying && gate_en && clock_rx_en) begin
      word_clock <= #(FLIGHT_PS) '1;
      word_clock <= #(FLIGHT_PS + 250) '0;
    end

  // receive words of every lane in the replay
  for (genvar l = 0; l < 16; l++) begin : g_out
    logic [15:0] last_count = '0;

    always @(posedge clk) begin
      #2;
      if (replaying && dut.lane_rx_valid[l])
        $fdisplay(timeline, "word %0d %0d %0d %0d", $time - 2, l, dut.rx_word[l], dut.locked[l]);
      if (replaying && dut.error_count[l] != last_count)
        $fdisplay(timeline, "count %0d %0d %0d", $time - 2, l, dut.error_count[l]);
      last_count = dut.error_count[l];
    end
  end

  task automatic write_register(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    reg_address = address;
    reg_write_data = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic wait_mode(input logic [2:0] target);
    while (mode !== target)
      @(negedge clk);
  endtask

  // replay of the transistor words
  initial begin
    longint at;
    integer value, got;
    replaying = 1'b0;
    if ($value$plusargs("replay=%s", path)) begin
      replay = $fopen(path, "r");
      if (replay == 0) begin
        $display("lane_timeline: can't open %s", path);
        $fatal(1);
      end
      if (!$value$plusargs("zero_ps=%d", zero_ps)) begin
        $display("lane_timeline: a replay needs +zero_ps");
        $fatal(1);
      end
      wait (rst_n === 1'b1);
      #(zero_ps - $time);
      replaying = 1'b1;
      word_clock = '0;
      forever begin
        got = $fscanf(replay, "%d %d\n", at, value);
        if (got != 2)
          break;
        #(zero_ps + at - $time);
        word_clock = '1;
        #100;
        rx_byte = {16{8'(value)}};
        #150;
        word_clock = '0;
      end
      $fdisplay(timeline, "replay_end %0d", $time);
    end
  end

  initial begin
    if (!$value$plusargs("timeline=%s", path)) begin
      $display("lane_timeline: no +timeline file");
      $fatal(1);
    end
    timeline = $fopen(path, "w");
    if (!$value$plusargs("first=%d", first_cycles)) first_cycles = 8;
    if (!$value$plusargs("idle=%d", idle_cycles)) idle_cycles = 1000;
    if (!$value$plusargs("refresh=%d", refresh_cycles)) refresh_cycles = 0;
    if (!$value$plusargs("refresh_hold=%d", refresh_hold_cycles)) refresh_hold_cycles = 0;
    if (!$value$plusargs("run=%d", run_cycles)) run_cycles = 40;

    #100 rst_n = 1'b0;
    repeat (10) @(negedge clk);
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    for (int l = 0; l < 16; l++)
      dut.slip[l] = 4'(l);

    // settle, then park in REFRESH for the bench's settle
    write_register(8'h04, 32'd20);
    write_register(8'h07, 32'd16);
    write_register(8'h08, 32'd1000000);
    write_register(8'h00, RUN | PRBS_PAYLOAD | CHECK_ENABLE);
    wait_mode(M_REFRESH);
    $fdisplay(timeline, "settled %0d", $time);
    write_register(8'h07, 32'd1000000);
    repeat (400) @(negedge clk);

    if (first_cycles > 0) begin
      burst_request = 1'b1;
      repeat (first_cycles) @(negedge clk);
      burst_request = 1'b0;
    end else
      write_register(8'h08, 32'd1);
    wait_mode(M_IDLE);
    $fdisplay(timeline, "idle %0d", $time);

    // the idle, with a refresh at its end
    if (refresh_cycles > 0) begin
      repeat (idle_cycles - refresh_cycles - refresh_hold_cycles) @(negedge clk);
      write_register(8'h08, 32'(refresh_cycles));
      write_register(8'h07, 32'd1);
      wait_mode(M_REFRESH);
      write_register(8'h07, 32'd1000000);
      if (refresh_hold_cycles > 0) begin
        wait_mode(M_IDLE);
        repeat (refresh_hold_cycles) @(negedge clk);
      end else
        repeat (refresh_cycles - 3) @(negedge clk);
    end else
      repeat (idle_cycles) @(negedge clk);

    burst_request = 1'b1;
    $fdisplay(timeline, "wake_request %0d", $time);
    for (int l = 0; l < 16; l++)
      $fdisplay(timeline, "locked_at_wake %0d %0d", l, dut.locked[l]);
    repeat (run_cycles) @(negedge clk);
    for (int l = 0; l < 16; l++)
      $fdisplay(timeline, "errors %0d %0d %0d", l, dut.error_count[l], dut.locked[l]);
    $fdisplay(timeline, "end %0d", $time);
    $fclose(timeline);
    $finish;
  end
endmodule
