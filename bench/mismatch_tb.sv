// mismatch_tb: the offset trim of one mismatch sample, chosen by the RTL's own search (bench/mismatch.py).
// rx_logic (rtl/, unchanged, its registers at their reset values) runs from reset on a 2 GHz ck2g; on
// every falling edge of ck2g (the edge that launches d[7:0] in the lane, netlist/slice.sp) this bench
// writes d[7:0] from the two samplers' decisions at the codes rx_logic drives now (boost, dac_code):
//   d0 d2 d4 d6: the 180-degree sampler, d1 d3 d5 d7: the 0-degree sampler (netlist/slice.sp);
//   decision of sampler j = (viso[boost][dac_code] + g[boost] * n > thr[j]), n a fresh Gaussian draw of
//   the pad noise (sigma from the data file, 2 mV rms) for every decision (R3-3: the noise, not a tie
//   rule, settles the vote between two samplers whose thresholds differ).
// viso (the LA output with the input isolated), g (pad to LA output gain near the null) and thr (each
// sampler's threshold at its input) are the sample's transistor figures, from the data file
// +data=FILE, lines "kind a b value": 1 s c viso[s][c] (V), 2 s 0 g[s] (V/V), 3 j 0 thr[j] (V; j = 0
// the 0-degree sampler, 1 the 180-degree one), 4 0 0 noise sigma (V rms). +seed=N seeds the noise
// (xorshift64*, Box-Muller). It runs until the sequencer leaves the trim (STATUS state 4, wait for
// data), then reads TRIM[0..15] and STATUS through the register port and prints
//   "trim S CODE" (16 lines), "status HEX", "cal_err X", "cause X", "ck2g_cycles N",
//   "ones J ONES DECISIONS" (sampler j's decisions of the trim).
// A data file with a missing entry, a time-out of the trim (state 10) or no end within MAX_CYC ck2g
// cycles ends the run with $fatal (exit code non-zero).
`timescale 1ps/1ps

module mismatch_tb;
  localparam int MAX_CYC = 40000;      // 20 us of ck2g; the trim takes about 8400 cycles at reset values

  logic        ck2g = 1'b0;
  always #250 ck2g = ~ck2g;            // 2 GHz

  logic        rst_n = 1'b0;
  logic [7:0]  d = 8'h00;
  logic [5:0]  reg_addr = 6'h01;       // STATUS while the trim runs
  logic        reg_we = 1'b0;
  logic [31:0] reg_wdata = 32'd0;
  logic [31:0] reg_rdata;
  logic [3:0]  boost;
  logic [5:0]  dac_code;
  logic [15:0] pi_t;                   // the PI's lines: unused here (the trim does not move the PI)
  logic        pi_ni, pi_nq;
  // the edge samples e: tied to 0 (the edge path is not built in transistors or in this bench; tracking
  // stays off, CTRL.track at its reset value 0, and the trim reads no edge sample); the edge PI's lines
  // and lock_err: unused here
  logic [15:0] pe_t;
  logic        pe_ni, pe_nq, lock_err;
  logic        iso, wck, done, cal_err, train_err;
  logic [31:0] word;

  rx_logic dut (.ck2g(ck2g), .rst_n(rst_n), .d(d), .e(8'h00), .reg_addr(reg_addr), .reg_we(reg_we),
                .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .boost(boost), .pi_t(pi_t), .pi_ni(pi_ni),
                .pi_nq(pi_nq), .pe_t(pe_t), .pe_ni(pe_ni), .pe_nq(pe_nq), .dac_code(dac_code), .iso(iso),
                .wck(wck), .word(word), .done(done), .cal_err(cal_err), .train_err(train_err),
                .lock_err(lock_err));

  real viso [16][64];
  real g [16];
  real thr [2];
  real sigma;
  bit  have_v [16][64];
  bit  have_g [16];
  bit  have_t [2];
  bit  have_s;
  longint unsigned rng;
  longint ones [2];
  longint decs [2];
  bit     counting = 1'b1;       // decisions of the trim only

  // xorshift64*: a uniform in (0, 1)
  function automatic real urand();
    longint unsigned x;
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    x = rng * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;    // 2^53
  endfunction

  // one standard Gaussian draw (Box-Muller, one value a call)
  function automatic real gauss();
    real u1, u2;
    u1 = urand();
    u2 = urand();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic logic decide(input int j, input logic [3:0] s, input logic [5:0] c);
    real x;
    x = viso[s][c] + g[s] * sigma * gauss();
    if (counting) decs[j]++;
    if (x > thr[j]) begin
      if (counting) ones[j]++;
      return 1'b1;
    end
    return 1'b0;
  endfunction

  string path;
  int    fd, n, kind, a, b, seed, cyc;
  real   val;
  logic [3:0] state;

  initial begin
    if (!$value$plusargs("data=%s", path)) $fatal(1, "error: no +data=FILE");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "error: no +seed=N");
    rng = 64'h9E3779B97F4A7C15 ^ longint'(seed);
    for (int i = 0; i < 8; i++) void'(urand());
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "error: cannot open %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%d %d %d %e\n", kind, a, b, val);
      if (n != 4) begin
        if ($feof(fd)) break;
        $fatal(1, "error: unparsed line in %s", path);
      end
      case (kind)
        1: begin viso[a][b] = val; have_v[a][b] = 1'b1; end
        2: begin g[a] = val; have_g[a] = 1'b1; end
        3: begin thr[a] = val; have_t[a] = 1'b1; end
        4: begin sigma = val; have_s = 1'b1; end
        default: $fatal(1, "error: unknown kind %0d in %s", kind, path);
      endcase
    end
    $fclose(fd);
    for (int s = 0; s < 16; s++) begin
      if (!have_g[s]) $fatal(1, "error: no g for setting %0d", s);
      for (int c = 0; c < 64; c++)
        if (!have_v[s][c]) $fatal(1, "error: no viso for setting %0d code %0d", s, c);
    end
    if (!have_t[0] || !have_t[1] || !have_s) $fatal(1, "error: no thresholds or no noise sigma");
    ones[0] = 0; ones[1] = 0; decs[0] = 0; decs[1] = 0;

    // reset for 8 ck2g cycles, released away from the clock edges
    repeat (8) @(posedge ck2g);
    #100 rst_n = 1'b1;

    // the trim: decisions launched on every falling edge; stop when the sequencer leaves the trim
    cyc = 0;
    forever begin
      @(negedge ck2g);
      for (int k = 0; k < 8; k++)
        d[k] = decide((k % 2 == 1) ? 0 : 1, boost, dac_code);
      cyc++;
      #1 state = reg_rdata[7:4];
      if (state == 4'd4) begin
        // TRIM[15] reaches regs one word after the state changes: four more words, then read
        counting = 1'b0;
        repeat (16) begin
          @(negedge ck2g);
          for (int k = 0; k < 8; k++) d[k] = decide((k % 2 == 1) ? 0 : 1, boost, dac_code);
        end
        break;
      end
      if (state == 4'd10) $fatal(1, "error: the sequencer failed (state 10) in the trim, status %08h", reg_rdata);
      if (cyc >= MAX_CYC) $fatal(1, "error: the trim did not end within %0d ck2g cycles", MAX_CYC);
    end
    // registers: TRIM[0..15] and STATUS
    for (int s = 0; s < 16; s++) begin
      reg_addr = 6'h20 + 6'(s);
      #1 $display("trim %0d %0d", s, reg_rdata[5:0]);
    end
    reg_addr = 6'h01;
    #1;
    $display("status %08h", reg_rdata);
    $display("cal_err %0d", reg_rdata[1]);
    $display("cause %0d", reg_rdata[15:8]);
    $display("ck2g_cycles %0d", cyc);
    $display("ones 0 %0d %0d", ones[0], decs[0]);
    $display("ones 1 %0d %0d", ones[1], decs[1]);
    $finish;
  end
endmodule
