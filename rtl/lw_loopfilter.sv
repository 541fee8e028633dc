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
    fine_sum  = $signed({2'b00, integ[15:8]});  // the integrator before this update's step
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
