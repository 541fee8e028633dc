// lw_demux: 1:2 demultiplexer of the transition detector's words (Lewvane architecture, sections 2-3).
//
// In:  d, up, dn  8-bit words from lw_tdet, registered on ck0 (1.6 GHz), one word a DCO period,
//                 bit i is sampler pair i in phase order.
// Out: d16, up16, dn16  16-bit words at 800 MHz, the older word in the low half [7:0], the newer
//                 in the high half [15:8], so bit j is later in time than bit j-1.
//      ck2        ck0/2: the divider flop.
//      stb        high for the one ck0 cycle that follows each new 16-bit word (one in two cycles).
//
// Timing: every flop is on ck0. The 800 MHz side runs on ck0 with ck2 as its enable (stb), not on
// a derived clock: one clock for the flow, and the synchronous reset reaches every flop while ck0
// runs (a divider held in reset would stop a derived clock and leave the 800 MHz flops unreset).
// Each 16-bit word stays for two ck0 cycles, so the next stage has a full 625 ps to take it.
//
// Reset: rst is synchronous, active high, and already synchronised to ck0 (lw_cosim does that).
module lw_demux (
  input  logic        ck0,
  input  logic        rst,
  input  logic [7:0]  d,
  input  logic [7:0]  up,
  input  logic [7:0]  dn,
  output logic        ck2,
  output logic [15:0] d16,
  output logic [15:0] up16,
  output logic [15:0] dn16,
  output logic        stb
);
  // Older half of the pair, taken on the cycle where ck2 rises.
  logic [7:0] d_a, up_a, dn_a;

  always_ff @(posedge ck0) begin
    if (rst) begin
      ck2  <= 1'b0;
      d_a  <= '0;
      up_a <= '0;
      dn_a <= '0;
      d16  <= '0;
      up16 <= '0;
      dn16 <= '0;
      stb  <= 1'b0;
    end else begin
      ck2 <= ~ck2;
      stb <= ck2;  // a new pair is loaded exactly on the edges where ck2 is high
      if (!ck2) begin
        d_a  <= d;
        up_a <= up;
        dn_a <= dn;
      end else begin
        d16  <= {d,  d_a};
        up16 <= {up, up_a};
        dn16 <= {dn, dn_a};
      end
    end
  end
endmodule
