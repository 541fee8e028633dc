module lw_vote (
  input  logic        ck0,
  input  logic        rst,
  input  logic        stb_in,
  input  logic [15:0] up16,
  input  logic [15:0] dn16,
  output logic        vote_up,
  output logic        vote_dn,
  output logic        stb_out
);
  logic [4:0] n_up, n_dn;

  always_comb begin
    n_up = '0;
    n_dn = '0;
    for (int i = 0; i < 16; i++) begin
      n_up = n_up + {4'd0, up16[i]};
      n_dn = n_dn + {4'd0, dn16[i]};
    end
  end

  always_ff @(posedge ck0) begin
    if (rst) begin
      vote_up <= 1'b0;
      vote_dn <= 1'b0;
      stb_out <= 1'b0;
    end else begin
      stb_out <= stb_in;
      if (stb_in) begin
        vote_up <= (n_up > n_dn);
        vote_dn <= (n_dn > n_up);
      end
    end
  end
endmodule
