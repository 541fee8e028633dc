module lw_cosim #(
  parameter int KP        = 2,
  parameter int KP_ACQ    = 8,
  parameter int KI        = 16,
  parameter int KI_ACQ    = 128,
  parameter int GEAR_LEN  = 16,
  parameter int INIT_FINE = 256,
  parameter int RATE      = 0
) (
  input  logic [25:0] in,   // one vector each way: vlnggen reorders separate ports
  output logic [11:0] out
);
  logic       ck, rst_a;
  logic [7:0] d, up, dn;
  assign {ck, rst_a, d, up, dn} = in;

  // reset synchroniser: asserts at once, releases on the second ck0 edge
  logic [1:0] rst_q;
  always_ff @(posedge ck or posedge rst_a) begin
    if (rst_a) rst_q <= 2'b11;
    else       rst_q <= {rst_q[0], 1'b0};
  end
  logic rst;
  assign rst = rst_q[1];

  logic        ck2, wstb, vu, vd;
  logic [15:0] d16;
  logic [8:0]  fine;
  logic [16:0] integ;
  logic        acq, vote_up, vote_dn, upd;

  lw_demux u_demux (
    .ck0(ck), .rst(rst), .d(d), .ck2(ck2), .d16(d16), .stb(wstb)
  );

  lw_vote u_vote (
    .ck0(ck), .rst(rst), .ck2(ck2), .up(up), .dn(dn), .vote_up(vu), .vote_dn(vd)
  );

  // RATE is log2 m: at m > 1 the vote comes from the data word alone
  logic vu_m, vd_m, full_rate;
  logic [15:0] kword;
  logic        kstb;
  assign full_rate = RATE == 0;

  lw_rate u_rate (
    .ck0(ck), .rst(rst), .rate(2'(RATE)), .d(d), .ck2(ck2),
    .vote_up(vu_m), .vote_dn(vd_m), .word(kword), .word_stb(kstb)
  );

  // the reset itself holds fine at INIT_FINE, so no load is needed
  lw_loopfilter #(
    .RESET_FINE(INIT_FINE), .RESET_ACQ(GEAR_LEN > 0),
    .RESET_KP(GEAR_LEN > 0 ? KP_ACQ : KP), .RESET_KI(GEAR_LEN > 0 ? KI_ACQ : KI)
  ) u_lf (
    .ck0(ck), .rst(rst), .hold(1'b0), .stb(ck2 & full_rate), .vote_up_in(vu), .vote_dn_in(vd),
    .stb_m(ck2 & ~full_rate), .vote_up_m(vu_m), .vote_dn_m(vd_m),
    .kp(8'(KP)), .kp_acq(8'(KP_ACQ)), .ki(8'(KI)), .ki_acq(8'(KI_ACQ)),
    .gear_len(8'(GEAR_LEN)),
    .integ_init({9'(INIT_FINE), 8'd0}),
    .fine(fine), .integ(integ), .acq(acq),
    .vote_up(vote_up), .vote_dn(vote_dn), .upd(upd)
  );

  assign out = {fine, vote_up, vote_dn, upd};

  // read by the full logic's PRBS checker and read-back, not in this top
  logic unused;
  assign unused = ^{wstb, d16, integ, acq, kword, kstb};
endmodule
