module lw_rate (
  input  logic        ck0,
  input  logic        rst,
  input  logic [1:0]  rate,
  input  logic [7:0]  d,
  input  logic        ck2,
  output logic        vote_up,
  output logic        vote_dn,
  output logic [15:0] word,
  output logic        word_stb
);
  // rate is log2 m; at m > 1 a bit spans m data samplers: centres on D<0>, D<m>, ..., boundaries
  // on the data samplers halfway between
  logic [7:0]  d_q;
  logic [15:0] x;
  logic [3:0]  up_bits, dn_bits, kept;

  // the live word over the registered one: x[8 + i] is D<i> of the live word
  assign x = {d, d_q};

  // centre j of the live word, the boundary before it and the centre before that
  always_comb begin
    up_bits = '0;
    dn_bits = '0;
    kept    = '0;
    case (rate)
      2'd1: for (int j = 0; j < 4; j++) begin
        kept[j]    = x[8 + 2 * j];
        up_bits[j] = x[6 + 2 * j] ^ x[7 + 2 * j];
        dn_bits[j] = x[7 + 2 * j] ^ x[8 + 2 * j];
      end
      2'd2: for (int j = 0; j < 2; j++) begin
        kept[j]    = x[8 + 4 * j];
        up_bits[j] = x[4 + 4 * j] ^ x[6 + 4 * j];
        dn_bits[j] = x[6 + 4 * j] ^ x[8 + 4 * j];
      end
      2'd3: begin
        kept[0]    = x[8];
        up_bits[0] = x[0] ^ x[4];
        dn_bits[0] = x[4] ^ x[8];
      end
      default: ;
    endcase
  end

  // each word's count registered as it arrives, and the vote over the two registered counts,
  // one ck0 cycle after the pair that the m = 1 vote takes
  logic signed [3:0] count_now, count_q, count_qq;
  logic signed [4:0] sum;

  assign count_now = 4'($countones(up_bits)) - 4'($countones(dn_bits));
  assign sum       = 5'(count_q) + 5'(count_qq);
  assign vote_up   = sum > 0;
  assign vote_dn   = sum < 0;

  // gearbox: 8 / m kept bits a word into 16-bit words, the oldest bit in bit 0; at m = 1 the
  // live words in pairs, complete where ck2 is high, as the demux pairs them
  logic [15:0] shift;
  logic [3:0]  n_words;
  logic        full;

  always_ff @(posedge ck0 or posedge rst) begin
    if (rst) begin
      d_q      <= '0;
      count_q  <= '0;
      count_qq <= '0;
      shift   <= '0;
      n_words <= '0;
      full    <= 1'b0;
    end else begin
      d_q      <= d;
      count_q  <= count_now;
      count_qq <= count_q;
      n_words  <= n_words + 4'd1;
      case (rate)
        2'd0: begin
          shift <= {d, shift[15:8]};
          full  <= ck2;
        end
        2'd1: begin
          shift <= {kept, shift[15:4]};
          full  <= n_words[1:0] == 2'd3;
        end
        2'd2: begin
          shift <= {kept[1:0], shift[15:2]};
          full  <= n_words[2:0] == 3'd7;
        end
        2'd3: begin
          shift <= {kept[0], shift[15:1]};
          full  <= n_words == 4'd15;
        end
        default: ;
      endcase
    end
  end

  assign word     = shift;
  assign word_stb = full;
endmodule
