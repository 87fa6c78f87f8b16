// prbs_gen: PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) generator, 32 bits a word, bit 0 the
// earliest. Fibonacci form in time order: bit n of the stream is b[n-7] ^ b[n-6] (PRBS7) or
// b[n-31] ^ b[n-28] (PRBS31), the benches' PRBS7. Loopback source for the checker.
module prbs_gen (
  input  logic        clk,     // word clock
  input  logic        srst_n,  // synchronous reset
  input  logic        sel31,   // 0 = PRBS7, 1 = PRBS31
  output logic [31:0] word     // the next 32 bits, bit 0 the earliest
);
  logic [30:0] hist;           // the last 31 bits sent, hist[30] the latest; all ones at reset
  logic        w0;             // the word's earliest bit, the one bit of it hist does not hold
  logic [62:0] v;              // v[30:0] = hist, v[62:31] = the new word, in time order

  always_comb begin
    v = {32'd0, hist};
    for (int n = 31; n < 63; n++) begin
      if (sel31) v[n] = v[n - 31] ^ v[n - 28];
      else       v[n] = v[n - 7]  ^ v[n - 6];
    end
  end

  // word[31:1] is the history itself: no flops of its own
  assign word = {hist, w0};

  always_ff @(posedge clk) begin
    if (!srst_n) begin
      hist <= '1;
      w0   <= 1'b0;
    end else begin
      hist <= v[62:32];
      w0   <= v[31];
    end
  end
endmodule
