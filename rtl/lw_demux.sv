module lw_demux (
  input  logic        ck0,
  input  logic        rst,
  input  logic [7:0]  d,
  input  logic [7:0]  up,
  input  logic [7:0]  dn,
  output logic        ck2,
  output logic [15:0] d16,
  output logic [15:0] up_pair,
  output logic [15:0] dn_pair,
  output logic        stb
);
  // Older half of the pair, taken on the cycle where ck2 rises.
  logic [7:0] d_a, up_a, dn_a;

  // the pair as it arrives, complete on the edges where ck2 is high
  assign up_pair = {up, up_a};
  assign dn_pair = {dn, dn_a};

  always_ff @(posedge ck0 or posedge rst) begin
    if (rst) begin
      ck2  <= 1'b0;
      d_a  <= '0;
      up_a <= '0;
      dn_a <= '0;
      d16  <= '0;
      stb  <= 1'b0;
    end else begin
      ck2 <= ~ck2;  // an enable on ck0, not a clock: reset must reach every flop while ck0 runs
      stb <= ck2;  // a new pair is loaded exactly on the edges where ck2 is high
      if (!ck2) begin
        d_a  <= d;
        up_a <= up;
        dn_a <= dn;
      end else begin
        d16 <= {d, d_a};
      end
    end
  end
endmodule
