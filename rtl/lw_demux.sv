module lw_demux (
  input  logic        ck0,
  input  logic        rst,
  input  logic [7:0]  d,
  output logic        ck2,
  output logic [15:0] d16,
  output logic        stb
);
  // older half of the pair, taken where ck2 rises (lw_vote counts its UP and DN on the same edge)
  logic [7:0] d_a;

  always_ff @(posedge ck0 or posedge rst) begin
    if (rst) begin
      ck2 <= 1'b0;
      d_a <= '0;
      d16 <= '0;
      stb <= 1'b0;
    end else begin
      ck2 <= ~ck2;  // an enable on ck0, not a clock: reset must reach every flop while ck0 runs
      stb <= ck2;  // a new pair is loaded exactly on the edges where ck2 is high
      if (!ck2) d_a <= d;
      else      d16 <= {d, d_a};
    end
  end
endmodule
