module lw_vote (
  input  logic [7:0]        up,
  input  logic [7:0]        dn,
  input  logic signed [4:0] diff_a,
  output logic              vote_up,
  output logic              vote_dn
);
  logic signed [5:0] sum;

  assign sum = 6'($countones(up)) - 6'($countones(dn)) + 6'(diff_a);
  assign vote_up = (sum > 0);
  assign vote_dn = (sum < 0);
endmodule
