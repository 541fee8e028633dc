// Reset test of lw_digital: every output bit must be 0 or 1 while reset is held with ck0 still,
// and after the start-up sequence, with the inputs at known levels and every register address
// read. ck0 stands still until the logic's kick has ended, as a ring held by the kick does.
`timescale 1ps/1ps
module tb_reset;
  logic ck0 = 0, refclk = 0, rst = 1, ring = 0;
  logic [7:0]  d = '0, up = '0, dn = '0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 0;
  logic [15:0] reg_rdata;
  logic [8:0]  fine;
  logic [4:0]  band, ctle;
  logic        kick;

  lw_digital dut (.ck0(ck0), .refclk(refclk), .rst(rst), .d(d), .up(up), .dn(dn),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .fine(fine), .band(band), .ctle(ctle), .kick(kick));

  always #312 if (ring) ck0 = ~ck0;
  always #5000 refclk = ~refclk;

  localparam int N_OUT = 16 + 9 + 5 + 5 + 1;
  logic [N_OUT-1:0] unknown_seen = '0;
  int looks = 0, ck0_edges_in_kick = 0;

  always @(posedge ck0) if (kick !== 1'b0) ck0_edges_in_kick++;

  task automatic look(input string when);
    logic [N_OUT-1:0] now;
    now = {reg_rdata, fine, band, ctle, kick};
    for (int i = 0; i < N_OUT; i++)
      if (now[i] !== 1'b0 && now[i] !== 1'b1) unknown_seen[i] = 1'b1;
    looks++;
    if ($isunknown(now)) $display("unknown at %s: rdata=%b fine=%b band=%b ctle=%b kick=%b",
                                  when, reg_rdata, fine, band, ctle, kick);
  endtask

  task automatic read_all(input string when);
    for (int a = 0; a < 16; a++) begin
      @(negedge refclk); reg_addr = 4'(a);
      #1000 look($sformatf("%s, address %0d", when, a));
    end
  endtask

  int unknown;
  initial begin
    repeat (4) @(posedge refclk);
    read_all("reset held, ck0 still");
    @(negedge refclk); rst = 0;
    look("reset released, ck0 still");
    wait (kick === 1'b1);
    look("kick high");
    wait (kick === 1'b0);
    #15000 ring = 1;
    repeat (16) @(posedge refclk);
    read_all("after the start-up sequence");
    unknown = 0;
    for (int i = 0; i < N_OUT; i++) unknown += unknown_seen[i];
    if (ck0_edges_in_kick != 0) begin
      $display("ck0 ran while the kick was high: %0d edges", ck0_edges_in_kick);
      unknown = N_OUT;
    end
    $display("looks = %0d", looks);
    $display("unknown_outputs = %0d", unknown);
    $display("checked_outputs = %0d", N_OUT);
    $display("reset test end");
    $finish;
  end
endmodule
