// lw_vote: majority vote of one 16-bit word of the bang-bang detector (Lewvane architecture, section 2).
//
// vote = sign(count(UP) - count(DN)) over the sixteen bit pairs of a word: +1 (vote_up: clock late,
// raise the frequency), -1 (vote_dn: clock early, lower it), 0 (neither: equal counts, including
// a word with no transition). vote_up and vote_dn are never high together.
//
// Timing: taken when stb_in is high (one ck0 cycle after lw_demux loads a word) and held until the
// next; stb_out is high for the one cycle after each new vote. Two 5-bit counts and a compare fit
// one ck0 cycle (625 ps); the stage adds one ck0 cycle (half an update) of latency.
//
// Reset: rst synchronous, active high.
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
