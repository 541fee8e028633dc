module lw_loopfilter #(
  parameter int RESET_FINE = 256,
  // the gear and gains that reset leaves until the first hold or update: lw_digital holds the
  // loop before every run, lw_cosim runs from reset and sets them to its own gear
  parameter bit RESET_ACQ  = 1'b1,
  parameter int RESET_KP   = 0,
  parameter int RESET_KI   = 0
) (
  input  logic        ck0,
  input  logic        rst,
  input  logic        hold,
  input  logic        stb,
  input  logic        vote_up_in,
  input  logic        vote_dn_in,
  input  logic        stb_m,
  input  logic        vote_up_m,
  input  logic        vote_dn_m,
  input  logic [7:0]  kp,
  input  logic [7:0]  kp_acq,
  input  logic [7:0]  ki,
  input  logic [7:0]  ki_acq,
  input  logic [7:0]  gear_len,
  input  logic [16:0] integ_init,
  output logic [8:0]  fine,
  output logic [16:0] integ,
  output logic        acq,
  output logic        vote_up,
  output logic        vote_dn,
  output logic        upd
);
  localparam logic [16:0] RESET_INTEG = {9'(RESET_FINE), 8'd0};

  logic [7:0]  n_upd;      // updates since release, stops at 255
  logic [7:0]  kp_now, ki_now;
  logic        step_up, step_dn;

  logic [7:0]  n_upd_next;
  logic        acq_next;

  // the gear and its gains registered a step ahead, off the update's path: gear_len, kp and ki
  // are static while the loop runs
  assign n_upd_next = (n_upd != 8'hFF) ? n_upd + 8'd1 : n_upd;
  assign acq_next   = hold ? (gear_len != 8'd0) : (n_upd_next < gear_len);
  assign step_up = vote_up_in & ~vote_dn_in;
  assign step_dn = vote_dn_in & ~vote_up_in;

  // both outcomes of a step from the registered integrator, so that the vote, which arrives
  // late in the cycle, only selects one; fine uses the integrator before this update's step
  logic [9:0]  fine_up, fine_dn;    // carry or borrow in bit 9
  logic [17:0] integ_up, integ_dn;

  assign fine_up  = {1'b0, integ[16:8]} + {2'd0, kp_now};
  assign fine_dn  = {1'b0, integ[16:8]} - {2'd0, kp_now};
  assign integ_up = {1'b0, integ} + {10'd0, ki_now};
  assign integ_dn = {1'b0, integ} - {10'd0, ki_now};

  // rst clears at once to RESET_FINE; hold, a synchronous load, starts the loop from integ_init
  always_ff @(posedge ck0 or posedge rst) begin
    if (rst) begin
      integ   <= RESET_INTEG;
      fine    <= RESET_INTEG[16:8];
      n_upd   <= '0;
      acq     <= RESET_ACQ;
      kp_now  <= 8'(RESET_KP);
      ki_now  <= 8'(RESET_KI);
      vote_up <= 1'b0;
      vote_dn <= 1'b0;
      upd     <= 1'b0;
    end else if (hold) begin
      integ   <= integ_init;
      fine    <= integ_init[16:8];
      n_upd   <= '0;
      acq     <= acq_next;
      kp_now  <= acq_next ? kp_acq : kp;
      ki_now  <= acq_next ? ki_acq : ki;
      vote_up <= 1'b0;
      vote_dn <= 1'b0;
      upd     <= 1'b0;
    end else if (stb) begin
      if (step_up) begin
        fine  <= fine_up[9]   ? 9'h1FF     : fine_up[8:0];
        integ <= integ_up[17] ? 17'h1FFFF : integ_up[16:0];
      end else if (step_dn) begin
        fine  <= fine_dn[9]   ? 9'd0  : fine_dn[8:0];
        integ <= integ_dn[17] ? 17'd0 : integ_dn[16:0];
      end else begin
        fine  <= integ[16:8];
      end
      n_upd   <= n_upd_next;
      acq     <= acq_next;
      kp_now  <= acq_next ? kp_acq : kp;
      ki_now  <= acq_next ? ki_acq : ki;
      vote_up <= step_up;
      vote_dn <= step_dn;
      upd     <= ~upd;
    end else if (stb_m) begin
      // the oversampled vote, from registers: a branch of its own keeps it off the vote's path
      if (vote_up_m) begin
        fine  <= fine_up[9]   ? 9'h1FF     : fine_up[8:0];
        integ <= integ_up[17] ? 17'h1FFFF : integ_up[16:0];
      end else if (vote_dn_m) begin
        fine  <= fine_dn[9]   ? 9'd0  : fine_dn[8:0];
        integ <= integ_dn[17] ? 17'd0 : integ_dn[16:0];
      end else begin
        fine  <= integ[16:8];
      end
      n_upd   <= n_upd_next;
      acq     <= acq_next;
      kp_now  <= acq_next ? kp_acq : kp;
      ki_now  <= acq_next ? ki_acq : ki;
      vote_up <= vote_up_m;
      vote_dn <= vote_dn_m;
      upd     <= ~upd;
    end
  end
endmodule
