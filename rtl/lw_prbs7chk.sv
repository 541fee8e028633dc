module lw_prbs7chk #(
  parameter int WINDOW_WORDS    = 512,
  parameter int MIN_TRANSITIONS = 4 * WINDOW_WORDS
) (
  input  logic        ck0,
  input  logic        rst,
  input  logic        stb,
  input  logic [15:0] d16,
  input  logic        req,
  output logic        done,
  output logic [15:0] errors,
  output logic        quiet
);
  localparam int TW = $clog2(MIN_TRANSITIONS + 17);

  logic [6:0]    hist;
  logic [15:0]   miss_fwd, miss_rev, flips;
  logic          miss_valid, count_valid;
  logic [4:0]    count_fwd, count_rev, count_flips;
  logic [22:0]   seq;
  logic [15:0]   wrong_fwd, wrong_rev, edges;
  logic          still;
  logic [4:0]    n_fwd, n_rev, n_flips;
  logic [15:0]   errors_fwd, errors_rev;
  logic [TW-1:0] transitions;
  logic          req_s, counting, counted, rev_less, rev_less_valid;
  logic [9:0]    n_words;

  lw_sync u_req (.ck(ck0), .rst(rst), .a(req), .q(req_s));

  // bits n-7 .. n-1 for every bit n of the word
  assign seq = {d16, hist};

  // x^7 + x^6 + 1 and the same sequence sent backwards, x^7 + x + 1
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      wrong_fwd[i] = seq[i + 7] ^ seq[i + 1] ^ seq[i];
      wrong_rev[i] = seq[i + 7] ^ seq[i + 6] ^ seq[i];
      edges[i]     = seq[i + 7] ^ seq[i + 6];
    end
  end

  // no valid word is constant, and a constant word carries no data: every bit counts as wrong
  assign still = (d16 == 16'h0000) || (d16 == 16'hFFFF);

  always_comb begin
    n_fwd   = '0;
    n_rev   = '0;
    n_flips = '0;
    for (int i = 0; i < 16; i++) begin
      n_fwd   = n_fwd + {4'd0, miss_fwd[i]};
      n_rev   = n_rev + {4'd0, miss_rev[i]};
      n_flips = n_flips + {4'd0, flips[i]};
    end
  end

  // stage 1: the error and transition vectors of each word
  always_ff @(posedge ck0 or posedge rst) begin
    if (rst) begin
      hist       <= '0;
      miss_fwd   <= '0;
      miss_rev   <= '0;
      flips      <= '0;
      miss_valid <= 1'b0;
    end else begin
      miss_valid <= stb;
      if (stb) begin
        hist     <= d16[15:9];
        miss_fwd <= still ? 16'hFFFF : wrong_fwd;
        miss_rev <= still ? 16'hFFFF : wrong_rev;
        flips    <= edges;
      end
    end
  end

  // stage 2: their counts, registered before the window adds them, for the slow corner's cycle
  always_ff @(posedge ck0 or posedge rst) begin
    if (rst) begin
      count_valid <= 1'b0;
      count_fwd   <= '0;
      count_rev   <= '0;
      count_flips <= '0;
    end else begin
      count_valid <= miss_valid;
      count_fwd   <= n_fwd;
      count_rev   <= n_rev;
      count_flips <= n_flips;
    end
  end

  always_ff @(posedge ck0 or posedge rst) begin
    if (rst) begin
      counting    <= 1'b0;
      counted     <= 1'b0;
      n_words     <= '0;
      errors_fwd  <= '0;
      errors_rev  <= '0;
      transitions <= '0;
    end else if (!req_s) begin
      counting <= 1'b0;
      counted  <= 1'b0;
    end else if (!counting && !counted) begin
      counting    <= 1'b1;
      n_words     <= '0;
      errors_fwd  <= '0;
      errors_rev  <= '0;
      transitions <= '0;
    end else if (counting && count_valid) begin
      if (errors_fwd > 16'hFFFF - 16'd16) errors_fwd <= 16'hFFFF;
      else                                errors_fwd <= errors_fwd + {11'd0, count_fwd};
      if (errors_rev > 16'hFFFF - 16'd16) errors_rev <= 16'hFFFF;
      else                                errors_rev <= errors_rev + {11'd0, count_rev};
      // the count stops once it has reached the least count
      if (transitions < TW'(MIN_TRANSITIONS))
        transitions <= transitions + TW'(count_flips);
      n_words <= n_words + 10'd1;
      if (n_words == 10'(WINDOW_WORDS - 1)) begin
        counting <= 1'b0;
        counted  <= 1'b1;
      end
    end
  end

  // the window takes the order that fits, compared and then chosen on two edges while both counts
  // stand still, and done rises with the choice
  always_ff @(posedge ck0 or posedge rst) begin
    if (rst) begin
      rev_less       <= 1'b0;
      rev_less_valid <= 1'b0;
      errors         <= '0;
      quiet          <= 1'b0;
      done           <= 1'b0;
    end else begin
      rev_less       <= errors_rev < errors_fwd;
      rev_less_valid <= counted;
      errors         <= rev_less ? errors_rev : errors_fwd;
      quiet          <= transitions < TW'(MIN_TRANSITIONS);
      done           <= counted && rev_less_valid;
    end
  end
endmodule
