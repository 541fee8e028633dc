// tb_cosim: self-checking Icarus bench of lw_cosim (lw_demux, lw_vote, lw_loopfilter) at the
// plan's defaults: the order of the 16-bit word, the latency from a detector word to fine, and
// the reset value. Prints "PASS checks=N" or "FAIL ...".
`timescale 1ps/1ps
module tb_cosim;
  logic ck = 0, rst = 1;
  logic [7:0] d = '0, up = '0, dn = '0;
  logic [11:0] out;
  int checks = 0, fails = 0;

  lw_cosim dut (.in({ck, rst, d, up, dn}), .out(out));

  wire [8:0] fine = out[11:3];
  always #312 ck = ~ck;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s (fine=%0d)", what, fine); end
  endtask

  int k, lat;
  initial begin
    repeat (4) @(posedge ck);
    check(fine == 9'd256 && out[2:0] == 3'b000, "reset: fine = INIT_FINE, no vote, upd low");
    // Demux order: words count up by one a ck0 cycle, so every 16-bit word must read
    // {n+1, n}: the newer word in the high half.
    @(negedge ck); rst = 0;
    for (k = 0; k < 24; k++) begin
      @(posedge ck); #20 d = d + 8'd1;
      if (dut.u_demux.stb)
        check(dut.d16[15:8] == dut.d16[7:0] + 8'd1, $sformatf("demux order, word %h", dut.d16));
    end
    d = '0;
    // Latency: lw_tdet's word changes just after edge j; count ck0 edges to the fine change.
    for (k = 0; k < 2; k++) begin
      @(negedge ck); rst = 1; up = '0; dn = '0;
      repeat (3) @(posedge ck);
      @(negedge ck); rst = 0;
      repeat (6 + k) @(posedge ck);
      #20 up = 8'hFF;                // word registered by lw_tdet on the edge just passed
      lat = 0;
      while (fine == 9'd256 && lat < 20) begin @(posedge ck); #5 lat++; end
      check(fine == 9'd264, "first UP word gives 256 + KP_ACQ");
      check(lat == 2 - k, $sformatf("latency %0d ck0 cycles, %0d expected (the %s word of a pair)",
                                    lat, 2 - k, k == 0 ? "older" : "newer"));
      $display("latency_cycles = %0d", lat);
    end
    if (fails == 0) $display("PASS checks=%0d", checks);
    else            $display("FAIL %0d of %0d checks", fails, checks);
    $finish;
  end
endmodule
