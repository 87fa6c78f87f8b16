// tb: the reset test of eurus-span's logic (rx_logic with every module of rtl/), for Icarus
// (iverilog -g2012, vvp). tests/reset/run.py builds and runs it: it passes the stimulus of
// tests/cases/reset.toml as plusargs and writes reset_flops.svh: the flip-flops of rx_logic (listed by
// yosys from rtl/ at each run) but the data registers the RTL deliberately leaves without reset (the
// case file's no_reset), each sampled by its hierarchical name.
//
// From the reset's assertion on, a sample is taken sample_delay_ps after every edge of ck2g and of
// wck (both rising and falling; the wck edges fall on ck2g's rising edges, so one sample serves
// both), through the release and run_wck_cycles word-clock cycles of training. Each sample checks
//  - every output of rx_logic (boost, the PI lines pi_t, pi_ni and pi_nq, the edge PI's lines pe_t,
//    pe_ni and pe_nq, dac_code, iso, wck, word, done, cal_err, train_err, lock_err),
//  - reg_rdata at each of the 64 register addresses, read through the register port (reg_addr set,
//    reg_rdata read 1 ps later; reg_we stays 0): 0 while the word domain is in reset,
//  - every flip-flop but the deliberately reset-free data registers, by hierarchical name: those
//    with an asynchronous reset or none from the assertion on, those with a synchronous reset from
//    their clock's first rising edge after the assertion (before it they hold whatever they held).
// Any bit that is x or z is a failure. Only sampled values count: Icarus is x-optimistic in `if`
// and `case` (an x condition takes the else branch), so a register that lost its reset may leave
// every output defined while it stays x itself.
// The bench prints the first 40 failures (name, time, value, the edges before the sample), then
// "unknown_outputs = N" (samples of a signal or an address with an x or z bit) and "checks = N"
// (signals and addresses sampled, summed over the samples), and "reset bench: end" last.
`timescale 1ps/1ps

module tb;
  // ---- stimulus, from the plusargs
  longint      period_ps, assert_ps, hold_ck2g, run_wck, sdly_ps;
  int unsigned seed;

  // ---- inputs of rx_logic, at these levels from time 0
  // ck2g: low at time 0, then toggles every half period: the lane's clock runs through the reset.
  logic        ck2g = 1'b0;
  // rst_n: high at time 0, falls at reset_assert_ps and rises reset_hold_ck2g cycles later. An event
  // simulator applies an asynchronous reset on the falling edge of rst_n; held low from time 0 there
  // would be no edge, and the wck domain's synchronisers (clocked by wck, which stops in reset) would
  // stay x, a fault of the bench and not of the logic.
  logic        rst_n = 1'b1;
  // d: a fresh random byte on every falling ck2g edge, as the slice's demultiplexers launch them, the
  // first at time 0: full-swing CMOS levels whatever the pads carry, never x, so any x inside is the
  // logic's own. Random bytes toggle every word, so the training runs past the trim into the scan.
  logic [7:0]  d = 8'h00;
  // e: the edge samples, captured with d; a fresh random byte on the same falling edges from the same
  // seeded generator (drawn after d's byte on each edge), for the same reason. The training runs with
  // CTRL.track at its reset value 0, so the loop stays open, but e's path (capture, deser, cdr's phase
  // detector) is clocked and sampled all the same.
  logic [7:0]  e = 8'h00;
  // reg_addr: 0 (ID) between the samples' sweeps of the 64 addresses.
  logic [5:0]  reg_addr = 6'd0;
  // reg_we: 0 throughout (and reg_wdata 0): the reset values train the lane with no register write
  // (docs/reference.md, "Registers"), and a write would put the bench's own values into the registers.
  logic        reg_we = 1'b0;
  logic [31:0] reg_wdata = 32'd0;

  logic [31:0] reg_rdata, word;
  logic [3:0]  boost;
  logic [5:0]  dac_code;
  logic [15:0] pi_t, pe_t;
  logic        pi_ni, pi_nq, pe_ni, pe_nq;
  logic        iso, wck, done, cal_err, train_err, lock_err;

  rx_logic dut (.ck2g(ck2g), .rst_n(rst_n), .d(d), .e(e), .reg_addr(reg_addr), .reg_we(reg_we),
                .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .boost(boost), .pi_t(pi_t), .pi_ni(pi_ni),
                .pi_nq(pi_nq), .pe_t(pe_t), .pe_ni(pe_ni), .pe_nq(pe_nq), .dac_code(dac_code), .iso(iso),
                .wck(wck), .word(word), .done(done), .cal_err(cal_err), .train_err(train_err),
                .lock_err(lock_err));

  // ---- checks
  localparam int MAXW = 256;              // widest signal sampled (run.py checks the flops' widths)
  localparam int PRINT_MAX = 40;
  longint n_checks = 0, n_unknown = 0, n_unknown_bits = 0, n_samples = 0;
  bit     armed = 1'b0, busy = 1'b0, bench_err = 1'b0;   // busy: a sample is being taken
  int     edge_mask = 0, pend_mask = 0;
  longint n_edges [4];
  string  edge_name [4];
  initial begin
    edge_name[0] = "ck2g rise"; edge_name[1] = "ck2g fall"; edge_name[2] = "wck rise"; edge_name[3] = "wck fall";
    for (int k = 0; k < 4; k++) n_edges[k] = 0;
  end

  function automatic string edges_of(input int m);
    string s;
    s = "";
    for (int k = 0; k < 4; k++)
      if ((m >> k) & 1) begin
        if (s.len() == 0) s = edge_name[k];
        else s = {s, ", ", edge_name[k]};
      end
    return s;
  endfunction

  // a sampled value with an x or z bit: count it, print the first PRINT_MAX
  function automatic void unknown(input string name, input int w, input logic [MAXW-1:0] v);
    int    nb = 0;
    string bits = "";
    for (int i = w - 1; i >= 0; i--) begin
      if (v[i] === 1'bx || v[i] === 1'bz) nb++;
      bits = {bits, (v[i] === 1'bx) ? "x" : (v[i] === 1'bz) ? "z" : (v[i] === 1'b1) ? "1" : "0"};
    end
    n_unknown++;
    n_unknown_bits += nb;
    if (n_unknown <= PRINT_MAX)
      $display("UNKNOWN %s at %0d ps (%0d ps after %s): %0d of %0d bits x/z, %0d'b%s", name, $time,
               sdly_ps, edges_of(edge_mask), nb, w, w, bits);
  endfunction

  // the reduction xor of a vector is x when any bit is x or z: one test a signal, the name only on failure
`define CHK(NAME, EXPR) begin n_checks++; if ((^(EXPR)) === 1'bx) unknown(NAME, $bits(EXPR), EXPR); end

  function automatic void width_error(input string name, input int icarus_w, input int yosys_w);
    $display("error: %s is %0d bits in the simulation and %0d in yosys's flip-flop list", name, icarus_w,
             yosys_w);
    bench_err = 1'b1;
  endfunction

  // a clock's first rising edge after the assertion has come: its synchronous flip-flops are defined
  bit defined_ck2g = 1'b0, defined_wck = 1'b0;

  // the flip-flops sampled: sample_flops(), check_flop_widths(), SAMPLED_FLOPS (their count)
`include "reset_flops.svh"

  task automatic sample_all();
    n_samples++;
    `CHK("boost", boost)
    `CHK("pi_t", pi_t)
    `CHK("pi_ni", pi_ni)
    `CHK("pi_nq", pi_nq)
    `CHK("pe_t", pe_t)
    `CHK("pe_ni", pe_ni)
    `CHK("pe_nq", pe_nq)
    `CHK("dac_code", dac_code)
    `CHK("iso", iso)
    `CHK("wck", wck)
    `CHK("word", word)
    `CHK("done", done)
    `CHK("cal_err", cal_err)
    `CHK("train_err", train_err)
    `CHK("lock_err", lock_err)
    sample_flops();
    for (int a = 0; a < 64; a++) begin
      reg_addr = 6'(a);
      #1;
      `CHK($sformatf("reg_rdata at 0x%02x", a), reg_rdata)
    end
    reg_addr = 6'd0;
  endtask

  // every edge after the assertion asks for a sample; edges at one time (ck2g's rise and wck's
  // edge) share it, and an edge while a sample is being taken is a fault of the bench's timing
  event   kick;
  longint t_kick = -1;
  function automatic void note_edge(input int k);
    if (!armed) return;
    n_edges[k]++;
    if (k == 0) defined_ck2g = 1'b1;
    if (k == 2) defined_wck = 1'b1;
    if (busy || (pend_mask != 0 && $time != t_kick)) begin
      $display("error: %s at %0d ps came while a sample was pending or being taken", edge_name[k], $time);
      bench_err = 1'b1;
    end
    if (pend_mask == 0) begin
      t_kick = $time;
      -> kick;
    end
    pend_mask |= 1 << k;
  endfunction
  always @(posedge ck2g) note_edge(0);
  always @(negedge ck2g) note_edge(1);
  always @(posedge wck)  note_edge(2);
  always @(negedge wck)  note_edge(3);

  initial forever begin
    @(kick);
    #(sdly_ps);
    busy = 1'b1;
    edge_mask = pend_mask;
    pend_mask = 0;
    sample_all();
    busy = 1'b0;
  end

  // ---- the bench's random bytes (xorshift32)
  int unsigned rng;
  function automatic logic [7:0] rnd8();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng[7:0];
  endfunction

  function automatic void need(input bit got, input string what);
    if (!got) begin
      $display("error: plusarg +%s= missing", what);
      $finish;
    end
  endfunction

  longint t_rel, wck_rises;
  initial begin
    need($value$plusargs("ck2g_period_ps=%d", period_ps), "ck2g_period_ps");
    need($value$plusargs("reset_assert_ps=%d", assert_ps), "reset_assert_ps");
    need($value$plusargs("reset_hold_ck2g=%d", hold_ck2g), "reset_hold_ck2g");
    need($value$plusargs("run_wck_cycles=%d", run_wck), "run_wck_cycles");
    need($value$plusargs("sample_delay_ps=%d", sdly_ps), "sample_delay_ps");
    need($value$plusargs("seed=%d", seed), "seed");
    // a sample and its sweep of the addresses (64 ps) must end before the next edge
    if (period_ps % 2 != 0 || sdly_ps < 1 || sdly_ps + 70 >= period_ps / 2 || assert_ps < 1 ||
        assert_ps >= period_ps / 2 || hold_ck2g < 1 || run_wck < 1 || seed == 0) begin
      $display("error: stimulus out of range (period %0d, assert %0d, hold %0d, run %0d, delay %0d, seed %0d)",
               period_ps, assert_ps, hold_ck2g, run_wck, sdly_ps, seed);
      $finish;
    end
    check_flop_widths();
    if (bench_err) $finish;
    rng = seed;
    d = rnd8();
    e = rnd8();
    $display("reset bench: ck2g %0d ps; rst_n falls at %0d ps, rises %0d ck2g cycles later; %0d wck cycles after; a sample %0d ps after each ck2g and wck edge; seed %0d",
             period_ps, assert_ps, hold_ck2g, run_wck, sdly_ps, seed);
    fork
      forever #(period_ps / 2) ck2g = ~ck2g;
      forever begin @(negedge ck2g); d = rnd8(); e = rnd8(); end
      begin
        #(assert_ps);
        armed = 1'b1;
        rst_n = 1'b0;
        // the release comes reset_assert_ps after a ck2g edge, between two edges as an asynchronous
        // pin's may; rx_logic synchronises it
        #(hold_ck2g * period_ps);
        rst_n = 1'b1;
        t_rel = $time;
        wck_rises = 0;
        // the run ends after run_wck rising wck edges, or fails if wck stops
        fork
          repeat (run_wck) begin @(posedge wck); wck_rises++; end
          #((run_wck + 8) * 4 * period_ps);
        join_any
        if (wck_rises < run_wck) begin
          $display("error: wck rose %0d times in %0d ps after the release (%0d expected)", wck_rises,
                   $time - t_rel, run_wck);
          $finish;
        end
        // the last edge's sample
        #(period_ps / 2 - 1);
      end
    join_any
    armed = 1'b0;
    if (bench_err) $finish;
    begin
      logic [31:0] st, tw;
      reg_addr = 6'h01; #1 st = reg_rdata;
      reg_addr = 6'h15; #1 tw = reg_rdata;
      reg_addr = 6'h00;
      $display("reset bench: at the end STATUS 0x%08x (state %0d), TRAIN_WORDS %0d", st, st[7:4], tw);
    end
    $display("samples = %0d", n_samples);
    $display("edges_ck2g = %0d", n_edges[0] + n_edges[1]);
    $display("edges_wck = %0d", n_edges[2] + n_edges[3]);
    $display("flops_sampled = %0d", SAMPLED_FLOPS);
    $display("unknown_bits = %0d", n_unknown_bits);
    $display("unknown_outputs = %0d", n_unknown);
    $display("checks = %0d", n_checks);
    $display("reset bench: end");
    $finish;
  end
endmodule
