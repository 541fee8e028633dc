module lw_sync (
  input  logic ck,
  input  logic rst,
  input  logic a,
  output logic q
);
  logic meta;

  always_ff @(posedge ck or posedge rst) begin
    if (rst) begin
      meta <= 1'b0;
      q    <= 1'b0;
    end else begin
      meta <= a;
      q    <= meta;
    end
  end
endmodule
