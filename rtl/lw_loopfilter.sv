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
  logic        acq_hold, acq_q;

  // the gear and its gains registered a step ahead, off the update's path: gear_len, kp and ki
  // are static while the loop runs. Updates come at most every second edge (both strobes follow
  // ck2), so the gear's compare for the next update is registered in the cycle between, from
  // the count as hold or the last update left it.
  assign n_upd_next = (n_upd != 8'hFF) ? n_upd + 8'd1 : n_upd;
  assign acq_hold   = gear_len != 8'd0;
  assign step_up = vote_up_in & ~vote_dn_in;
  assign step_dn = vote_dn_in & ~vote_up_in;

  // both outcomes of a step, registered on the cycle between updates (the strobes come every
  // second edge), so that the vote, which arrives late in the cycle, only selects one; fine
  // uses the integrator before this update's step. The integrator's sums are registered as a
  // low byte with its carry or borrow and the high part stepped by one; the carry selects in
  // the update's cycle, ahead of the vote.
  logic [9:0]  fine_up, fine_dn;    // carry or borrow in bit 9
  logic [8:0]  lo_up, lo_dn;        // carry or borrow in bit 8
  logic [9:0]  hi_inc, hi_dec;      // carry or borrow in bit 9

  always_ff @(posedge ck0 or posedge rst) begin
    if (rst) begin
      fine_up <= {1'b0, RESET_INTEG[16:8]} + 10'(RESET_KP);
      fine_dn <= {1'b0, RESET_INTEG[16:8]} - 10'(RESET_KP);
      lo_up   <= {1'b0, RESET_INTEG[7:0]} + 9'(RESET_KI);
      lo_dn   <= {1'b0, RESET_INTEG[7:0]} - 9'(RESET_KI);
      hi_inc  <= {1'b0, RESET_INTEG[16:8]} + 10'd1;
      hi_dec  <= {1'b0, RESET_INTEG[16:8]} - 10'd1;
    end else begin
      fine_up <= {1'b0, integ[16:8]} + {2'd0, kp_now};
      fine_dn <= {1'b0, integ[16:8]} - {2'd0, kp_now};
      lo_up   <= {1'b0, integ[7:0]} + {1'b0, ki_now};
      lo_dn   <= {1'b0, integ[7:0]} - {1'b0, ki_now};
      hi_inc  <= {1'b0, integ[16:8]} + 10'd1;
      hi_dec  <= {1'b0, integ[16:8]} - 10'd1;
    end
  end

  // integ plus and less ki, with the carry or borrow out in bit 17
  logic [17:0] integ_up, integ_dn;

  assign integ_up = lo_up[8] ? {hi_inc, lo_up[7:0]} : {1'b0, integ[16:8], lo_up[7:0]};
  assign integ_dn = lo_dn[8] ? {hi_dec, lo_dn[7:0]} : {1'b0, integ[16:8], lo_dn[7:0]};

  // every outcome but the live vote's comes from flops, so the live vote selects last
  logic [8:0]  fine_upc, fine_dnc, fine_rest;
  logic [16:0] integ_upc, integ_dnc, integ_rest;
  logic        take_up, take_dn;

  assign fine_upc  = fine_up[9]   ? 9'h1FF    : fine_up[8:0];
  assign fine_dnc  = fine_dn[9]   ? 9'd0      : fine_dn[8:0];
  assign integ_upc = integ_up[17] ? 17'h1FFFF : integ_up[16:0];
  assign integ_dnc = integ_dn[17] ? 17'd0     : integ_dn[16:0];
  assign take_up   = !hold && stb && step_up;
  assign take_dn   = !hold && stb && step_dn;

  // hold loads integ_init; stb_m takes the oversampled vote from registers
  always_comb begin
    if (hold) begin
      fine_rest  = integ_init[16:8];
      integ_rest = integ_init;
    end else if (!stb && stb_m && vote_up_m) begin
      fine_rest  = fine_upc;
      integ_rest = integ_upc;
    end else if (!stb && stb_m && vote_dn_m) begin
      fine_rest  = fine_dnc;
      integ_rest = integ_dnc;
    end else if (stb || stb_m) begin
      fine_rest  = integ[16:8];
      integ_rest = integ;
    end else begin
      fine_rest  = fine;
      integ_rest = integ;
    end
  end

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
      acq_q   <= RESET_ACQ;
    end else begin
      acq_q <= hold ? (gear_len > 8'd1) : (n_upd_next < gear_len);
      fine  <= take_up ? fine_upc  : take_dn ? fine_dnc  : fine_rest;
      integ <= take_up ? integ_upc : take_dn ? integ_dnc : integ_rest;
      if (hold) begin
        n_upd   <= '0;
        acq     <= acq_hold;
        kp_now  <= acq_hold ? kp_acq : kp;
        ki_now  <= acq_hold ? ki_acq : ki;
        vote_up <= 1'b0;
        vote_dn <= 1'b0;
        upd     <= 1'b0;
      end else if (stb || stb_m) begin
        n_upd   <= n_upd_next;
        acq     <= acq_q;
        kp_now  <= acq_q ? kp_acq : kp;
        ki_now  <= acq_q ? ki_acq : ki;
        vote_up <= stb ? step_up : vote_up_m;
        vote_dn <= stb ? step_dn : vote_dn_m;
        upd     <= ~upd;
      end
    end
  end
endmodule
