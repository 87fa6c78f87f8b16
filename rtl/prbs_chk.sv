// prbs_chk: self-synchronising PRBS7 / PRBS31 checker of eurus-span, 32 bits a word, bit 0 first.
// Each received bit is predicted from the received bits before it (b[n-7] ^ b[n-6] for PRBS7,
// b[n-31] ^ b[n-28] for PRBS31, the polynomials of prbs_gen), so the checker locks after one word
// with no seed search and any latency. A single flipped bit on the line therefore counts three bit
// errors (itself and the two predictions it feeds), within at most two words.
// A word with no transition (all 0 or all 1) counts as errored (design review DR8): a stuck input
// obeys both recurrences and would otherwise pass at every phase. PRBS7 has runs of at most 7 equal
// bits and PRBS31 of at most 31, so a 32-bit word of either always holds a transition.
// Outputs: err_word, registered one word after the word it judges; the counters, 32-bit saturating,
// cleared by `clear`: errored words, errored bits, words checked.
module prbs_chk (
  input  logic        clk,        // word clock
  input  logic        srst_n,     // synchronous reset
  input  logic        sel31,      // 0 = PRBS7, 1 = PRBS31
  input  logic        invert,     // 1 = the line is inverted (swapped pads): invert before checking
  input  logic        clear,      // one-cycle pulse: clear the counters
  input  logic [31:0] word,       // received word, bit 0 the earliest
  output logic        err_word,   // the previous word was errored
  output logic [31:0] err_words,  // errored words since clear
  output logic [31:0] err_bits,   // errored bits since clear
  output logic [31:0] words       // words checked since clear
);
  logic [31:0] w;                 // the word after the polarity control
  logic [31:0] prev;              // the previous word, same order
  logic [63:0] v;                 // v[31:0] = prev, v[63:32] = w, in time order
  logic [31:0] pred, e;
  logic        notrans;
  logic [5:0]  nerr;

  assign w = word ^ {32{invert}};
  assign v = {w, prev};

  always_comb begin
    for (int i = 0; i < 32; i++) begin
      if (sel31) pred[i] = v[32 + i - 31] ^ v[32 + i - 28];
      else       pred[i] = v[32 + i - 7]  ^ v[32 + i - 6];
    end
  end

  assign e       = w ^ pred;
  assign notrans = (w == 32'h0000_0000) || (w == 32'hFFFF_FFFF);

  always_comb begin
    nerr = 6'd0;
    for (int i = 0; i < 32; i++) nerr = nerr + {5'd0, e[i]};
  end

  always_ff @(posedge clk) begin
    if (!srst_n) begin
      prev      <= '0;
      err_word  <= 1'b1;
      err_words <= '0;
      err_bits  <= '0;
      words     <= '0;
    end else begin
      prev     <= w;
      err_word <= notrans || (nerr != 6'd0);
      if (clear) begin
        err_words <= '0;
        err_bits  <= '0;
        words     <= '0;
      end else begin
        if (words != 32'hFFFF_FFFF) words <= words + 32'd1;
        if ((notrans || (nerr != 6'd0)) && err_words != 32'hFFFF_FFFF) err_words <= err_words + 32'd1;
        if ({1'b0, err_bits} + {27'd0, nerr} > 33'h0_FFFF_FFFF) err_bits <= 32'hFFFF_FFFF;
        else err_bits <= err_bits + {26'd0, nerr};
      end
    end
  end
endmodule
