// cdr: the tracking loop of eurus-span (docs/reference.md, "Tracking"; the architecture's "Tracking mode").
// A bang-bang phase detector over each word and a second-order loop filter, on wck.
//   Votes: for every transition d_(k-1) != d_k of the word (d_(-1) is the last bit of the word before),
//   the edge sample e_k between them is early when it equals d_(k-1) (the edge sampler sat before the
//   transition: move later, code up; a higher PI code samples later) and late when it equals d_k. The
//   word's vote is the sign of early - late.
//   Filter, in 1/4096 of a PI step: integ <= sat(integ + vote * ki, +-IMAX); acc <= acc + vote * kp + integ
//   (the new integ). acc is 6.12 fixed point on the 64-code ring; its top six bits are the edge code.
// Every word moves acc by at most kp + IMAX = 1023 + 3072 < 4096, under one step: the edge code moves one
// step a word at most (R9-3). IMAX is 0.75 step a word, 732 ppm of the bit rate (one step a word is
// 32 bits x 1e-6 x 32 steps a UI = 1.024e-3 step a word per ppm, times 4096: 4.194 units per ppm): the
// pull-in overshoot at +-300 ppm stays inside it (about 400 ppm at ki = 16, R9-2).
// The loop runs while `run` is high. On the word `run` rises (entry), acc takes the live edge code, in the
// middle of its step, and integ starts at 0, so entry moves no code. With `vote_en` low (the data sampler
// within a quarter UI of the edge sampler, where d no longer gives the bits either side of a transition)
// the word casts no vote: acc moves by integ alone, which holds the frequency. lock_err: integ within
// 256 units (61 ppm) of +-IMAX for more than lock_words words in a row (a bang-bang integral at its limit
// bounces off it); sticky while `run` is high, cleared at entry.
module cdr (
  input  logic        clk,         // wck
  input  logic        rst_n,       // asynchronous reset of lock_err, a pin (as seq's flags)
  input  logic        srst_n,      // synchronous reset
  input  logic        run,         // the loop closed
  input  logic        vote_en,     // the word's vote counts
  input  logic [31:0] word,        // data word, bit 0 the earliest
  input  logic [31:0] eword,       // edge word: bit k is the edge sample before data bit k
  input  logic [5:0]  ecode,       // the live edge code (acc's load on entry)
  input  logic [9:0]  kp,          // proportional step, 1/4096 step a vote
  input  logic [7:0]  ki,          // integral step, 1/4096 step a word per vote
  input  logic [15:0] lock_words,  // the lock time, words
  output logic [5:0]  etarget,     // the loop's edge code: acc's top six bits (registered)
  output logic [12:0] integ,       // the integral, 1/4096 step a word, two's complement
  output logic        lock_err
);
  localparam logic signed [12:0] IMAX = 13'sd3072;

  // ---- the phase detector
  logic        dlast;              // the last bit of the word before
  logic [5:0]  n_early, n_late;
  always_comb begin
    n_early = 6'd0;
    n_late  = 6'd0;
    for (int k = 0; k < 32; k++) begin
      logic dp;
      dp = (k == 0) ? dlast : word[k - 1];
      if (dp != word[k]) begin
        if (eword[k] == dp) n_early = n_early + 6'd1;
        else                n_late  = n_late + 6'd1;
      end
    end
  end
  logic up, dn;                    // the word's vote: up = early (move later), dn = late
  assign up = vote_en && (n_early > n_late);
  assign dn = vote_en && (n_late > n_early);

  // ---- the loop filter
  logic [17:0]        acc;
  logic signed [12:0] si, si_n;
  logic [17:0]        acc_n;
  logic [15:0]        sat_cnt;
  logic               entry, run_q;
  logic               near_limit;   // the new integral within 256 units of its limit
  assign entry = run && !run_q;
  always_comb begin
    logic signed [13:0] t;
    t = {si[12], si};
    if (up)      t = t + $signed({6'd0, ki});
    else if (dn) t = t - $signed({6'd0, ki});
    if (t > 14'(IMAX))       si_n = IMAX;
    else if (t < -14'(IMAX)) si_n = -IMAX;
    else                     si_n = t[12:0];
    acc_n = acc + {{5{si_n[12]}}, si_n};
    if (up)      acc_n = acc_n + {8'd0, kp};
    else if (dn) acc_n = acc_n - {8'd0, kp};
  end

  always_ff @(posedge clk) begin
    if (!srst_n) begin
      dlast <= 1'b0; run_q <= 1'b0; acc <= '0; si <= '0; sat_cnt <= '0;
    end else begin
      dlast <= word[31];
      run_q <= run;
      if (entry) begin
        acc <= {ecode, 12'h800}; si <= '0; sat_cnt <= '0;
      end else if (run) begin
        acc <= acc_n; si <= si_n;
        if (near_limit) begin
          if (sat_cnt != 16'hFFFF) sat_cnt <= sat_cnt + 16'd1;
        end else sat_cnt <= '0;
      end
    end
  end

  // lock_err drives a pin while wck is stopped in reset: the asynchronous reset of seq's flags
  assign near_limit = (si_n >= IMAX - 13'sd256) || (si_n <= -IMAX + 13'sd256);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                        lock_err <= 1'b0;
    else if (entry)                                    lock_err <= 1'b0;
    else if (run && near_limit && sat_cnt >= lock_words) lock_err <= 1'b1;
  end

  // the loop's edge code: acc's top six bits as registered (a code change waits a word behind acc, which
  // keeps the detector and filter out of the path to the PI lines' bank); on the entry word the live code
  assign etarget = run_q ? acc[17:12] : ecode;
  assign integ   = si;
endmodule
