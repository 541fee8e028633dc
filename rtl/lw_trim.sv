module lw_trim #(
  parameter int SKIP_WORDS   = 8,
  parameter int WINDOW_WORDS = 128
) (
  input  logic              refclk,
  input  logic              rst,
  input  logic              ck0,
  input  logic              rst0,
  input  logic              start,
  input  logic signed [6:0] code_in,
  input  logic [15:0]       word,
  input  logic              word_stb,
  output logic signed [6:0] code,
  output logic              in_short,
  output logic              busy,
  output logic              done,
  output logic              load,
  output logic              err
);
  localparam int CW = $clog2(SKIP_WORDS + WINDOW_WORDS + 1);
  localparam int AW = $clog2(8 * WINDOW_WORDS + 1) + 1;

  typedef enum logic [1:0] {IDLE, WINDOW, RELEASE, DECIDE} step_t;

  // ck0: the kept bits' vote over one window of 16-bit words, the first skipped while the bus
  // settles
  logic                 req, req_s, counting, win_done, win_done_s;
  logic [3:0]           ones_low, ones_high;
  logic                 ones_stb;
  logic [CW-1:0]        n_words;
  logic signed [AW-1:0] sum;
  logic                 vote_pos, vote_neg;

  lw_sync u_req (.ck(ck0), .rst(rst0), .a(req), .q(req_s));

  // the ones of each half word registered before the sum takes them
  always_ff @(posedge ck0 or posedge rst0) begin
    if (rst0) begin
      ones_low  <= '0;
      ones_high <= '0;
      ones_stb  <= 1'b0;
    end else begin
      ones_low  <= 4'($countones(word[7:0]));
      ones_high <= 4'($countones(word[15:8]));
      ones_stb  <= word_stb;
    end
  end

  always_ff @(posedge ck0 or posedge rst0) begin
    if (rst0) begin
      counting <= 1'b0;
      win_done <= 1'b0;
      n_words  <= '0;
      sum      <= '0;
      vote_pos <= 1'b0;
      vote_neg <= 1'b0;
    end else if (!req_s) begin
      counting <= 1'b0;
      win_done <= 1'b0;
    end else if (!counting && !win_done) begin
      counting <= 1'b1;
      n_words  <= '0;
      sum      <= '0;
    end else if (counting && ones_stb) begin
      n_words <= n_words + 1'b1;
      if (n_words >= CW'(SKIP_WORDS)) sum <= sum + AW'(ones_low) + AW'(ones_high) - AW'(8);
      if (n_words == CW'(SKIP_WORDS + WINDOW_WORDS)) begin
        counting <= 1'b0;
        win_done <= 1'b1;
        vote_pos <= sum > 0;
        vote_neg <= sum < 0;
      end
    end
  end

  // refclk: step the code against the vote until its sign flips
  step_t       step;
  logic        first_pos, first_neg, started;
  logic [1:0]  vote;

  lw_sync u_done (.ck(refclk), .rst(rst), .a(win_done), .q(win_done_s));

  always_ff @(posedge refclk or posedge rst) begin
    if (rst) begin
      step      <= IDLE;
      req       <= 1'b0;
      code      <= '0;
      in_short     <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      load      <= 1'b0;
      err       <= 1'b0;
      first_pos <= 1'b0;
      first_neg <= 1'b0;
      started   <= 1'b0;
      vote      <= '0;
    end else begin
      load <= 1'b0;
      case (step)
        IDLE: begin
          // busy holds the code at the pins until the register has taken it
          if (load) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            in_short <= 1'b0;
          end
          if (start) begin
            busy    <= 1'b1;
            done    <= 1'b0;
            err     <= 1'b0;
            in_short   <= 1'b1;
            code    <= code_in;
            started <= 1'b0;
            req     <= 1'b1;
            step    <= WINDOW;
          end
        end
        WINDOW: begin
          // the ck0 vote stands still while win_done is high
          if (win_done_s) begin
            vote <= {vote_pos, vote_neg};
            req  <= 1'b0;
            step <= RELEASE;
          end
        end
        RELEASE: begin
          if (!win_done_s) step <= DECIDE;
        end
        DECIDE: begin
          started <= 1'b1;
          if (!started) begin
            first_pos <= vote[1];
            first_neg <= vote[0];
          end
          if (vote == 2'b00 || (started && vote != {first_pos, first_neg})) begin
            load <= 1'b1;
            step <= IDLE;
          end else if ((vote[1] && code == -7'sd63) || (vote[0] && code == 7'sd63)) begin
            err  <= 1'b1;
            load <= 1'b1;
            step <= IDLE;
          end else begin
            code <= vote[1] ? code - 7'sd1 : code + 7'sd1;
            req  <= 1'b1;
            step <= WINDOW;
          end
        end
        default: step <= IDLE;
      endcase
    end
  end
endmodule
