// lw_cosim: the CDR loop's logic as one d_cosim element for the ngspice lane (Lewvane
// architecture, section 2): lw_demux -> lw_vote -> lw_loopfilter, one input and one output vector.
//
// Build (from the project root): the lane's library build/cosim/lw_cosim.so at the defaults, and
// the bench's build/cosim/lw_cosim_bench.so (KI and KI_ACQ 255, for benches/cosim_loop.sp):
//   S="rtl/lw_demux.sv rtl/lw_vote.sv rtl/lw_loopfilter.sv rtl/lw_cosim.sv"
//   rm -rf build/cosim/lane && mkdir -p build/cosim/lane && (cd build/cosim/lane && \
//     ngspice vlnggen -- --top-module lw_cosim $(for f in $S; do echo ../../../$f; done)) && \
//     mv build/cosim/lane/.so build/cosim/lw_cosim.so
//   rm -rf build/cosim/bench && mkdir -p build/cosim/bench && (cd build/cosim/bench && \
//     ngspice vlnggen -- --top-module lw_cosim -GKI=255 -GKI_ACQ=255 \
//     $(for f in $S; do echo ../../../$f; done)) && \
//     mv build/cosim/bench/.so build/cosim/lw_cosim_bench.so
// Other gains or start: add -GKP=.. -GKP_ACQ=.. -GKI=.. -GKI_ACQ=.. -GGEAR_LEN=.. -GINIT_FINE=.. to
// the first.
// vlnggen names its output after an argument ending in ".v"; with .sv sources it writes ".so"
// (and _obj_dir/), hence the rename. Each build needs its own empty folder (a stray inputs.h
// stops it); no -march flag is passed (g++ defaults). About 20 s a build.
// One d_cosim instance a run: the vlnggen shim keeps its state in statics, and a second
// instance in the same ngspice run crashes it.

// Vectors (vlnggen reorders separate ports, so there is one of each). d_cosim lists a vector's
// bits from the most significant down: the first node of the instance's input list is in[25].
//   in[25]    ck     the lane's ck0, 1.6 GHz
//   in[24]    rst    active high, asynchronous; release starts the loop (synchronised here)
//   in[23:16] d[7:0]   in[15:8] up[7:0]   in[7:0] dn[7:0]   (lw_tdet's words)
//   out[10:3] fine[7:0]  to lw_fine_dac f7..f0
//   out[2]    vote_up, out[1] vote_dn: the vote of the latest update
//   out[0]    upd    toggles at each update
//
// Parameters (the plan's defaults; a register block drives these ports in the full logic):
//   KP tracking gain and KP_ACQ acquisition gain in fine LSB, KI and KI_ACQ (the integral gain
//   while the acquisition gear is in use) in 1/256 LSB, GEAR_LEN updates at KP_ACQ and KI_ACQ,
//   INIT_FINE the fine code the integrator starts from (training's result).
//
// d[7:0] enters the demux for the PRBS checker of the full logic; nothing here reads it.
module lw_cosim #(
  parameter int KP        = 2,
  parameter int KP_ACQ    = 8,
  parameter int KI        = 16,
  parameter int KI_ACQ    = 128,
  parameter int GEAR_LEN  = 16,
  parameter int INIT_FINE = 128
) (
  input  logic [25:0] in,
  output logic [10:0] out
);
  logic       ck, rst_a;
  logic [7:0] d, up, dn;
  assign {ck, rst_a, d, up, dn} = in;

  // Reset synchroniser: asserts at once, releases on the second ck0 edge.
  logic [1:0] rst_q;
  always_ff @(posedge ck or posedge rst_a) begin
    if (rst_a) rst_q <= 2'b11;
    else       rst_q <= {rst_q[0], 1'b0};
  end
  logic rst;
  assign rst = rst_q[1];

  logic        ck2, wstb, vstb, vu, vd;
  logic [15:0] d16, up16, dn16;
  logic [7:0]  fine;
  logic [15:0] integ;
  logic        acq, vote_up, vote_dn, upd;

  lw_demux u_demux (
    .ck0(ck), .rst(rst), .d(d), .up(up), .dn(dn),
    .ck2(ck2), .d16(d16), .up16(up16), .dn16(dn16), .stb(wstb)
  );

  lw_vote u_vote (
    .ck0(ck), .rst(rst), .stb_in(wstb), .up16(up16), .dn16(dn16),
    .vote_up(vu), .vote_dn(vd), .stb_out(vstb)
  );

  lw_loopfilter u_lf (
    .ck0(ck), .rst(rst), .stb(vstb), .vote_up_in(vu), .vote_dn_in(vd),
    .kp(8'(KP)), .kp_acq(8'(KP_ACQ)), .ki(8'(KI)), .ki_acq(8'(KI_ACQ)),
    .gear_len(8'(GEAR_LEN)),
    .integ_init({8'(INIT_FINE), 8'd0}),
    .fine(fine), .integ(integ), .acq(acq),
    .vote_up(vote_up), .vote_dn(vote_dn), .upd(upd)
  );

  assign out = {fine, vote_up, vote_dn, upd};

  // Read by nothing in this top: the full logic's PRBS checker, read-back and the 800 MHz clock.
  logic unused;
  assign unused = ^{ck2, d16, integ, acq};
endmodule
