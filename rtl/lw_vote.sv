module lw_vote (
  input  logic       ck0,
  input  logic       rst,
  input  logic       ck2,
  input  logic [7:0] up,
  input  logic [7:0] dn,
  output logic       vote_up,
  output logic       vote_dn
);
  // With n = ones(up) + ones(~dn) for each word of a pair, UP less DN over the pair is
  // n_a + n_b - 16. Each word's two counts come as thermometers from two 8-input sorting
  // networks (19 compare-exchanges, 6 deep, an AND and an OR each), not a chain of adders.
  // The older word's thermometer is registered as lw_demux takes that word; the newer word's
  // meets it in one AND-OR plane in the cycle of the update.
  // compare-exchange p takes lines CI and CJ (octal digit p, from the right) and puts their OR
  // on the first and their AND on the second; six ranks of 4, 4, 4, 2, 2 and 3
  localparam logic [56:0] CI = 57'o5313132642032105410;
  localparam logic [56:0] CJ = 57'o6426454753176547632;

  function automatic logic [7:0] sort8(input logic [7:0] x);
    logic [7:0] s;
    logic hi, lo;
    s = x;
    for (int p = 0; p < 19; p++) begin
      hi = s[CI[3*p +: 3]] | s[CJ[3*p +: 3]];
      lo = s[CI[3*p +: 3]] & s[CJ[3*p +: 3]];
      s[CI[3*p +: 3]] = hi;
      s[CJ[3*p +: 3]] = lo;
    end
    return s;  // s[k-1] = ones(x) >= k
  endfunction

  logic [8:0]  tu, td;   // tu[k] = ones(up) >= k, td[k] = ones(~dn) >= k
  logic [16:0] tn;       // tn[s] = n >= s for the live word
  logic [15:0] ta_q;     // ta_q[s-1] = n_a >= s for the older word
  logic [17:0] ta;
  logic        ge17, ge16;

  assign tu = {sort8(up), 1'b1};
  assign td = {sort8(~dn), 1'b1};

  always_comb begin
    tn = '0;
    for (int k = 0; k <= 8; k++)
      for (int j = 0; j <= 8; j++)
        tn[k + j] |= tu[k] & td[j];
  end

  // taken on the edges where ck2 is low, as lw_demux takes the older word; reset to n_a = 8
  always_ff @(posedge ck0 or posedge rst) begin
    if (rst)       ta_q <= 16'h00FF;
    else if (!ck2) ta_q <= tn[16:1];
  end

  // UP when n + n_a >= 17, DN when n + n_a < 16, neither on equal counts
  assign ta = {1'b0, ta_q, 1'b1};

  always_comb begin
    ge17 = 1'b0;
    ge16 = ta[16];
    for (int s = 1; s <= 16; s++) begin
      ge17 |= tn[s] & ta[17 - s];
      ge16 |= tn[s] & ta[16 - s];
    end
  end

  assign vote_up = ge17;
  assign vote_dn = ~ge16;
endmodule
