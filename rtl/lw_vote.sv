module lw_vote (
  input  logic [15:0] up16,
  input  logic [15:0] dn16,
  output logic        vote_up,
  output logic        vote_dn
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

  assign vote_up = (n_up > n_dn);
  assign vote_dn = (n_dn > n_up);
endmodule
