// Self-checking Icarus bench of lw_prbs7chk. A window of 127 words holds sixteen whole PRBS7
// periods, so its counts do not depend on where it starts: 1024 transitions on a clean stream.
// Prints "PASS checks=N" or "FAIL ...".
`timescale 1ps/1ps
module tb_prbs7chk;
  localparam int WORDS = 127;
  localparam int PERIOD_TRANSITIONS = 1024;

  logic ck0 = 0, rst = 1, stb = 0, req = 0;
  logic [15:0] d16 = '0;
  logic        done, done_above, done_chip;
  logic [15:0] errors, errors_above, errors_chip;
  logic        quiet, quiet_above, quiet_chip;
  int checks = 0, fails = 0;

  // the least count at a clean window's transitions, one above it, and the chip's parameters
  lw_prbs7chk #(.WINDOW_WORDS(WORDS), .MIN_TRANSITIONS(PERIOD_TRANSITIONS)) dut (
    .ck0(ck0), .rst(rst), .stb(stb), .d16(d16), .req(req),
    .done(done), .errors(errors), .quiet(quiet));
  lw_prbs7chk #(.WINDOW_WORDS(WORDS), .MIN_TRANSITIONS(PERIOD_TRANSITIONS + 1)) dut_above (
    .ck0(ck0), .rst(rst), .stb(stb), .d16(d16), .req(req),
    .done(done_above), .errors(errors_above), .quiet(quiet_above));
  lw_prbs7chk dut_chip (
    .ck0(ck0), .rst(rst), .stb(stb), .d16(d16), .req(req),
    .done(done_chip), .errors(errors_chip), .quiet(quiet_chip));

  always #312 ck0 = ~ck0;

  typedef enum {FORWARD, BACKWARD, ZEROS, ONES, STUCK, CLOCK} pattern_t;
  pattern_t pattern = FORWARD;
  int stuck_lane = 5;

  // one PRBS7 period, x^7 + x^6 + 1 from seed 0x7F, b[n] = b[n-6] ^ b[n-7]
  logic [126:0] period;
  initial begin
    logic [6:0] state;
    state = 7'h7F;
    for (int n = 0; n < 127; n++) begin
      period[n] = state[0];
      state = {state[1] ^ state[0], state[6:1]};
    end
  end

  function automatic logic sent_bit(input pattern_t p, input longint n);
    case (p)
      FORWARD, STUCK: return period[n % 127];
      BACKWARD:       return period[126 - n % 127];
      ZEROS:          return 1'b0;
      CLOCK:          return 1'(n % 2);
      default:        return 1'b1;
    endcase
  endfunction

  function automatic logic [15:0] word_of(input pattern_t p, input longint first_bit);
    logic [15:0] w;
    for (int i = 0; i < 16; i++) w[i] = sent_bit(p, first_bit + i);
    if (p == STUCK) w[stuck_lane] = 1'b0;
    return w;
  endfunction

  // one 16-bit word every other ck0 cycle, oldest bit in bit 0
  longint n_bit = 0, flip_at = -1;

  always @(negedge ck0) begin
    if (!rst && !stb) begin
      d16 = word_of(pattern, n_bit);
      if (flip_at >= n_bit && flip_at < n_bit + 16) d16[flip_at - n_bit] = ~d16[flip_at - n_bit];
      n_bit += 16;
      stb = 1;
    end else begin
      stb = 0;
    end
  end

  // the checker's counts over one period of 127 words, the window's exact counts
  task automatic reference(input pattern_t p, output int want, output int transitions);
    logic [2031:0] s;
    int fwd, back, n_fwd, n_back;
    for (int k = 0; k < WORDS; k++) s[16 * k +: 16] = word_of(p, 16 * k);
    fwd = 0;
    back = 0;
    transitions = 0;
    for (int k = 0; k < WORDS; k++) begin
      n_fwd = 0;
      n_back = 0;
      for (int i = 0; i < 16; i++) begin
        int n;
        n = 16 * k + i;
        n_fwd += s[n] ^ s[(n + 2026) % 2032] ^ s[(n + 2025) % 2032];
        n_back += s[n] ^ s[(n + 2031) % 2032] ^ s[(n + 2025) % 2032];
        transitions += s[n] ^ s[(n + 2031) % 2032];
      end
      if (s[16 * k +: 16] == 16'h0000 || s[16 * k +: 16] == 16'hFFFF) begin
        n_fwd = 16;
        n_back = 16;
      end
      fwd += n_fwd;
      back += n_back;
    end
    want = fwd < back ? fwd : back;
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      fails++;
      $display("FAIL %s: errors=%0d quiet=%b, one above: errors=%0d quiet=%b, chip: errors=%0d quiet=%b",
               what, errors, quiet, errors_above, quiet_above, errors_chip, quiet_chip);
    end
  endtask

  // one window of each checker; the count must stand still while req stays high
  task automatic window(input string what);
    logic [15:0] held;
    @(negedge ck0); req = 1;
    wait (done === 1'b1 && done_above === 1'b1 && done_chip === 1'b1);
    held = errors;
    repeat (40) @(posedge ck0);
    check(done && errors == held, {what, ": count held while req stays high"});
    @(negedge ck0); req = 0;
    wait (done === 1'b0 && done_above === 1'b0 && done_chip === 1'b0);
  endtask

  task automatic scored(input pattern_t p, input string what);
    int want, transitions;
    pattern = p;
    repeat (8) @(posedge ck0);
    reference(p, want, transitions);
    window(what);
    check(errors == 16'(want), $sformatf("%s: %0d errors, %0d expected", what, errors, want));
    check(quiet == (transitions < PERIOD_TRANSITIONS),
          $sformatf("%s: %0d transitions against %0d", what, transitions, PERIOD_TRANSITIONS));
  endtask

  initial begin
    int want, transitions;
    repeat (4) @(posedge ck0);
    rst = 0;
    repeat (20) @(posedge ck0);

    // valid PRBS7 in either order, and the least count from both sides
    scored(FORWARD, "PRBS7");
    check(errors == 0 && !quiet, "PRBS7 scores 0 at a least count of 1024 transitions");
    check(errors_above == 0 && quiet_above, "one transition short at a least count of 1025");
    check(errors_chip == 0 && !quiet_chip, "the chip's window of 512 words passes PRBS7");
    scored(BACKWARD, "PRBS7 sent backwards");
    check(errors == 0 && !quiet && quiet_above, "backwards: 0, and the same 1024 transitions");
    check(errors_chip == 0 && !quiet_chip, "backwards: the chip's window passes");

    // an idle line: every bit of every word counts
    scored(ZEROS, "all zeros");
    check(errors == 16 * WORDS && quiet, "all zeros: 2032 errors, no transition");
    check(errors_chip == 16 * 512 && quiet_chip, "all zeros: 8192 in the chip's window");
    scored(ONES, "all ones");
    check(errors == 16 * WORDS && quiet, "all ones: 2032 errors, no transition");
    check(errors_chip == 16 * 512 && quiet_chip, "all ones: 8192 in the chip's window");

    // one bit lane held at 0
    scored(STUCK, "lane 5 held at 0");
    check(errors > 100 && errors_chip > 400, "a stuck lane counts errors in every window");
    reference(STUCK, want, transitions);
    check(want > 0 && transitions >= 512,
          "the stuck lane still carries transitions: errors alone fail it");

    // a clock pattern: a transition at every bit, and errors
    scored(CLOCK, "1010 pattern");
    check(errors > 1000 && !quiet, "a 1010 pattern fails on errors with every bit a transition");

    // one flipped bit counts three times, once in itself and once in each prediction it feeds
    pattern = FORWARD;
    repeat (8) @(posedge ck0);
    flip_at = n_bit + 200;
    window("one flipped bit");
    check(errors == 3 && !quiet, $sformatf("one flipped bit counts %0d, 3 expected", errors));
    scored(FORWARD, "PRBS7 again");

    if (fails == 0) $display("PASS checks=%0d", checks);
    else            $display("FAIL %0d of %0d checks", fails, checks);
    $finish;
  end
endmodule
