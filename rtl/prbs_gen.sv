// prbs_gen: PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) generator, 32 bits a word.
// Bit 0 of a word is the earliest bit of the stream (the order of the word port). Fibonacci form in
// time order: bit n of the stream is b[n] = b[n-7] ^ b[n-6] (PRBS7) or b[n-31] ^ b[n-28] (PRBS31), the
// same sequence as the benches' PRBS7 (bench library). The state is the last 31 bits sent, loaded
// with all ones at reset (a non-zero seed for both polynomials). Used for loopback into the checker
// (control register) and as a far end in benches.
module prbs_gen (
  input  logic        clk,     // word clock
  input  logic        rst_n,   // synchronous-release reset of the clk domain
  input  logic        sel31,   // 0 = PRBS7, 1 = PRBS31
  output logic [31:0] word     // the next 32 bits, bit 0 the earliest
);
  logic [30:0] hist;           // hist[30] the latest bit sent, hist[0] 31 bits before it
  logic [62:0] v;              // v[30:0] = hist, v[62:31] = the new word, in time order

  always_comb begin
    v = {32'd0, hist};
    for (int n = 31; n < 63; n++) begin
      if (sel31) v[n] = v[n - 31] ^ v[n - 28];
      else       v[n] = v[n - 7]  ^ v[n - 6];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hist <= '1;
      word <= '0;
    end else begin
      hist <= v[62:32];
      word <= v[62:31];
    end
  end
endmodule
