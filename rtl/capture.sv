// capture: the 2 GHz capture stage of eurus-span.
// d[7:0] come from the slice's two 1:4 demultiplexers, launched by the falling edge of ck2g; they are
// registered here on the rising edge, half a ck2g period (250 ps) away from the launching edge
// (written once in the slice netlist's bit order note; d[0] is the earliest bit received).
// No reset: a data register whose first value is overwritten on the first edge.
module capture (
  input  logic       ck2g,   // 2 GHz capture clock from the lane
  input  logic [7:0] d,      // demultiplexer outputs, d[0] the earliest bit
  output logic [7:0] q       // d as registered on the rising edge of ck2g, same order
);
  always_ff @(posedge ck2g) q <= d;
endmodule
