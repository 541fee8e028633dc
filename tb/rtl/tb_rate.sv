// tb_rate: self-checking Icarus bench of lw_rate behind lw_demux. PRBS7 at m = 2, 4 and 8 is
// sampled by the eight data samplers a quarter of a sampler step late and early: the packed
// words must hold the bits in order, and the vote must say UP when late and DN when early.
// At m = 1 the words and strobe must equal the demux's. Prints "PASS checks=N" or "FAIL ...".
`timescale 1ps/1ps
module tb_rate;
  logic        ck0 = 0, rst = 1;
  logic [1:0]  rate = 0;
  logic [7:0]  d = 0;
  logic        ck2, wstb, vote_up, vote_dn, word_stb;
  logic [15:0] d16, word;
  int checks = 0, fails = 0;

  lw_demux u_demux (.ck0(ck0), .rst(rst), .d(d), .ck2(ck2), .d16(d16), .stb(wstb));
  lw_rate dut (.ck0(ck0), .rst(rst), .rate(rate), .d(d), .ck2(ck2), .vote_up(vote_up), .vote_dn(vote_dn), .word(word), .word_stb(word_stb));

  always #312 ck0 = ~ck0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      fails++;
      $display("FAIL %s", what);
    end
  endtask

  // PRBS7, x^7 + x^6 + 1
  bit prbs[0:1023];
  initial begin
    for (int k = 0; k < 7; k++) prbs[k] = 1'b1;
    for (int k = 7; k < 1024; k++) prbs[k] = prbs[k - 6] ^ prbs[k - 7];
  end

  // sample n of the data samplers at (n + phase) steps of UI / m sees bit floor((n + phase) / m
  // + 1/2)
  function automatic bit sample(input int n, input int m, input real phase);
    return prbs[$rtoi($floor((n + phase) / m + 0.5)) % 127];
  endfunction

  // one run: returns the packed words' misplaced bits and the votes' UP and DN counts
  task automatic run(input int log2m, input real phase, output int wrong, output int words,
                     output int n_up, output int n_dn);
    int m, n, first, k;
    m = 1 << log2m;
    wrong = 0; words = 0; n_up = 0; n_dn = 0; first = -1;
    @(negedge ck0); rst = 1; rate = 2'(log2m);
    @(negedge ck0); rst = 0;
    for (n = 0; n < 8 * 800; n += 8) begin
      for (int i = 0; i < 8; i++) d[i] = sample(n + i, m, phase);
      @(posedge ck0);
      #1;
      if (n > 8 * 8 && ck2 == 1'b0) begin
        n_up += vote_up;
        n_dn += vote_dn;
      end
      if (word_stb && n > 8 * 40) begin
        // find the word's place in the bit stream once, then expect consecutive words
        if (first < 0)
          for (k = 0; k < 127 && first < 0; k++) begin
            bit match = 1'b1;
            for (int b = 0; b < 16; b++) match &= word[b] == prbs[(k + b) % 127];
            if (match) first = k;
          end
        else
          first = (first + 16) % 127;
        if (first >= 0)
          for (int b = 0; b < 16; b++) wrong += word[b] != prbs[(first + b) % 127];
        words++;
      end
      @(negedge ck0);
    end
    if (first < 0) wrong = 1 << 20;
  endtask

  int wrong, words, n_up, n_dn;

  initial begin
    repeat (2) @(negedge ck0);
    for (int log2m = 1; log2m <= 3; log2m++) begin
      run(log2m, 0.25, wrong, words, n_up, n_dn);
      check(wrong == 0 && words >= 760 / (2 << log2m) - 1,
            $sformatf("m=%0d late: %0d words in order (%0d bits wrong)", 1 << log2m, words, wrong));
      check(n_up > 0 && n_dn == 0,
            $sformatf("m=%0d late: UP %0d, DN %0d", 1 << log2m, n_up, n_dn));
      run(log2m, -0.25, wrong, words, n_up, n_dn);
      check(wrong == 0, $sformatf("m=%0d early: words in order (%0d bits wrong)", 1 << log2m, wrong));
      check(n_dn > 0 && n_up == 0,
            $sformatf("m=%0d early: UP %0d, DN %0d", 1 << log2m, n_up, n_dn));
    end

    // m = 1: the demux's words and strobe
    @(negedge ck0); rst = 1; rate = 2'd0;
    @(negedge ck0); rst = 0;
    for (int n = 0; n < 40; n++) begin
      d = 8'(n * 37 + 5);
      @(posedge ck0);
      #1 check(word_stb == wstb && (!wstb || word == d16) && !vote_up && !vote_dn,
               "m=1 packs the words as the demux does");
      @(negedge ck0);
    end

    if (fails == 0) $display("PASS checks=%0d", checks);
    else            $display("FAIL %0d of %0d checks", fails, checks);
    $finish;
  end
endmodule
