// lw_loopfilter: proportional-integral loop filter of the CDR (Lewvane architecture, sections 2-3;
// design review R2, R6).
//
// One update for each vote (stb high), v = +1 (vote_up), -1 (vote_dn) or 0:
//
//   kp_now = (n < gear_len) ? kp_acq : kp           n = updates since release from reset
//   fine   = sat_0_255( floor(integ) + kp_now * v )  the DCO's fine code, floor of the 8.8 value
//   ki_now = (n < gear_len) ? ki_acq : ki
//   integ  = sat_0_255.996( integ + ki_now/256 * v ) integrator, 8 integer and 8 fraction bits
//
// fine uses the integrator before this update's step, as the equations read. UP (clock late)
// raises fine, which raises the DCO frequency. Both fine and integ are clamped, never wrap.
//
// Ports (a register block drives the gains; they are static while the loop runs):
//   kp, kp_acq   tracking and acquisition gains, in fine LSB a vote (plan: 2 and 8)
//   ki           integral gain in 1/256 fine LSB a vote (plan: 16, i.e. 1/16 LSB)
//   ki_acq       integral gain while the acquisition gear is in use, 1/256 LSB (plan: 128, 1/2 LSB),
//                so that the loop pulls in a frequency error of several LSB (design review A2)
//   gear_len     updates at kp_acq after release (plan: 16); 0 gives tracking from the start
//   integ_init   integrator start in 8.8 (the value training found), loaded while rst is high;
//                fine holds floor(integ_init) through reset
//   integ        the integrator, for read-back by training
//   acq          high while the acquisition gear is in use
//   vote_up/dn   the vote of the latest update, held; upd toggles at each update
//
// Timing: all on ck0, one update every other cycle (stb). A vote that lw_vote makes at edge k
// reaches fine at edge k+1. With lw_demux and lw_vote, the older word of a pair reaches fine
// 4 ck0 cycles (2 updates, 2.5 ns) after the edge on which lw_tdet registered it, the newer one
// 3 cycles: within the budget of 3 updates (3.75 ns).
//
// Reset: rst synchronous, active high.
module lw_loopfilter (
  input  logic        ck0,
  input  logic        rst,
  input  logic        stb,
  input  logic        vote_up_in,
  input  logic        vote_dn_in,
  input  logic [7:0]  kp,
  input  logic [7:0]  kp_acq,
  input  logic [7:0]  ki,
  input  logic [7:0]  ki_acq,
  input  logic [7:0]  gear_len,
  input  logic [15:0] integ_init,
  output logic [7:0]  fine,
  output logic [15:0] integ,
  output logic        acq,
  output logic        vote_up,
  output logic        vote_dn,
  output logic        upd
);
  logic [7:0]  n_upd;      // updates since release, stops at 255
  logic [7:0]  kp_now, ki_now;
  logic signed [9:0]  fine_sum;   // -255 .. 510
  logic signed [17:0] integ_sum;  // -255 .. 65790

  assign acq    = (n_upd < gear_len);
  assign kp_now = acq ? kp_acq : kp;
  assign ki_now = acq ? ki_acq : ki;

  always_comb begin
    fine_sum  = $signed({2'b00, integ[15:8]});
    integ_sum = $signed({2'b00, integ});
    if (vote_up_in && !vote_dn_in) begin
      fine_sum  = fine_sum  + $signed({2'b00, kp_now});
      integ_sum = integ_sum + $signed({10'd0, ki_now});
    end else if (vote_dn_in && !vote_up_in) begin
      fine_sum  = fine_sum  - $signed({2'b00, kp_now});
      integ_sum = integ_sum - $signed({10'd0, ki_now});
    end
  end

  always_ff @(posedge ck0) begin
    if (rst) begin
      integ   <= integ_init;
      fine    <= integ_init[15:8];
      n_upd   <= '0;
      vote_up <= 1'b0;
      vote_dn <= 1'b0;
      upd     <= 1'b0;
    end else if (stb) begin
      if (fine_sum < 0)            fine <= 8'd0;
      else if (fine_sum > 10'sd255) fine <= 8'd255;
      else                         fine <= fine_sum[7:0];
      if (integ_sum < 0)                integ <= 16'd0;
      else if (integ_sum > 18'sd65535) integ <= 16'hFFFF;
      else                              integ <= integ_sum[15:0];
      if (n_upd != 8'hFF) n_upd <= n_upd + 8'd1;
      vote_up <= vote_up_in & ~vote_dn_in;
      vote_dn <= vote_dn_in & ~vote_up_in;
      upd     <= ~upd;
    end
  end
endmodule
