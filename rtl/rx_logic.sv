// rx_logic: the logic top of eurus-span.
// capture (d on the rising edge of ck2g) -> deser (8:32, wck = ck2g/4) -> word; on wck: prbs_chk
// (self-synchronising PRBS7/PRBS31 checker), seq (training: trim, wait for data, eye scan, centre),
// regs (docs/reference.md, "Registers"), prbs_gen (loopback source for the checker).
// The code outputs boost, dac_code and iso are seq's registers; the PI takes its code as 18 lines
// (pi_t, pi_ni, pi_nq: the architecture's pi row), decoded from seq's next code and registered in
// pi_lines on the edge on which seq's pi_code changes. pi_code stays inside (regs reads it back).
// Tracking (docs/reference.md, "Tracking"): the edge samples e, captured and deserialised beside d, feed
// cdr (rtl/cdr.sv), whose loop moves the edge code with CTRL.track set; the edge PI's 18 lines (pe_t,
// pe_ni, pe_nq) leave the same bank as the data PI's.
module rx_logic (
  input  logic        ck2g,        // 2 GHz capture clock from the lane
  input  logic        rst_n,       // asynchronous active-low reset, released synchronously inside
  input  logic [7:0]  d,           // demultiplexer outputs, d[0] the earliest bit received
  input  logic [7:0]  e,           // edge samples, captured with d: e[j] taken between d[j-1] and d[j]
  input  logic [5:0]  reg_addr,    // register word address (docs/reference.md), read combinationally
  input  logic        reg_we,      // write enable, taken on a rising wck edge
  input  logic [31:0] reg_wdata,   // write data
  output logic [31:0] reg_rdata,   // read data of reg_addr
  output logic [3:0]  boost,       // CTLE boost setting to the lane (R and C codes by the boost table)
  output logic [15:0] pi_t,        // PI thermometer lines to the lane (code moved one step a wck edge)
  output logic        pi_ni,       // PI polarity line: the I pair negative
  output logic        pi_nq,       // PI polarity line: the Q pair negative
  output logic [15:0] pe_t,        // edge PI thermometer lines (the edge code's, as pi_t; one bank with pi_t)
  output logic        pe_ni,       // edge PI polarity line: the I pair negative
  output logic        pe_nq,       // edge PI polarity line: the Q pair negative
  output logic [5:0]  dac_code,    // offset DAC code to the lane, offset binary (32 = zero)
  output logic        iso,         // 1 isolates the lane's CTLE input from the pads (offset trim)
  output logic        wck,         // 500 MHz word clock, ck2g / 4
  output logic [31:0] word,        // received word on wck, bit 0 the earliest bit
  output logic        done,        // training ended with a trained set
  output logic        cal_err,     // offset trim failed (sticky until reset or restart)
  output logic        train_err,   // training failed (cause in STATUS)
  output logic        lock_err     // the tracking loop's integral at its limit past the lock time (sticky)
);
  // ---- resets: rst_n asserts at once and is released synchronously, first on ck2g (two flops: the
  // divider then starts wck), then on wck. The second wck stage is one flop per user: rst_w_n resets
  // asynchronously (word, the codes, the flags, which drive pins while wck is stopped); srst_*_n reset
  // synchronously. One net as both kinds of reset is Verilator's SYNCASYNCNET.
  logic [1:0] rck;
  logic       rst_ck_n, rw0, rst_w_n, srst_seq_n, srst_regs_n, srst_chk_n, srst_gen_n, srst_cdr_n;
  always_ff @(posedge ck2g or negedge rst_n)
    if (!rst_n) rck <= 2'b00; else rck <= {rck[0], 1'b1};
  assign rst_ck_n = rck[1];
  always_ff @(posedge wck or negedge rst_n)
    if (!rst_n) begin
      rw0 <= 1'b0; rst_w_n <= 1'b0; srst_seq_n <= 1'b0; srst_regs_n <= 1'b0; srst_chk_n <= 1'b0;
      srst_gen_n <= 1'b0; srst_cdr_n <= 1'b0;
    end else begin
      rw0 <= 1'b1; rst_w_n <= rw0; srst_seq_n <= rw0; srst_regs_n <= rw0; srst_chk_n <= rw0;
      srst_gen_n <= rw0; srst_cdr_n <= rw0;
    end

  // ---- data path
  logic [7:0]  cap_q, ecap_q;
  logic [31:0] eword;
  capture u_capture  (.ck2g(ck2g), .d(d), .q(cap_q));
  capture u_ecapture (.ck2g(ck2g), .d(e), .q(ecap_q));
  deser   u_deser    (.ck2g(ck2g), .rst_n(rst_ck_n), .wrst_n(rst_w_n), .q(cap_q), .eq(ecap_q), .wck(wck),
                      .word(word), .eword(eword));

  // ---- control and status wires
  logic        sel31, invert, loopback, restart, clear;
  logic [7:0]  vote_words, eye_settle, eye_count, dac_settle, boost_settle, data_words, step_words;
  logic [4:0]  offnull;
  logic [3:0]  wait_set;
  logic [15:0] to_trim, to_wait, to_scan;
  logic [14:0] to_centre;
  logic [95:0] trims;
  logic        trim_we;
  logic [3:0]  trim_idx;
  logic [5:0]  trim_val;
  logic [3:0]  state, best_set;
  logic [7:0]  cause;
  logic [5:0]  best_len, target;
  logic [5:0]  pi_code, pi_next, ecode, e_next, doff, doff_wv, etarget;
  logic        track, doff_we, cdr_run, vote_en;
  logic [9:0]  kp;
  logic [7:0]  ki;
  logic [15:0] lock_words;
  logic [12:0] integ;
  logic [4:0]  best_start;
  logic [15:0] train_words;
  logic [31:0] err_words, err_bits, words;
  logic [31:0] gen_word, chk_in;
  logic        chk_err;

  prbs_gen u_gen (.clk(wck), .srst_n(srst_gen_n), .sel31(sel31), .word(gen_word));

  assign chk_in = loopback ? gen_word : word;

  prbs_chk u_chk (.clk(wck), .srst_n(srst_chk_n), .sel31(sel31), .invert(invert), .clear(clear),
                  .word(chk_in), .err_word(chk_err), .err_words(err_words), .err_bits(err_bits),
                  .words(words));

  seq u_seq (.clk(wck), .rst_n(rst_w_n), .srst_n(srst_seq_n), .restart(restart), .word(chk_in), .chk_err(chk_err),
             .vote_words(vote_words), .dac_settle(dac_settle), .boost_settle(boost_settle),
             .eye_settle(eye_settle), .eye_count(eye_count), .data_words(data_words),
             .step_words(step_words), .offnull(offnull), .wait_set(wait_set),
             .to_trim(to_trim), .to_wait(to_wait), .to_scan(to_scan), .to_centre(to_centre),
             .track(track), .lock_words(lock_words), .doff_we(doff_we), .doff_wv(doff_wv),
             .etarget(etarget), .ecode(ecode), .e_next(e_next), .doff(doff), .cdr_run(cdr_run), .vote_en(vote_en),
             .trims(trims), .trim_we(trim_we), .trim_idx(trim_idx), .trim_val(trim_val),
             .boost(boost), .pi_code(pi_code), .pi_next(pi_next), .dac_code(dac_code), .iso(iso),
             .done(done), .cal_err(cal_err), .train_err(train_err), .state_o(state), .cause(cause),
             .best_set(best_set), .best_len(best_len), .target(target),
             .best_start(best_start), .train_words(train_words));

  regs u_regs (.clk(wck), .srst_n(srst_regs_n), .addr(reg_addr), .we(reg_we), .wdata(reg_wdata),
               .rdata(reg_rdata), .sel31(sel31), .invert(invert), .loopback(loopback),
               .restart(restart), .clear(clear), .vote_words(vote_words), .offnull(offnull),
               .eye_settle(eye_settle), .eye_count(eye_count), .dac_settle(dac_settle),
               .boost_settle(boost_settle), .data_words(data_words), .step_words(step_words),
               .wait_set(wait_set), .to_trim(to_trim), .to_wait(to_wait), .to_scan(to_scan),
               .to_centre(to_centre), .track(track), .kp(kp), .ki(ki), .lock_words(lock_words),
               .doff_we(doff_we), .doff_wv(doff_wv), .lock_err(lock_err), .doff(doff), .ecode(ecode),
               .integ(integ), .trim_we(trim_we), .trim_idx(trim_idx), .trim_val(trim_val),
               .trims(trims), .done(done), .cal_err(cal_err), .train_err(train_err),
               .state(state), .cause(cause), .best_set(best_set), .best_len(best_len),
               .target(target), .best_start(best_start), .err_words(err_words), .err_bits(err_bits),
               .words(words), .train_words(train_words), .boost(boost), .pi_code(pi_code),
               .dac_code(dac_code), .iso(iso));

  // the PI's lines: one bank on wck, with the code registers' asynchronous reset (wck stops in reset)
  pi_lines u_pil (.clk(wck), .rst_n(rst_w_n), .code_d(pi_next), .t(pi_t), .ni(pi_ni), .nq(pi_nq),
                  .ecode_d(e_next), .et(pe_t), .eni(pe_ni), .enq(pe_nq));

  // the tracking loop
  cdr u_cdr (.clk(wck), .rst_n(rst_w_n), .srst_n(srst_cdr_n), .run(cdr_run), .vote_en(vote_en), .word(word), .eword(eword), .ecode(ecode),
             .kp(kp), .ki(ki), .lock_words(lock_words), .etarget(etarget), .integ(integ),
             .lock_err(lock_err));
endmodule
