module lw_rstsync (
  input  logic ck,
  input  logic rst_a,
  output logic rst
);
  logic [1:0] q;

  always_ff @(posedge ck or posedge rst_a) begin
    if (rst_a) q <= 2'b11;
    else       q <= {q[0], 1'b0};
  end

  assign rst = q[1];
endmodule
