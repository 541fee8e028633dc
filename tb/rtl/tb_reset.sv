// Reset test of lw_digital: every output bit must be 0 or 1 while reset is held and after its
// release, with the inputs at known levels and every register address read.
`timescale 1ps/1ps
module tb_reset;
  logic ck0 = 0, refclk = 0, rst = 1;
  logic [7:0]  d = '0, up = '0, dn = '0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 0;
  logic [15:0] reg_rdata;
  logic [7:0]  fine;
  logic [4:0]  band, ctle;

  lw_digital dut (.ck0(ck0), .refclk(refclk), .rst(rst), .d(d), .up(up), .dn(dn),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .fine(fine), .band(band), .ctle(ctle));

  always #312 ck0 = ~ck0;
  always #5000 refclk = ~refclk;

  localparam int N_OUT = 16 + 8 + 5 + 5;
  logic [N_OUT-1:0] unknown_seen = '0;
  int looks = 0;

  task automatic look(input string when);
    logic [N_OUT-1:0] now;
    now = {reg_rdata, fine, band, ctle};
    for (int i = 0; i < N_OUT; i++)
      if (now[i] !== 1'b0 && now[i] !== 1'b1) unknown_seen[i] = 1'b1;
    looks++;
    if ($isunknown(now)) $display("unknown at %s: rdata=%b fine=%b band=%b ctle=%b",
                                  when, reg_rdata, fine, band, ctle);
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
    read_all("reset held");
    @(negedge refclk); rst = 0;
    repeat (8) @(posedge refclk);
    read_all("after release");
    unknown = 0;
    for (int i = 0; i < N_OUT; i++) unknown += unknown_seen[i];
    $display("looks = %0d", looks);
    $display("unknown_outputs = %0d", unknown);
    $display("checked_outputs = %0d", N_OUT);
    $display("reset test end");
    $finish;
  end
endmodule
