// tb_loopfilter: self-checking Icarus bench of lw_loopfilter against a reference written from the
// equations of the Lewvane architecture, section 2. Prints "PASS checks=N" or "FAIL ...".
`timescale 1ps/1ps
module tb_loopfilter;
  logic ck0 = 0, rst = 1, hold = 0, stb = 0, vu = 0, vd = 0, stb_m = 0, vum = 0, vdm = 0;
  logic [7:0]  kp = 2, kp_acq = 8, ki = 16, ki_acq = 128, gear_len = 16;
  logic [16:0] integ_init = 17'h10000;
  logic [8:0]  fine;
  logic [16:0] integ;
  logic        acq, vote_up, vote_dn, upd;
  int checks = 0, fails = 0;

  lw_loopfilter dut (.ck0(ck0), .rst(rst), .hold(hold), .stb(stb), .vote_up_in(vu),
    .vote_dn_in(vd), .stb_m(stb_m), .vote_up_m(vum), .vote_dn_m(vdm), .kp(kp), .kp_acq(kp_acq), .ki(ki), .ki_acq(ki_acq), .gear_len(gear_len),
    .integ_init(integ_init), .fine(fine), .integ(integ), .acq(acq), .vote_up(vote_up),
    .vote_dn(vote_dn), .upd(upd));

  always #312 ck0 = ~ck0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      fails++;
      $display("FAIL %s: fine=%0d integ=%h acq=%b", what, fine, integ, acq);
    end
  endtask

  // the loop held at init for two cycles, as lw_digital holds it while loop_run is low
  task automatic restart(input logic [16:0] init);
    @(negedge ck0); hold = 1; integ_init = init; stb = 0;
    repeat (2) @(negedge ck0);
    hold = 0;
  endtask

  // One update with vote v, spaced as the demux strobe spaces them (one ck0 cycle in two).
  task automatic update(input int v);
    @(negedge ck0); vu = (v > 0); vd = (v < 0); stb = 1;
    @(negedge ck0); stb = 0; vu = 0; vd = 0;
  endtask

  int i;
  logic prev_upd;

  initial begin
    // Reset: mid fine (256.0) whatever integ_init holds, and at once, without a clock edge.
    integ_init = 17'h05AC0;
    repeat (2) @(negedge ck0);
    check(fine == 9'd256 && integ == 17'h10000 && upd == 1'b0, "reset to 256.0");
    rst = 0;
    restart(17'h15AC0);
    check(fine == 9'd346 && integ == 17'h15AC0, "hold loads 346.75");
    #100 rst = 1;
    #1 check(fine == 9'd256 && integ == 17'h10000, "reset asserts between clock edges");
    @(negedge ck0); rst = 0;

    restart(17'h10000);
    check(fine == 9'd256 && integ == 17'h10000 && acq == 1'b1 && upd == 1'b0, "hold at 256.0");

    // Sign and gear: UP raises fine by KP_ACQ and integ by KI_ACQ for updates 0..15, then by KP
    // and KI.
    for (i = 0; i < 32; i++) begin
      prev_upd = upd;
      update(+1);
      check(upd != prev_upd && vote_up == 1'b1 && vote_dn == 1'b0, "update toggles, vote held");
      // integ before update i: 256 + i/2 in the gear, 264 + (i - 16)/16 after it
      if (i < 16) check(fine == 9'(256 + i / 2 + 8), $sformatf("acquisition gain at update %0d", i));
      else        check(fine == 9'(264 + (i - 16) / 16 + 2), $sformatf("tracking gain at update %0d", i));
      if (i == 15) check(integ == 17'h10800, "16 UP votes at Ki_acq 128 give +8 LSB");
    end
    check(integ == 17'h10900, "16 more UP votes at Ki 16 give +1 LSB");
    check(acq == 1'b0, "gear ends after 16 updates");

    // The gains swapped: Ki_acq 16, Ki 128, so neither can stand in for the other.
    ki = 8'd128; ki_acq = 8'd16;
    restart(17'h10000);
    for (i = 0; i < 17; i++) update(+1);
    check(integ == 17'h10180, "Ki_acq 16 for 16 votes, then one vote at Ki 128");
    ki = 8'd16; ki_acq = 8'd128;

    // DN lowers fine, with the acquisition gain again after a hold.
    restart(17'h10000);
    update(-1);
    check(fine == 9'd248 && integ == 17'h0FF80 && vote_dn == 1'b1, "DN lowers fine by KP_ACQ");
    // A zero vote still counts as an update and leaves integ alone.
    update(0);
    check(fine == 9'd255 && integ == 17'h0FF80, "zero vote: fine = floor(integ)");

    // Top clamp: fine and integ stop at 511 and 511.996, never wrap.
    ki = 8'd255;
    restart(17'h1FE00);
    for (i = 0; i < 8; i++) begin
      update(+1);
      check(fine == 9'd511, $sformatf("top clamp of fine at update %0d", i));
    end
    check(integ == 17'h1FFFF, "integrator clamps at 511.996");

    // Bottom clamp.
    restart(17'h00200);
    for (i = 0; i < 8; i++) begin
      update(-1);
      check(fine == 9'd0, $sformatf("bottom clamp of fine at update %0d", i));
    end
    check(integ == 17'h00000, "integrator clamps at 0");

    // gear_len 0: tracking from the first update; both votes high counts as no vote.
    ki = 8'd16; gear_len = 8'd0;
    restart(17'h10000);
    update(+1);
    check(fine == 9'd258 && acq == 1'b0, "gear_len 0 starts in tracking");
    @(negedge ck0); vu = 1; vd = 1; stb = 1;
    @(negedge ck0); stb = 0; vu = 0; vd = 0;
    check(fine == 9'd256 && integ == 17'h10010 && vote_up == 1'b0 && vote_dn == 1'b0,
          "UP and DN together is no vote");
    // No update without stb.
    @(negedge ck0); vu = 1;
    repeat (4) @(negedge ck0);
    vu = 0;
    check(fine == 9'd256 && integ == 17'h10010, "no strobe, no update");

    // The oversampled vote on its own strobe: the same steps, and the live vote ignored there.
    restart(17'h10000);
    @(negedge ck0); vum = 1; vu = 0; vd = 1; stb_m = 1;
    @(negedge ck0); stb_m = 0; vum = 0; vd = 0;
    check(fine == 9'd258 && integ == 17'h10010 && vote_up == 1'b1, "oversampled UP raises fine by KP");
    @(negedge ck0); vdm = 1; vu = 1; stb_m = 1;
    @(negedge ck0); stb_m = 0; vdm = 0; vu = 0;
    check(fine == 9'd254 && integ == 17'h10000 && vote_dn == 1'b1, "oversampled DN lowers fine by KP");
    @(negedge ck0); vu = 1; stb_m = 1;
    @(negedge ck0); stb_m = 0; vu = 0;
    check(fine == 9'd256 && integ == 17'h10000 && !vote_up && !vote_dn,
          "oversampled strobe with no oversampled vote holds");

    if (fails == 0) $display("PASS checks=%0d", checks);
    else            $display("FAIL %0d of %0d checks", fails, checks);
    $finish;
  end
endmodule
