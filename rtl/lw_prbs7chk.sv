module lw_prbs7chk #(
  parameter int WINDOW_WORDS = 512
) (
  input  logic        ck0,
  input  logic        rst,
  input  logic        stb,
  input  logic [15:0] d16,
  input  logic        req,
  output logic        done,
  output logic [15:0] errors
);
  logic [6:0]  hist;
  logic [15:0] miss;
  logic        miss_valid;
  logic [22:0] seq;
  logic [15:0] wrong;
  logic [4:0]  n_wrong;
  logic        req_s, counting;
  logic [9:0]  n_words;

  lw_sync u_req (.ck(ck0), .rst(rst), .a(req), .q(req_s));

  // bits n-7 .. n-1 for every bit n of the word
  assign seq = {d16, hist};

  always_comb begin
    for (int i = 0; i < 16; i++) wrong[i] = d16[i] ^ seq[i + 1] ^ seq[i];
  end

  always_comb begin
    n_wrong = '0;
    for (int i = 0; i < 16; i++) n_wrong = n_wrong + {4'd0, miss[i]};
  end

  // stage 1: the error vector of each word; stage 2: its count
  always_ff @(posedge ck0) begin
    if (rst) begin
      hist       <= '0;
      miss       <= '0;
      miss_valid <= 1'b0;
    end else begin
      miss_valid <= stb;
      if (stb) begin
        hist <= d16[15:9];
        miss <= wrong;
      end
    end
  end

  always_ff @(posedge ck0) begin
    if (rst) begin
      counting <= 1'b0;
      done     <= 1'b0;
      n_words  <= '0;
      errors   <= '0;
    end else if (!req_s) begin
      counting <= 1'b0;
      done     <= 1'b0;
    end else if (!counting && !done) begin
      counting <= 1'b1;
      n_words  <= '0;
      errors   <= '0;
    end else if (counting && miss_valid) begin
      if (errors > 16'hFFFF - 16'd16) errors <= 16'hFFFF;
      else                            errors <= errors + {11'd0, n_wrong};
      n_words <= n_words + 10'd1;
      if (n_words == 10'(WINDOW_WORDS - 1)) begin
        counting <= 1'b0;
        done     <= 1'b1;
      end
    end
  end
endmodule
