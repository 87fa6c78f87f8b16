// pi_lines: the PI's 18 code lines (the architecture's pi row; rtl/pi_lines.sv): the thermometer and polarity
// decode of seq's next PI code, registered in one bank of 18 flip-flops on wck, so that every line of a
// code change leaves on one wck edge, the edge on which seq's pi_code takes the same code (R7-5: lines
// decoded after the register settle apart, and a jump passes through codes between).
// Code c = {q, k}, q = c[5:4], k = c[3:0]:  t[j] = (j < k) ^ q[0],  ni = q[1] ^ q[0],  nq = q[1].
// The same bank holds the edge PI's 18 lines (pe_t, pe_ni, pe_nq), the decode of seq's next edge code by
// the same law (R7-5: one bank for both codes, so both leave on one wck edge).
// The bank resets asynchronously to all lines low (code 0): wck stops in reset, and the lines drive the
// lane's PI while it is stopped, as pi_code does.
// keep_hierarchy: nq's D, clock and reset are those of seq's pi_code[5], and in one flat module synthesis
// merges the two flip-flops, which takes nq out of the bank (and onto a flip-flop that also feeds seq)
(* keep_hierarchy *)
module pi_lines (
  input  logic        clk,     // wck
  input  logic        rst_n,   // asynchronous reset, the one of seq's code registers
  input  logic [5:0]  code_d,  // seq's next PI code (pi_code's D)
  output logic [15:0] t,       // 1: PI unit j's current to the Q pair, 0: to the I pair
  output logic        ni,      // 1: the I pair's sign negative (quadrants 1, 2)
  output logic        nq,      // 1: the Q pair's sign negative (quadrants 2, 3)
  input  logic [5:0]  ecode_d, // seq's next edge code (ecode's D)
  output logic [15:0] et,      // the edge PI's lines, as t, ni, nq
  output logic        eni,
  output logic        enq
);
  logic [15:0] t_d, et_d;
  always_comb
    for (int j = 0; j < 16; j++) begin
      t_d[j]  = (4'(j) < code_d[3:0]) ^ code_d[4];
      et_d[j] = (4'(j) < ecode_d[3:0]) ^ ecode_d[4];
    end

  // The bank holds each line's complement, set in reset: the library's flip-flops with a reset have only
  // an inverted output, which then drives its line itself. Behind an inverter a line's rising and falling
  // arrivals differ by some 13 ps at the slow corner, and the bank's 36 lines' window after the wck edge with
  // them (flow/constraint.sdc).
  logic [15:0] t_n, et_n;
  logic        ni_n, nq_n, eni_n, enq_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      t_n <= '1; ni_n <= 1'b1; nq_n <= 1'b1;
      et_n <= '1; eni_n <= 1'b1; enq_n <= 1'b1;
    end else begin
      t_n <= ~t_d; ni_n <= ~(code_d[5] ^ code_d[4]); nq_n <= ~code_d[5];
      et_n <= ~et_d; eni_n <= ~(ecode_d[5] ^ ecode_d[4]); enq_n <= ~ecode_d[5];
    end
  assign t   = ~t_n;
  assign ni  = ~ni_n;
  assign nq  = ~nq_n;
  assign et  = ~et_n;
  assign eni = ~eni_n;
  assign enq = ~enq_n;
endmodule
