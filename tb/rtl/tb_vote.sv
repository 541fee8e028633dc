// tb_vote: self-checking Icarus bench of lw_vote. Prints "PASS checks=N" or "FAIL ...".
`timescale 1ps/1ps
module tb_vote;
  logic ck0 = 0, rst = 1, ck2 = 0;
  logic [7:0] up = '0, dn = '0;
  logic vote_up, vote_dn;
  int checks = 0, fails = 0;

  lw_vote dut (.ck0(ck0), .rst(rst), .ck2(ck2), .up(up), .dn(dn), .vote_up(vote_up),
               .vote_dn(vote_dn));

  // Present one pair of words: the older half on an edge where ck2 is low, then the newer half
  // in the cycle where ck2 is high, where the vote is read.
  task automatic word(input logic [15:0] u, input logic [15:0] d, input int exp, input string what);
    ck2 = 1'b0; up = u[7:0]; dn = d[7:0];
    #5 ck0 = 1'b1;
    #5 ck0 = 1'b0;
    ck2 = 1'b1; up = u[15:8]; dn = d[15:8];
    #4;
    checks++;
    if (vote_up !== (exp > 0) || vote_dn !== (exp < 0)) begin
      fails++;
      $display("FAIL %s: up=%h dn=%h vote_up=%b vote_dn=%b, expected %0d",
               what, u, d, vote_up, vote_dn, exp);
    end
  endtask

  logic [7:0] ou, od, xb;
  int n;

  initial begin
    #5 rst = 1'b0;
    // Unequal counts, in both orders; counts that differ by one; bits spread over both halves.
    word(16'h00F7, 16'h0003, +1, "7 UP against 2 DN");
    word(16'h0003, 16'h00F7, -1, "2 UP against 7 DN");
    word(16'hFFFF, 16'h0000, +1, "16 UP against 0");
    word(16'h0000, 16'hFFFF, -1, "0 UP against 16");
    word(16'h8001, 16'h0100, +1, "2 UP (bits 0, 15) against 1 DN");
    word(16'h0100, 16'h8001, -1, "1 UP against 2 DN (bits 0, 15)");
    word(16'h0F0F, 16'hF0F1, -1, "8 UP against 9 DN");
    word(16'hF0F1, 16'h0F0F, +1, "9 UP against 8 DN");
    word(16'h00FF, 16'hFF00, 0, "8 against 8 in opposite halves");
    word(16'h0000, 16'h0000, 0, "no transition");
    word(16'hFFFF, 16'h0001, +1, "16 UP against 1 DN");
    word(16'h0001, 16'h0001, 0, "1 against 1 on the same bit");
    word(16'h00FF, 16'hFE00, +1, "8 UP in the older half against 7 DN in the newer");
    word(16'hFE00, 16'h00FF, -1, "7 UP in the newer half against 8 DN in the older");
    // Every newer up word with no DN, and every newer dn word with no UP, after older words of
    // every difference from -8 to +8: each line of both sorting networks counts.
    for (int a = -8; a <= 8; a++) begin
      ou = '0;
      od = '0;
      for (int i = 0; i < 8; i++) begin
        ou[i] = (i < a);
        od[i] = (i < -a);
      end
      for (int x = 0; x < 256; x++) begin
        xb = x[7:0];
        n = 0;
        for (int i = 0; i < 8; i++) n += xb[i];
        word({xb, ou}, {8'd0, od}, a + n, $sformatf("older %0d, up %h", a, xb));
        word({8'd0, ou}, {xb, od}, a - n, $sformatf("older %0d, dn %h", a, xb));
      end
    end
    if (fails == 0) $display("PASS checks=%0d", checks);
    else            $display("FAIL %0d of %0d checks", fails, checks);
    $finish;
  end
endmodule
