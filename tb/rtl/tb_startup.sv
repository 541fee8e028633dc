// tb_startup: the order of lw_digital's start-up sequence in Icarus. After the power-on reset,
// one kick pulse of a few refclk cycles, then at least three refclk cycles, then the release of
// the ck0 domains; the ring held still by the tb until a chosen kick. With a dead ring, fcal
// kicks again and resets the ck0 domains again, and the ring that starts after that second kick
// is calibrated with the retry in STATUS. Prints "PASS checks=N" or "FAIL ...".
`timescale 1ps/1ps
module tb_startup;
  localparam int REF_HALF = 5000;
  logic ck0 = 0, refclk = 0, rst = 1;
  logic [7:0]  d = '0, up = '0, dn = '0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 0;
  logic [15:0] reg_rdata;
  logic [8:0]  fine;
  logic [4:0]  band, ctle;
  logic        kick;
  int checks = 0, fails = 0;

  lw_digital dut (.ck0(ck0), .refclk(refclk), .rst(rst), .d(d), .up(up), .dn(dn),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .fine(fine), .band(band), .ctle(ctle), .kick(kick));

  // the ring runs from 15 ns after the fall of kick number `start_after` (never when 0)
  int  kicks = 0, start_after = 1;
  bit  ring = 0;
  time kick_rise[$], kick_fall[$], rst0_fall[$], rst0_rise[$];

  always #REF_HALF refclk = ~refclk;
  always #312 if (ring) ck0 = ~ck0;

  always @(posedge kick) begin
    kicks++;
    ring = 0;
    kick_rise.push_back($time);
  end
  // the kick's first value, from unknown to 0, is no fall
  always @(negedge kick) if (kicks > kick_fall.size()) begin
    kick_fall.push_back($time);
    if (start_after != 0 && kicks >= start_after) #15000 ring = 1;
  end
  always @(negedge dut.rst0) rst0_fall.push_back($time);
  always @(posedge dut.rst0) rst0_rise.push_back($time);

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s", what); end
  endtask

  task automatic write(input logic [3:0] a, input logic [15:0] v);
    @(negedge refclk); reg_addr = a; reg_wdata = v; reg_we = 1;
    @(negedge refclk); reg_we = 0;
  endtask

  task automatic read_status(output int value);
    reg_addr = 4'd9;
    #1 value = reg_rdata;
  endtask

  real width, gap;
  int  st;
  initial begin
    // power-on: one kick pulse, then the ck0 domains' release
    repeat (4) @(posedge refclk);
    check(kick === 1'b0 && dut.rst0 === 1'b1, "reset held: kick low, ck0 domains in reset");
    @(negedge refclk); rst = 0;
    repeat (20) @(posedge refclk);
    check(kicks == 1 && kick_fall.size() == 1, $sformatf("one kick pulse (%0d)", kicks));
    width = (kick_fall[0] - kick_rise[0]) / (2.0 * REF_HALF);
    check(width >= 2 && width <= 8, $sformatf("kick %0.1f refclk cycles long, 2..8", width));
    check(rst0_fall.size() == 1 && rst0_fall[0] > kick_fall[0], "ck0 domains released after it");
    gap = (rst0_fall[0] - kick_fall[0]) / (2.0 * REF_HALF);
    check(gap >= 3, $sformatf("release %0.2f refclk cycles after the kick ends, 3 or more", gap));
    $display("kick_cycles = %0.1f", width);
    $display("release_after_kick_cycles = %0.2f", gap);
    check(kick === 1'b0 && !$isunknown(fine) && !$isunknown(band), "outputs known, kick low");
    read_status(st);
    check(st[15:14] == 2'b00, "no retry and no dead ring in STATUS");

    // fcal on this live ring: no retry
    write(4'd0, 16'd1);
    repeat (40) @(posedge refclk);
    read_status(st);
    check(kicks == 1 && st[0] == 1'b1 && st[15:14] == 2'b00,
          $sformatf("a live ring: fcal busy, no second kick (STATUS %h)", st));

    // power-on again, the ring dead until the second kick
    @(negedge refclk); rst = 1; start_after = 2; kicks = 0;
    kick_rise.delete(); kick_fall.delete(); rst0_fall.delete(); rst0_rise.delete();
    repeat (4) @(posedge refclk);
    ring = 0;
    @(negedge refclk); rst = 0;
    repeat (20) @(posedge refclk);
    check(kicks == 1 && dut.rst0 === 1'b1, "a dead ring keeps its ck0 domains in reset");
    write(4'd0, 16'd1);
    repeat (60) @(posedge refclk);
    check(kicks == 2 && kick_fall.size() == 2, $sformatf("fcal kicked again (%0d kicks)", kicks));
    check(rst0_fall.size() == 1 && rst0_fall[0] > kick_fall[1], "released after the second kick");
    if (rst0_fall.size() == 1 && kick_fall.size() == 2) begin
      gap = (rst0_fall[0] - kick_fall[1]) / (2.0 * REF_HALF);
      check(gap >= 3, $sformatf("%0.2f refclk cycles after the second kick, 3 or more", gap));
    end
    read_status(st);
    check(st[0] == 1'b1 && st[14] == 1'b1 && st[15] == 1'b0,
          $sformatf("fcal busy after its retry, retry in STATUS (STATUS %h)", st));

    // a ring that never starts: the error after the second dead window
    @(negedge refclk); rst = 1; start_after = 0; kicks = 0;
    kick_rise.delete(); kick_fall.delete(); rst0_fall.delete(); rst0_rise.delete();
    repeat (4) @(posedge refclk);
    @(negedge refclk); rst = 0;
    repeat (20) @(posedge refclk);
    write(4'd0, 16'd1);
    repeat (60) @(posedge refclk);
    read_status(st);
    check(kicks == 2 && st[15:14] == 2'b11 && st[2:1] == 2'b11 && st[0] == 1'b0,
          $sformatf("never a ring: dead-ring error after two kicks (STATUS %h)", st));

    if (fails == 0) $display("PASS checks=%0d", checks);
    else            $display("FAIL %0d of %0d checks", fails, checks);
    $finish;
  end
endmodule
