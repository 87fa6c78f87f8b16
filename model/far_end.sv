// eurus-span model: the far end. Bits at the line rate (UI from the parameter file: 62.5 ps at 16 Gb/s,
// 50 ps at 20 Gb/s) from the RTL's prbs_gen (PRBS7, or PRBS31 with
// +prbs31), each 32-bit word serialised bit 0 first; bit k's leading edge at k UI from t = 0. Idle
// (0 V differential, a_k = 0) for the first +idle_us=X microseconds (default 0: data from t = 0),
// then data (a_k = +1 for a one, -1 for a zero). The generator runs two words ahead of the line, so
// every bit the receiver's window reaches is written; bits before t = 0 are idle.
`timescale 1ps/1fs
module far_end;
  import rnm_pkg::*;
  localparam int  RING = 32768;        // bits held (2.048 us at 16 Gb/s), a power of two
  byte    a [RING];                    // a_k at k mod RING
  real    ar [RING];                   // the same as reals, for the receiver's sums
  longint nbits;                       // bits written: 0 .. nbits-1
  longint first_data;                  // first data bit
  logic   clk = 1'b0, rst_n = 1'b1, sel31 = 1'b0;
  logic [31:0] word;
  real    idle_s;
  real    word_s, word_ps;             // one 32-bit word: 32 UI (2 ns at 16 Gb/s, 1.6 ns at 20 Gb/s)
  longint nwords;                      // words written

  prbs_gen u_gen (.clk(clk), .srst_n(rst_n), .sel31(sel31), .word(word));

  // write word j into the ring: idle, or the generator's next word (clocked here)
  task automatic put_word(longint j);
    if (real'(j) * word_s < idle_s - 1.0e-15) begin
      for (int i = 0; i < 32; i++) begin a[(j * 32 + i) % RING] = 0; ar[(j * 32 + i) % RING] = 0.0; end
    end else begin
      clk = 1'b1; #0.001; clk = 1'b0; #0.001;
      for (int i = 0; i < 32; i++) begin
        a[(j * 32 + i) % RING] = word[i] ? 8'sd1 : -8'sd1;
        ar[(j * 32 + i) % RING] = word[i] ? 1.0 : -1.0;
      end
    end
    nbits = (j + 1) * 32;
  endtask

  initial begin
    real us;
    word_s = 32.0 * rnm::need1(rnm::params_path(), "ui");
    word_ps = real'(longint'(word_s * 1.0e15 + 0.5)) / 1000.0;     // to the time precision, 1 fs
    rnm::check(word_s > 1.5e-9 && word_s < 2.1e-9, $sformatf("far-end word time %.6g s is 32 UI at 16 to 20 Gb/s", word_s));
    if (!$value$plusargs("idle_us=%f", us)) us = 0.0;
    idle_s = us * 1.0e-6;
    sel31 = $test$plusargs("prbs31");
    rnm::check(idle_s >= 0.0 && idle_s < 1.0e-3, "far-end idle time in [0, 1 ms)");
    first_data = longint'($ceil(idle_s / word_s)) * 32;
    nbits = 0;
    for (int i = 0; i < RING; i++) begin a[i] = 0; ar[i] = 0.0; end
    // the generator's reset is synchronous: one clock edge while it is held
    #0.001 rst_n = 1'b0;
    clk = 1'b1; #0.001 clk = 1'b0;
    rst_n = 1'b1;
    #0.001;
    put_word(0);
    put_word(1);
    nwords = 2;
    forever begin
      // the word boundary nwords - 1 is at (nwords - 1) word times: write word nwords there
      #((real'(nwords - 1) * word_ps) - $realtime);
      put_word(nwords);
      nwords++;
    end
  end

  // the receiver asks for bits kmin..kmax (its sums read ar[k % RING] directly): a bit not yet written,
  // or one that has left the ring, counts as a failure
  function automatic void window_ok(int kmin, int kmax);
    if (longint'(kmax) >= nbits)
      rnm::check(0, $sformatf("far-end bit %0d asked before it was written (%0d written)", kmax, nbits));
    if (longint'(kmin) < nbits - RING + 64)
      rnm::check(0, $sformatf("far-end bit %0d fell out of the ring", kmin));
  endfunction
endmodule
