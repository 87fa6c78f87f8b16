// eurus-span model: retiming and the two 1:4 demultiplexers. Eight decisions a ck2g cycle go out on
// d[7:0] in the one written order: d0 the 180-degree sample, d1 the 0-degree sample one UI later,
// d2 the next 180-degree sample, ..., d7; launched on the falling edge of ck2g (the capture stage
// registers them on the rising edge).
`timescale 1ps/1fs
module demux (
  input  logic       ck2g,
  input  logic [3:0] s180,    // 180-degree decisions of the cycle, earliest first
  input  logic [3:0] s0,      // 0-degree decisions, each one UI after the 180-degree one of its index
  output logic [7:0] d
);
  import rnm_pkg::*;
  always @(negedge ck2g) begin
    if ($isunknown({s180, s0})) rnm::check(0, "demux inputs known");
    d <= {s0[3], s180[3], s0[2], s180[2], s0[1], s180[1], s0[0], s180[0]};
  end
endmodule
