// Reset test: outputs known from reset on, the clock receiver enable, one burst, the overflow synchroniser
`timescale 1ps/1ps
module reset_tb;
  logic word_clock = 1'b0;
  logic rst_n;
  `include "lane_group_bench.svh"

  lane_group dut (.*, .ck_word({16{word_clock}}), .tx_payload('0), .rx_byte(tx_byte));

  // The forwarded word clock runs only while the gates are open and the clock receiver is on, as
  // on the lane.
  always @(negedge ck2)
    if (gate_en && clock_rx_en) begin
      word_clock <= #180 1'b1;
      word_clock <= #430 1'b0;
    end

  // unknown bits, counted per output port
  integer unknown_outputs = 0;
  integer checks = 0;
  integer failures = 0;
  logic [16:0] seen;

  task automatic check_outputs(input string when);
    logic [16:0] now;
    now = {$isunknown(clock_rx_en), $isunknown(tx_accept), $isunknown(rx_payload), $isunknown(rx_valid),
           $isunknown(tx_byte), $isunknown(te), $isunknown(to), $isunknown(sk),
           $isunknown(dcl), $isunknown(dcc), $isunknown({tx_en, rx_en}),
           $isunknown(clock_tx_en), $isunknown(gate_en), $isunknown({loop_en, fast_settle}),
           $isunknown(mode), $isunknown(data_valid), $isunknown(reg_read_data)};
    checks = checks + 1;
    if (now & ~seen)
      $display("unknown output after reset (%s, %0t ps): port mask %b", when, $time, now & ~seen);
    seen = seen | now;
  endtask

  integer burst_cycles, overflow_edges, clock_rx_wrong;
  logic   active_seen, valid_seen;
  logic   [7:0] modes_counted;

  initial begin
    seen = '0;
    // the first reset level follows an unknown, as at power-up
    #100 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    repeat (8) begin
      @(negedge clk);
      check_outputs("in reset");
    end
    rst_n = 1'b1;

    // idle after reset, then a start with every step short, every output checked each cycle
    repeat (20) begin
      @(negedge clk);
      check_outputs("after reset");
    end
    for (int address = 4; address <= 9; address++) begin
      @(negedge clk);
      reg_address = 8'(address);
      reg_write_data = address == 7 ? 32'd40 : 32'd20;
      reg_write = 1'b1;
    end
    @(negedge clk);
    reg_address = 8'h00;
    reg_write_data = 32'h31;
    @(negedge clk);
    reg_write = 1'b0;

    // CAL and TRAIN run out their short budgets, then one burst from IDLE
    burst_cycles = 0;
    active_seen = 1'b0;
    valid_seen = 1'b0;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      @(negedge clk);
      reg_address = 8'(cycle % 128);
      if (mode == 3'd4 && burst_cycles == 0)
        burst_request = 1'b1;
      if (burst_request)
        burst_cycles = burst_cycles + 1;
      if (burst_cycles == 100)
        burst_request = 1'b0;
      active_seen = active_seen || mode == 3'd5;
      valid_seen = valid_seen || data_valid === 1'b1;
      check_outputs("running");
    end
    if (!active_seen || !valid_seen) begin
      $display("check failed: no burst (ACTIVE seen %b, data valid seen %b)", active_seen, valid_seen);
      failures = failures + 1;
    end

    // The overflow flag of lane 6 is forced on the word-clock side. It must reach LANE_STATUS
    // through the two synchroniser flops and the read register, so three core edges later.
    @(negedge clk);
    reg_address = 8'h40 + 8'd4 * 8'd6;
    repeat (4) @(negedge clk);
    force dut.g_lane[6].u_lane.u_fifo.overflow = 1'b1;
    overflow_edges = 0;
    while (reg_read_data[12] !== 1'b1 && overflow_edges < 10) begin
      @(negedge clk);
      overflow_edges = overflow_edges + 1;
    end
    if (overflow_edges != 3) begin
      $display("check failed: FIFO overflow read %0d core edges after it was set, not 3", overflow_edges);
      failures = failures + 1;
    end
    release dut.g_lane[6].u_lane.u_fifo.overflow;

    // clock receiver on in SETTLE, CAL, TRAIN and ACTIVE and off in the others, known in every
    // cycle, and all seven modes seen
    clock_rx_wrong = 0;
    modes_counted = '0;
    for (int m = 0; m < 8; m++) begin
      clock_rx_wrong = clock_rx_wrong + clock_rx_unknown[m]
                       + (m == 1 || m == 2 || m == 3 || m == 5 ? clock_rx_low[m] : clock_rx_high[m]);
      modes_counted[m] = clock_rx_high[m] + clock_rx_low[m] != 0;
    end
    if (clock_rx_wrong != 0 || modes_counted[6:0] != 7'h7f) begin
      $display("check failed: clock_rx_en off its mode in %0d cycles, modes counted %b", clock_rx_wrong,
               modes_counted);
      failures = failures + 1;
    end

    for (int i = 0; i < 17; i++)
      if (seen[i])
        unknown_outputs = unknown_outputs + 1;
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failed_checks = %0d", failures);
    $finish;
  end
endmodule
