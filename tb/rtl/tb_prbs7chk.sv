// Self-checking Icarus bench of lw_prbs7chk: a clean PRBS7 stream counts no error, one flipped
// bit counts three, and the count holds still while done is high. Prints "PASS checks=N" or
// "FAIL ...".
`timescale 1ps/1ps
module tb_prbs7chk;
  logic ck0 = 0, rst = 1, stb = 0, req = 0;
  logic [15:0] d16 = '0;
  logic done;
  logic [15:0] errors;
  int checks = 0, fails = 0;

  lw_prbs7chk #(.WINDOW_WORDS(16)) dut (.ck0(ck0), .rst(rst), .stb(stb), .d16(d16), .req(req),
                                       .done(done), .errors(errors));

  always #312 ck0 = ~ck0;

  logic [6:0] state = 7'h7F;   // b[n-7] in bit 0 .. b[n-1] in bit 6
  int flip_at = -1, n_bit = 0;

  function automatic logic next_bit();
    logic b;
    b = state[1] ^ state[0];
    state = {b, state[6:1]};
    return b;
  endfunction

  // one 16-bit word every other ck0 cycle, oldest bit in bit 0
  always @(negedge ck0) begin
    if (!rst && !stb) begin
      for (int i = 0; i < 16; i++) begin
        d16[i] = next_bit() ^ (n_bit == flip_at);
        n_bit++;
      end
      stb = 1;
    end else begin
      stb = 0;
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin fails++; $display("FAIL %s: errors=%0d done=%b", what, errors, done); end
  endtask

  task automatic window(input int expect_errors, input string what);
    logic [15:0] held;
    @(negedge ck0); req = 1;
    wait (done === 1'b1);
    check(errors == 16'(expect_errors), what);
    held = errors;
    repeat (40) @(posedge ck0);
    check(done && errors == held, {what, ": count held while req stays high"});
    @(negedge ck0); req = 0;
    wait (done === 1'b0);
  endtask

  initial begin
    repeat (4) @(posedge ck0);
    rst = 0;
    repeat (20) @(posedge ck0);
    window(0, "clean stream");
    flip_at = n_bit + 200;
    window(3, "one flipped bit counts three times");
    window(0, "clean again");
    if (fails == 0) $display("PASS checks=%0d", checks);
    else            $display("FAIL %0d of %0d checks", fails, checks);
    $finish;
  end
endmodule
