module lw_startup (
  input  logic refclk,
  input  logic rst,
  input  logic again,
  output logic kick,
  output logic ck_rst,
  output logic ready
);
  // refclk edges after the sequence starts: kick on edges 1..4, the ck0 domains' reset request
  // dropped three cycles after the kick, ready once their own synchroniser has released
  localparam logic [3:0] KICK_ON = 4'd1, KICK_OFF = 4'd5, RELEASE = 4'd8, READY = 4'd10;

  logic [3:0] n, n_next;

  assign n_next = (n == READY) ? n : n + 4'd1;

  always_ff @(posedge refclk or posedge rst) begin
    if (rst) begin
      n      <= '0;
      kick   <= 1'b0;
      ck_rst <= 1'b1;
      ready  <= 1'b0;
    end else if (again) begin
      n      <= '0;
      kick   <= 1'b0;
      ck_rst <= 1'b1;
      ready  <= 1'b0;
    end else begin
      n      <= n_next;
      kick   <= (n_next >= KICK_ON) && (n_next < KICK_OFF);
      ck_rst <= (n_next < RELEASE);
      ready  <= (n_next == READY);
    end
  end
endmodule
