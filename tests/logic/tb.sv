// tb: the self-checking testbench of eurus-span's logic (rtl/rx_logic.sv and its submodules).
// Built with Verilator --binary --timing by tests/logic/run.sh. Deterministic: all randomness comes
// from the bench's own xorshift32 generator with a fixed seed for each case. The cases' seeds and the
// settings each case changes (channel tables, far end, time-outs written) are the case table,
// tests/cases/logic_cases.txt, read at the start (+cases=FILE); the procedure and the checks are here.
//
// The analog lane is a BEHAVIOURAL STAND-IN here (not the real-number model in model/): every ck2g
// cycle it turns the sequencer's boost, dac_code and iso and the PI code that the 18 PI lines carry
// (pi_lane: pi_t, pi_ni, pi_nq decoded back as the lane's PI does, by the architecture's pi row) into
// d[7:0] (d[0] the earliest bit), launched on the falling edge of ck2g as the slice's demultiplexers
// launch them:
//  - data: the far end's PRBS7 or PRBS31 (the bench's own generator), or stuck at 0 or 1, optionally
//    inverted (swapped pads), optionally with single bits flipped (injected errors), optionally with
//    each byte's bit order reversed (DR10). Stuck data holds its value at every code. A bit is right only if pi_lane mod 32 lies inside the
//    eye window of the current boost setting (a ring: a window may wrap 31 -> 0) and dac_code is
//    within 4 codes of that setting's null; else it is flipped with probability 0.3. Soft edges
//    (optional): the code on each side of a window errs with probability 1/1024 a bit. One-sided soft
//    edges (optional, when soft edges are off): only the code left of a window (soft_lo) or only the
//    code right of it (soft_hi) errs with probability 1/(soft_mask + 1) a bit (soft_mask 2^k - 1),
//    the other side's code
//    with 0.3 (an eye whose edge reaches further on one side). PI codes 32..63 sample one bit later
//    (the other sampler: latency only).
//  - idle: each decision is 1 when (dac_code - null[boost]) plus the sampler's own offset (+2 codes
//    for the 180-degree sampler, d even; -2 codes for the 0-degree one, d odd) plus Gaussian-like
//    noise of 2 codes rms (sum of four uniforms) is above 0: a higher code gives more ones. Noise and
//    mismatch together then toggle the idle over about +-8 codes round the null, short of the
//    20-code off-null step (R3-4 puts noise plus mismatch at about 15-20 codes at setting 10).
//  - iso = 1 with the isolation working: the samplers see idle whatever the far end sends; with it
//    broken, they see the far end (data during the trim window, DR1).
//  - the far end may idle until a given time after reset, then send data.
//  - the lane may answer code changes late (lag_cyc ck2g cycles).
// Each case counts its checks; a failed check prints FAIL with the case name. The bench prints
// "failures = N" and "checks = N" at the end.
`timescale 1ps/1ps

module tb;
  // ---------------------------------------------------------------------------------------------
  // clocks, DUT
  logic        ck2g = 1'b0;
  always #250 ck2g = ~ck2g;                      // 2 GHz

  logic        rst_n = 1'b0;
  logic [7:0]  d = 8'h00;
  logic [5:0]  reg_addr = 6'd0;
  logic        reg_we = 1'b0;
  logic [31:0] reg_wdata = 32'd0;
  logic [31:0] reg_rdata;
  logic [3:0]  boost;
  logic [5:0]  dac_code;
  logic [15:0] pi_t;
  logic        pi_ni, pi_nq;
  logic        iso, wck, done, cal_err, train_err, lock_err;
  logic [31:0] word;
  logic [7:0]  e = 8'h00;          // the edge samples: 0 but in the timed stand-in's cases
  logic [15:0] pe_t;
  logic        pe_ni, pe_nq;

  rx_logic dut (.ck2g(ck2g), .rst_n(rst_n), .d(d), .e(e), .reg_addr(reg_addr), .reg_we(reg_we),
                .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .boost(boost), .pi_t(pi_t), .pi_ni(pi_ni),
                .pi_nq(pi_nq), .pe_t(pe_t), .pe_ni(pe_ni), .pe_nq(pe_nq), .dac_code(dac_code), .iso(iso),
                .wck(wck), .word(word), .done(done), .cal_err(cal_err), .train_err(train_err),
                .lock_err(lock_err));

  // ---------------------------------------------------------------------------------------------
  // the PI lines (the architecture's pi row), written here from that row and not from rtl/:
  // code c = {q, k}: t_j = (j < k) ^ q[0], ni = q[1] ^ q[0], nq = q[1]; {nq, ni, t} as one vector
  function automatic logic [17:0] lines_of(input logic [5:0] c);
    logic [15:0] t;
    for (int j = 0; j < 16; j++) t[j] = (j < int'(c[3:0])) ^ c[4];
    return {c[5], c[5] ^ c[4], t};
  endfunction
  // the inverse, as the lane's PI reads the lines: q[1] = nq, q[0] = ni ^ nq, k = the units with
  // t_j ^ q[0] = 1; valid only when those are units 0..k-1, k <= 15 (a thermometer), no line x or z
  function automatic logic [5:0] code_of(input logic [17:0] l, output bit valid);
    logic [15:0] u;
    logic        q1, q0;
    int          k;
    q1 = l[17]; q0 = l[16] ^ l[17];
    u = l[15:0] ^ {16{q0}};
    k = 0;
    for (int j = 0; j < 16; j++) k += int'(u[j] === 1'b1);
    valid = !$isunknown(l) && k < 16 && (u == 16'((32'd1 << k) - 32'd1));
    return {q1, q0, 4'(k)};
  endfunction
  logic [17:0] pi_lines;
  logic [5:0]  pi_lane;            // the code the lines carry, the stand-in's PI code
  bit          pi_lane_ok;
  assign pi_lines = {pi_nq, pi_ni, pi_t};
  always_comb pi_lane = code_of(pi_lines, pi_lane_ok);
  logic [17:0] pe_lines;           // the edge PI's lines, by the same law
  logic [5:0]  pe_lane;
  bit          pe_lane_ok;
  assign pe_lines = {pe_nq, pe_ni, pe_t};
  always_comb pe_lane = code_of(pe_lines, pe_lane_ok);

  // register addresses (docs/reference.md, "Registers")
  localparam logic [5:0] A_ID = 6'h00, A_STATUS = 6'h01, A_CTRL = 6'h02, A_VOTE = 6'h03,
    A_OFFNULL = 6'h04, A_EYE_SETTLE = 6'h05, A_EYE_COUNT = 6'h06, A_DAC_SETTLE = 6'h07,
    A_BOOST_SETTLE = 6'h08, A_DATA_WORDS = 6'h09, A_STEP_WORDS = 6'h0A, A_WAIT_SET = 6'h0B,
    A_TO_TRIM = 6'h0C, A_TO_WAIT = 6'h0D, A_TO_SCAN = 6'h0E, A_TO_CENTRE = 6'h0F,
    A_RESULT = 6'h10, A_TRAINED_RUN = 6'h11, A_ERR_WORDS = 6'h12, A_ERR_BITS = 6'h13, A_WORDS = 6'h14,
    A_TRAIN_WORDS = 6'h15, A_CODES = 6'h16, A_KP = 6'h17, A_KI = 6'h18, A_DOFF = 6'h19, A_LOCK = 6'h1A,
    A_FREQ = 6'h1B, A_TRIM = 6'h20;

  // ---------------------------------------------------------------------------------------------
  // checks
  int    n_checks = 0, n_fail = 0, c_checks = 0, c_fail = 0;
  string cname = "none";

  function automatic void check(input bit ok, input string what);
    n_checks++; c_checks++;
    if (!ok) begin
      n_fail++; c_fail++;
      $display("FAIL [%s] %s", cname, what);
    end
  endfunction

  function automatic void case_begin(input string name);
    cname = name; c_checks = 0; c_fail = 0;
  endfunction

  function automatic void case_end();
    $display("case %-34s checks %4d  failures %3d", cname, c_checks, c_fail);
  endfunction

  // ---------------------------------------------------------------------------------------------
  // the case table (tests/cases/logic_cases.txt, its header gives the form), parsed once at the start.
  // A key a case asks for and the table lacks, or a row or key no case reads, stops the bench: the
  // table and the cases must agree. A class, so that Verilator calls the readers: it inlines a
  // module's functions at every call, which here would double the build's time.
  class case_table;
    string  path;
    longint n [string];        // "ROW KEY" a number, "ROW KEY#i" element i of a list
    int     len [string];      // "ROW KEY": how many numbers
    bit     used [string];     // "ROW KEY" and "ROW ": read by a case

    function void error(input string msg);
      $display("error: %s: %s", path, msg);
      $fatal(1, "the case table");
    endfunction

    function longint parse(input string v, input string what);
      longint x;
      int     i, nd, dg;
      bit     neg, hex;
      x = 0; i = 0; nd = 0; neg = 1'b0; hex = 1'b0;
      if (v.len() > 0 && v.getc(0) == 8'h2D) begin neg = 1'b1; i = 1; end
      if (v.len() > i + 1 && v.getc(i) == 8'h30 && (v.getc(i + 1) == 8'h78 || v.getc(i + 1) == 8'h58)) begin
        hex = 1'b1; i += 2;
      end
      for (; i < v.len(); i++) begin
        byte c;
        c = v.getc(i);
        if (c >= 8'h30 && c <= 8'h39)              dg = int'(c) - 8'h30;
        else if (hex && c >= 8'h61 && c <= 8'h66)  dg = int'(c) - 8'h61 + 10;
        else if (hex && c >= 8'h41 && c <= 8'h46)  dg = int'(c) - 8'h41 + 10;
        else begin error({what, ": not a number: ", v}); dg = 0; end
        x = x * (hex ? 16 : 10) + longint'(dg);
        nd++;
      end
      if (nd == 0) error({what, ": not a number: ", v});
      return neg ? -x : x;
    endfunction

    // one KEY=VALUE word of a row: a number, or a comma-separated list of numbers
    function void word(input string row, input string tok);
      string key, v, k;
      int    eq, a, m;
      eq = -1;
      for (int j = 0; j < tok.len(); j++) if (eq < 0 && tok.getc(j) == 8'h3D) eq = j;
      if (eq < 1 || eq == tok.len() - 1) error({"row ", row, ": not KEY=VALUE: ", tok});
      key = tok.substr(0, eq - 1);
      v   = tok.substr(eq + 1, tok.len() - 1);
      k   = {row, " ", key};
      if (used.exists(k)) error({"row ", row, ": ", key, " twice"});
      used[k] = 1'b0;
      a = 0; m = 0;
      for (int i = 0; i <= v.len(); i++)
        if (i == v.len() || v.getc(i) == 8'h2C) begin
          n[$sformatf("%s#%0d", k, m)] = parse(v.substr(a, i - 1), k);
          m++;
          a = i + 1;
        end
      len[k] = m;
      n[k] = n[{k, "#0"}];
    endfunction

    function void load();
      string line, row, tok;
      int    fd, a, w;
      if (!$value$plusargs("cases=%s", path)) begin
        path = "(none)";
        error("no +cases=FILE given");
      end
      fd = $fopen(path, "r");
      if (fd == 0) error("cannot open it");
      while ($fgets(line, fd) > 0) begin
        row = ""; w = 0; a = -1;
        for (int i = 0; i <= line.len(); i++) begin
          bit blank;
          blank = (i == line.len()) || line.getc(i) == 8'h20 || line.getc(i) == 8'h09 ||
                  line.getc(i) == 8'h0A || line.getc(i) == 8'h0D;
          if (!blank && a < 0) a = i;
          else if (blank && a >= 0) begin
            tok = line.substr(a, i - 1);
            a = -1;
            if (w == 0) begin
              if (tok.getc(0) == 8'h23) break;               // a comment line
              row = tok;
              if (used.exists({row, " "})) error({"row ", row, " twice"});
              used[{row, " "}] = 1'b0;
            end else word(row, tok);
            w++;
          end
        end
      end
      $fclose(fd);
    endfunction

    function void mark(input string row, input string key, input int want);
      string k;
      k = {row, " ", key};
      if (!len.exists(k)) error({"row ", row, " has no ", key, "="});
      if (len[k] != want) error($sformatf("row %s: %s has %0d numbers, not %0d", row, key, len[k], want));
      used[k] = 1'b1;
      used[{row, " "}] = 1'b1;
    endfunction

    function longint num(input string row, input string key);
      mark(row, key, 1);
      return n[{row, " ", key}];
    endfunction

    // element i of a list of 16 numbers (one a boost setting)
    function int elem(input string row, input string key, input int i);
      mark(row, key, 16);
      return int'(n[$sformatf("%s %s#%0d", row, key, i)]);
    endfunction

    // every row and key read by some case
    function void all_read();
      foreach (used[k]) if (!used[k]) error({"no case reads ", k});
    endfunction
  endclass

  case_table cases = new;
  int        def_eye_w [16], def_null_q [16];  // the default channel (row `default`)

  function automatic void cases_load();
    cases.load();
    for (int s = 0; s < 16; s++) begin
      def_eye_w[s]  = cases.elem("default", "eye_w", s);
      def_null_q[s] = cases.elem("default", "null_q", s);
    end
  endfunction

  // ---------------------------------------------------------------------------------------------
  // the bench's random numbers (xorshift32, fixed seed for each case)
  int unsigned rng = 32'h1234_5678;
  function automatic int unsigned rnd();
    rng = rng ^ (rng << 13);
    rng = rng ^ (rng >> 17);
    rng = rng ^ (rng << 5);
    return rng;
  endfunction
  // Gaussian-like noise, 1/256 code units, sigma_q rms: sum of four uniforms
  function automatic int gnoise(input int sigma_q);
    longint s;
    s = 0;
    for (int i = 0; i < 4; i++) s += longint'(rnd() & 32'hFFFF);
    s -= 131072;
    return int'((s * sigma_q) / 37837);
  endfunction

  // ---------------------------------------------------------------------------------------------
  // the bench's own PRBS reference (independent of rtl/prbs_gen.sv): Fibonacci, output the oldest bit
  // PRBS7: x[n] = x[n-7] ^ x[n-6]; PRBS31: x[n] = x[n-31] ^ x[n-28]
  function automatic bit ref_next(inout logic [30:0] st, input bit p31);
    bit o, nb;
    if (p31) begin
      o  = st[30];
      nb = st[30] ^ st[27];
      st = {st[29:0], nb};
    end else begin
      o  = st[6];
      nb = st[6] ^ st[5];
      st = {st[30:7], st[5:0], nb};
    end
    return o;
  endfunction

  // ---------------------------------------------------------------------------------------------
  // the stand-in's configuration
  typedef enum int {SRC_IDLE, SRC_PRBS, SRC_STUCK0, SRC_STUCK1} src_t;
  src_t        src;
  bit          p31_tx;           // far end sends PRBS31
  bit          inv_tx;           // inverted (swapped pads)
  bit          rev_order;        // each byte's bit order reversed (d[7-j] carries bit j)
  bit          raw;              // d = the far end's bits exactly (no iso, eye or DAC)
  bit          iso_works;
  longint      data_from_ps;     // far end idle before this time after reset release
  longint      stuck_after_ps;   // > 0: data becomes stuck at 0 this long after iso falls
  int          null_q [16];      // null of each setting, 1/256 code
  int          soff_q;           // sampler offsets +- soff_q
  int          sigma_q;          // idle noise rms
  int          eye_lo [16];      // eye window of each setting: codes eye_lo .. eye_lo + eye_w - 1 mod 32
  int          eye_w  [16];
  bit          soft_edge;
  bit          soft_lo, soft_hi; // one-sided soft edges (used when soft_edge = 0)
  int unsigned soft_mask;        // their error probability a bit: 1 / (soft_mask + 1)
  int          inj_left;         // injected errors still to send
  int          inj_gap;          // bits between injected errors
  int          inj_cnt;
  bit          inj_on;

  logic [30:0] tx_st;
  bit          prev_bit;
  longint      t_rel;            // reset release time
  longint      t_iso_fall;
  bit          iso_fell;

  // per-case observations
  int          toggle_words_near_null, words_near_null;

  // ---- the timed stand-in (the tracking cases): decisions from sampling instants on a time axis.
  // The far end's bit n spans [T(n), T(n + 1)), T(n) = fe_ph + n fe_ui + j(n): fe_ui = t_ui (1 - ppm
  // 1e-6) (a positive offset: the far end faster), j(n) the transition's own jitter, Gaussian-like,
  // jit_fs rms, a function of n and the case's seed (the bench's own generator), so both samplers see the
  // same transition. The receiver's clocks follow its PI (its ck2g is the PI's clock divided), so its
  // decision k is taken at k t_ui + c t_ui / 32, c the code the lines carry, unwrapped (a step on the
  // lines adds +-1; the 63 -> 0 crossing +1): the data sampler at the data code, the edge sampler at the
  // edge code. A data decision within `closure` of a transition (half of the 32 - eye_w codes of the
  // boost setting) errs with probability 0.3, and a DAC code more than 4 codes off its null makes it
  // err as in the code-window stand-in; an edge decision is the far end's bit at its instant.
  bit          timed;
  real         t_ui;             // ps
  real         fe_ui, fe_ph;     // ps
  int          jit_fs;           // transition jitter rms, fs
  int unsigned jit_seed;
  longint      kr;               // the receiver's decision count
  longint      dl_unw, el_unw;   // the data and edge codes as the lane sees them, unwrapped
  logic [5:0]  dl_prev, el_prev;
  bit          fe_buf [256];     // far-end bit n at n % 256, for n = fe_next - 256 .. fe_next - 1
  longint      fe_next;
  logic [30:0] fe_st;
  bit          perr_on;          // the data decisions' phase error is recorded
  real         perr_min, perr_max;
  int          wrap_e_up, wrap_e_dn;   // crossings of the edge code 63 -> 0 and 0 -> 63 (lane side)

  function automatic bit fe_bit(input longint n);
    while (fe_next <= n) begin
      fe_buf[int'(fe_next % 256)] = ref_next(fe_st, p31_tx);
      fe_next++;
    end
    return fe_buf[int'(n % 256)];
  endfunction

  function automatic real fe_jit(input longint n);
    int unsigned h;
    longint sum;
    h = jit_seed ^ (32'(n) * 32'h9E37_79B9);
    if (h == 0) h = 32'h1;
    sum = 0;
    for (int i = 0; i < 4; i++) begin
      h = h ^ (h << 13); h = h ^ (h >> 17); h = h ^ (h << 5);
      sum += longint'(h & 32'hFFFF);
    end
    sum -= 131072;
    return real'(sum) * real'(jit_fs) / 37837.0 / 1000.0;
  endfunction

  function automatic real fe_t(input longint n);
    return fe_ph + real'(n) * fe_ui + fe_jit(n);
  endfunction

  // the far end's bit at receiver time t (ps); perr: t against that bit's centre (no jitter), ps
  function automatic bit fe_sample(input real t, input real closure, output real perr);
    longint n;
    real t0, t1, dd;
    n  = longint'($floor((t - fe_ph) / fe_ui));
    t0 = fe_t(n);
    if (t < t0) begin n--; t1 = t0; t0 = fe_t(n); end
    else begin
      t1 = fe_t(n + 1);
      if (t >= t1) begin n++; t0 = t1; t1 = fe_t(n + 1); end
    end
    perr = t - (fe_ph + (real'(n) + 0.5) * fe_ui);
    dd = (t - t0 < t1 - t) ? t - t0 : t1 - t;
    if (dd < closure && (rnd() % 10) < 3) return ~fe_bit(n);
    return fe_bit(n);
  endfunction

  function automatic void timed_on(input int ppm, input real phase_ps, input int jitter_fs);
    timed = 1'b1;
    t_ui = 62.5;
    fe_ui = t_ui * (1.0 - real'(ppm) * 1.0e-6);
    fe_ph = -8000.0 * t_ui + phase_ps;     // n stays positive over the longest case at 1500 ppm
    jit_fs = jitter_fs;
    jit_seed = rng ^ 32'h0BAD_5EED;
    kr = 0; dl_unw = 0; el_unw = 0; dl_prev = 6'd0; el_prev = 6'd0;
    fe_next = 0;
    fe_st = tx_st;
    perr_on = 1'b0; perr_min = 1.0e9; perr_max = -1.0e9;
    wrap_e_up = 0; wrap_e_dn = 0;
  endfunction

  function automatic bit in_eye(input int s, input int c, output bit soft_b, output int unsigned smask);
    int off;
    soft_b = 1'b0; smask = 1023;
    if (eye_w[s] <= 0) return 1'b0;
    off = (c - eye_lo[s] + 64) % 32;
    if (off < eye_w[s]) return 1'b1;
    if (eye_w[s] < 31) begin
      if (soft_edge && (off == eye_w[s] || off == 31)) soft_b = 1'b1;
      else if ((soft_hi && off == eye_w[s]) || (soft_lo && off == 31)) begin
        soft_b = 1'b1; smask = soft_mask;
      end
    end
    return 1'b0;
  endfunction

  // a code's error probability a bit in the stand-in, in millionths (DAC on its null): 0 inside the
  // window, 977 or 1e6 / (soft_mask + 1) on a soft edge, 300000 elsewhere
  function automatic int err_ppm(input int s, input int c);
    bit soft_b;
    int unsigned smask;
    if (in_eye(s, c, soft_b, smask)) return 0;
    if (soft_b) return int'(1_000_000 / (smask + 1));
    return 300_000;
  endfunction

  // one decision of the stand-in: j = position 0..7 in the byte (even = 180-degree sampler)
  function automatic bit lane_bit(input int j);
    bit sees_data, b, soft_b, ok;
    int unsigned smask;
    int x;
    bit stuck_now;
    sees_data = (src != SRC_IDLE) && (($time - t_rel) >= data_from_ps);
    stuck_now = (stuck_after_ps > 0) && iso_fell && (($time - t_iso_fall) >= stuck_after_ps);
    if (raw) begin
      b = ref_next(tx_st, p31_tx);
      return b ^ inv_tx;
    end
    if (iso_l && iso_works) sees_data = 1'b0;
    if (sees_data && timed) begin
      real pe;
      b  = fe_sample(real'(kr) * t_ui + real'(dl_unw) * t_ui / 32.0,
                     real'(32 - eye_w[boost_l]) * t_ui / 64.0, pe);
      if (perr_on) begin
        if (pe < perr_min) perr_min = pe;
        if (pe > perr_max) perr_max = pe;
      end
      x  = int'(dac_l) * 256 - null_q[boost_l];
      if ((x > 4 * 256 || x < -4 * 256) && (rnd() % 10) < 3) b = ~b;
      return b ^ inv_tx;
    end
    if (sees_data) begin
      b = ref_next(tx_st, p31_tx);
      // stuck data: the decisions hold one value whatever the PI and DAC codes
      if (src == SRC_STUCK0 || stuck_now) return inv_tx;
      if (src == SRC_STUCK1) return ~inv_tx;
      // PI codes 32..63: the other sampler, one bit later
      if (pi_l >= 6'd32) begin
        bit t;
        t = b; b = prev_bit; prev_bit = t;
      end else prev_bit = b;
      b = b ^ inv_tx;
      ok = in_eye(int'(boost_l), int'(pi_l) % 32, soft_b, smask);
      x  = int'(dac_l) * 256 - null_q[boost_l];
      if (x > 4 * 256 || x < -4 * 256) begin ok = 1'b0; soft_b = 1'b0; end
      // a soft edge's code errs only with its own small probability (not 0.3 as well)
      if (!ok && !soft_b && (rnd() % 10) < 3) b = ~b;
      else if (soft_b && (rnd() & smask) == 0) b = ~b;
      if (inj_on && inj_left > 0) begin
        inj_cnt++;
        if (inj_cnt >= inj_gap) begin
          inj_cnt = 0; inj_left--; b = ~b;
        end
      end
      return b;
    end
    // idle: the DAC against the null, the sampler's offset, noise
    x = int'(dac_l) * 256 - null_q[boost_l] + ((j % 2 == 0) ? soff_q : -soff_q) + gnoise(sigma_q);
    // the far end keeps its pattern running while unseen
    if (src == SRC_PRBS) void'(ref_next(tx_st, p31_tx));
    return x > 0;
  endfunction

  // the codes as the lane sees them: lag_cyc ck2g cycles (0.5 ns each) after the sequencer set them
  int          lag_cyc;
  logic [3:0]  boost_l, boost_h [8];
  logic [5:0]  pi_l, dac_l, pi_h [8], dac_h [8], pe_l, pe_h [8];
  logic        iso_l, iso_h [8];
  always @(negedge ck2g) begin
    logic [7:0] v, ev;
    for (int i = 7; i > 0; i--) begin
      boost_h[i] = boost_h[i - 1]; pi_h[i] = pi_h[i - 1]; dac_h[i] = dac_h[i - 1]; iso_h[i] = iso_h[i - 1];
      pe_h[i] = pe_h[i - 1];
    end
    boost_h[0] = boost; pi_h[0] = pi_lane; dac_h[0] = dac_code; iso_h[0] = iso; pe_h[0] = pe_lane;
    boost_l = boost_h[lag_cyc]; pi_l = pi_h[lag_cyc]; dac_l = dac_h[lag_cyc]; iso_l = iso_h[lag_cyc];
    pe_l = pe_h[lag_cyc];
    ev = 8'h00;
    if (rst_n) begin
      if (timed) begin
        // the lane's codes unwrapped: each moves one step at most between two ck2g cycles
        dl_unw += longint'($signed(6'(pi_l - dl_prev)));
        el_unw += longint'($signed(6'(pe_l - el_prev)));
        if (el_prev == 6'd63 && pe_l == 6'd0) wrap_e_up++;
        if (el_prev == 6'd0 && pe_l == 6'd63) wrap_e_dn++;
        dl_prev = pi_l; el_prev = pe_l;
      end
      for (int j = 0; j < 8; j++) begin
        v[j] = lane_bit(j);
        if (timed) begin
          real pe;
          bit sees;
          sees = (src != SRC_IDLE) && (($time - t_rel) >= data_from_ps) && !(iso_l && iso_works);
          if (sees) ev[j] = fe_sample(real'(kr) * t_ui + real'(el_unw) * t_ui / 32.0, 0.0, pe) ^ inv_tx;
          kr++;
        end
      end
      if (rev_order) for (int j = 0; j < 8; j++) d[7 - j] <= v[j];
      else d <= v;
    end else d <= 8'h00;
    e <= ev;
  end

  always @(negedge iso) if (rst_n) begin
    t_iso_fall = $time; iso_fell = 1'b1;
  end

  // ---------------------------------------------------------------------------------------------
  // monitors: PI steps (one step, on one wck edge, all 18 lines at once, a valid pattern), done rises
  longint t_wck = 0;
  always @(posedge wck) t_wck = $time;
  logic [5:0] pi_prev = 6'd0;
  int     pi_steps = 0, pi_bad_step = 0, pi_bad_edge = 0, pi_bad_lines = 0;
  int     done_rises = 0;
  bit     mon_on = 1'b0;
  bit [63:0] codes_seen = '0;      // the codes the lines carried, over the whole bench
  always @(pi_lines) begin
    logic [5:0] c, dlt;
    bit ok;
    c = code_of(pi_lines, ok);
    if (ok) codes_seen[c] = 1'b1;
    if (mon_on) begin
      if ($time != t_wck) pi_bad_edge++;                         // a line changed off a wck edge
      if (!ok) pi_bad_lines++;
      else if (c != pi_prev) begin
        dlt = c - pi_prev;
        pi_steps++;
        if (dlt != 6'd1 && dlt != 6'd63) pi_bad_step++;
      end
    end
    if (ok) pi_prev = c;
  end
  always @(posedge done) if (mon_on) done_rises++;
  // the edge PI's lines: the same law (one step, on one wck edge, a valid pattern), and at every wck
  // edge the decode of seq's edge code
  logic [5:0] pe_prev = 6'd0;
  int     pe_steps = 0, pe_bad_step = 0, pe_bad_edge = 0, pe_bad_lines = 0, pe_dec_bad = 0;
  always @(pe_lines) begin
    logic [5:0] c, dlt;
    bit ok;
    c = code_of(pe_lines, ok);
    if (mon_on) begin
      if ($time != t_wck) pe_bad_edge++;
      if (!ok) pe_bad_lines++;
      else if (c != pe_prev) begin
        dlt = c - pe_prev;
        pe_steps++;
        if (dlt != 6'd1 && dlt != 6'd63) pe_bad_step++;
      end
    end
    if (ok) pe_prev = c;
  end
  always @(negedge wck) if (mon_on && rst_n) begin
    if (pe_lines !== lines_of(dut.u_seq.ecode)) pe_dec_bad++;
  end

  // the lines against seq's code register, half a word after each wck edge (both change on the edge):
  // the decode of pi_code, so the lines took the code on the edge pi_code took it; seq's register is read
  // by name (the top exports only the lines)
  int     pi_dec_edges = 0, pi_dec_bad = 0;
  longint dec_edges_all = 0;
  always @(negedge wck) if (mon_on && rst_n) begin
    pi_dec_edges++; dec_edges_all++;
    if (pi_lines !== lines_of(dut.u_seq.pi_code)) begin
      pi_dec_bad++;
      if (pi_dec_bad <= 3)
        $display("  [%s] at %0d ps the lines are 18'b%b, the decode of pi_code %0d is 18'b%b", cname, $time,
                 pi_lines, dut.u_seq.pi_code, lines_of(dut.u_seq.pi_code));
    end
  end

  // observe the idle at the trimmed null during the trim: words while iso = 1 and the DAC within
  // one code of the null (a toggle there is what case 1 of the second review is about)
  always @(posedge wck) begin
    if (mon_on && rst_n && iso && dut.state == 4'd1) begin
      int x;
      x = int'(dac_code) * 256 - null_q[boost];
      if (x >= -256 && x <= 256) begin
        words_near_null++;
        if (word != 32'h0 && word != 32'hFFFF_FFFF) toggle_words_near_null++;
      end
    end
  end

  // the centre's counts at the neighbours of an even run (seq state 12, C_NBR): words counted there,
  // the first two codes counted at (in order), and the last state before FAIL
  int         nbr_words = 0, nbr_n = 0, ctr_words = 0;
  logic [5:0] nbr_a = 6'd0, nbr_b = 6'd0;
  logic [3:0] live_state = 4'd0;
  function automatic void nbr_clear();
    nbr_words = 0; nbr_n = 0; nbr_a = 6'd0; nbr_b = 6'd0; live_state = 4'd0; ctr_words = 0;
  endfunction
  always @(posedge wck) begin
    if (mon_on && rst_n) begin
      if (dut.state == 4'd12) begin
        nbr_words++;
        if (nbr_n == 0) begin nbr_a = pi_lane; nbr_n = 1; end
        else if (nbr_n == 1 && pi_lane != nbr_a) begin nbr_b = pi_lane; nbr_n = 2; end
        else if (pi_lane != nbr_a && pi_lane != nbr_b) nbr_n = 3;   // a third code: wrong
      end
      if (dut.state != 4'd10) live_state = dut.state;
      if (dut.state == 4'd8 || dut.state == 4'd12) ctr_words++;        // the centre phase
    end
  end

  // each setting's run as the scan found it, from seq: the length as its ring walk ends (the last
  // edge in state 7, S_ANA), the start from seq's own run_st, which the tie rule reads
  int scan_len [16];
  always @(posedge wck)
    if (rst_n && dut.u_seq.st == 4'd7 && dut.u_seq.st_d != 4'd7) scan_len[dut.u_seq.s] = int'(dut.u_seq.len_fin);
  task automatic seq_run(input int s, output int len, output int start);
    len = scan_len[s];
    start = int'(dut.u_seq.run_st[s]);
  endtask

  // ---------------------------------------------------------------------------------------------
  // register port
  task automatic reg_write(input logic [5:0] a, input logic [31:0] v);
    @(negedge wck);
    reg_addr = a; reg_wdata = v; reg_we = 1'b1;
    @(negedge wck);
    reg_we = 1'b0;
  endtask

  task automatic reg_read(input logic [5:0] a, output logic [31:0] v);
    @(negedge wck);
    reg_addr = a;
    #1;
    v = reg_rdata;
  endtask

  task automatic words_wait(input int n);
    repeat (n) @(posedge wck);
  endtask

  // ---------------------------------------------------------------------------------------------
  // stand-in set-ups
  function automatic void cfg_normal(input int unsigned seed, input int offset);
    rng = seed;
    src = SRC_PRBS; p31_tx = 1'b0; inv_tx = 1'b0; rev_order = 1'b0; raw = 1'b0;
    iso_works = 1'b1; data_from_ps = 0; stuck_after_ps = 0;
    soff_q = 512; sigma_q = 512;                                 // +-2 codes, 2 codes rms (R3-4)
    for (int s = 0; s < 16; s++) begin
      null_q[s] = def_null_q[s];                                 // 20.3 .. 45.8 codes
      eye_lo[s] = (offset + s / 4) % 32;
      eye_w[s]  = def_eye_w[s];                                  // setting 10 wins by 3 codes
    end
    soft_edge = 1'b1; soft_lo = 1'b0; soft_hi = 1'b0; soft_mask = 1023;
    lag_cyc = 0;
    timed = 1'b0;
    inj_on = 1'b0; inj_left = 0; inj_gap = 1000; inj_cnt = 0;
    tx_st = 31'h2A5F_3C11 ^ seed[30:0];
    if (tx_st[6:0] == 7'd0) tx_st[0] = 1'b1;
    prev_bit = 1'b0;
  endfunction

  // the set-up of a row of the case table: its seed and offset
  function automatic void cfg_row(input string row);
    cfg_normal(32'(cases.num(row, "seed")), int'(cases.num(row, "offset")));
  endfunction

  // a table of 16 (one a boost setting) from a row
  function automatic void eye_w_row(input string row, input string key);
    for (int s = 0; s < 16; s++) eye_w[s] = cases.elem(row, key, s);
  endfunction
  function automatic void null_q_row(input string row, input string key);
    for (int s = 0; s < 16; s++) null_q[s] = cases.elem(row, key, s);
  endfunction

  task automatic do_reset();
    mon_on = 1'b0;
    rst_n = 1'b0;
    reg_we = 1'b0;
    #20000;
    @(posedge ck2g); #100;
    rst_n = 1'b1;
    t_rel = $time;
    iso_fell = 1'b0;
    pi_prev = 6'd0; pi_steps = 0; pi_bad_step = 0; pi_bad_edge = 0; pi_bad_lines = 0; done_rises = 0;
    pi_dec_edges = 0; pi_dec_bad = 0;
    pe_prev = 6'd0; pe_steps = 0; pe_bad_step = 0; pe_bad_edge = 0; pe_bad_lines = 0; pe_dec_bad = 0;
    nbr_clear();
    toggle_words_near_null = 0; words_near_null = 0;
    mon_on = 1'b1;
    repeat (4) @(posedge wck);
  endtask

  // wait for done or train_err, bounded by a count of words; returns the time from reset in ns
  task automatic train_wait(input int max_words, output longint t_ns);
    int i;
    for (i = 0; i < max_words; i++) begin
      @(posedge wck);
      if (done || train_err) break;
    end
    t_ns = ($time - t_rel) / 1000;
  endtask

  function automatic int ring_dist(input int a, input int b);  // distance on the 32-code ring
    int dd;
    dd = (a - b) % 32;
    if (dd < 0) dd += 32;
    if (dd > 16) dd = 32 - dd;
    return dd;
  endfunction

  function automatic int ring64_dist(input int a, input int b);  // distance on a 64-step ring
    int dd;
    dd = (a - b) % 64;
    if (dd < 0) dd += 64;
    if (dd > 32) dd = 64 - dd;
    return dd;
  endfunction

  // the expected winner: the longest eye, ties to the lower setting
  // the tie rule (seq, eye scan): of the settings whose window is the widest, the widest band of
  // adjacent ones (the first of equally wide bands), and its middle, an even band's rounding down
  function automatic int exp_winner();
    int mx, lo, w, blo, bw;
    mx = 0;
    for (int s = 0; s < 16; s++) if (eye_w[s] > mx) mx = eye_w[s];
    blo = 0; bw = 0; w = 0; lo = 0;
    for (int s = 0; s < 16; s++) begin
      if (eye_w[s] == mx) begin
        if (w == 0) lo = s;
        w++;
        if (w > bw) begin bw = w; blo = lo; end
      end else w = 0;
    end
    return blo + (bw - 1) / 2;
  endfunction

  // the PI lines since the reset: a valid pattern at every change, and at every wck edge the decode of
  // seq's pi_code
  function automatic void check_lines(input string tag);
    check(pi_bad_lines == 0, $sformatf("%s: %0d changes of the PI lines to no valid pattern", tag, pi_bad_lines));
    check(pi_dec_bad == 0 && pi_dec_edges > 0,
          $sformatf("%s: the PI lines are the decode of pi_code at %0d of %0d wck edges", tag,
                    pi_dec_edges - pi_dec_bad, pi_dec_edges));
  endfunction

  // common checks of a training that must end done (called as check_trained, below)
  task automatic check_trained_run(input string tag, input longint t_ns, input bit want_cal_err);
    logic [31:0] v, st, res;
    int win, cen2, got, tr, esum, rl, rs, c, lft, rgt, pl, pr, exp_lo, exp_hi, es, ec;
    reg_read(A_STATUS, st);
    check(done === 1'b1, $sformatf("%s: done after %0d ns (status 0x%08x)", tag, t_ns, st));
    check(train_err === 1'b0, $sformatf("%s: train_err clear (status 0x%08x)", tag, st));
    check(cal_err === want_cal_err, $sformatf("%s: cal_err = %0d (status 0x%08x)", tag, want_cal_err, st));
    check(st[2:0] == {train_err, cal_err, done}, $sformatf("%s: STATUS agrees with the flag pins", tag));
    check(t_ns <= 100000, $sformatf("%s: trained in %0d ns, within 100 us", tag, t_ns));
    reg_read(A_RESULT, res);
    win = exp_winner();
    check(int'(res[3:0]) == win, $sformatf("%s: trained setting %0d, expected %0d", tag, res[3:0], win));
    // the centre: within 1 code (on the 32 ring) of the middle of the winner's window
    cen2 = 2 * eye_lo[win] + eye_w[win] - 1;                // twice the middle
    got = int'(res[13:8]);
    check(got == int'(pi_lane), $sformatf("%s: the PI lines carry the trained code %0d (%0d)", tag, got, pi_lane));
    check(ring64_dist(2 * (got % 32), cen2 % 64) <= 2,
          $sformatf("%s: centre %0d within 1 code of %0.1f (window %0d+%0d)", tag, got,
                    real'(cen2) / 2.0, eye_lo[win], eye_w[win]));
    check(boost == res[3:0], $sformatf("%s: boost %0d is the trained setting", tag, boost));
    // the centre exactly, from the winner's run as the scan found it (seq's: start rs, length rl,
    // the codes rs .. rs + rl - 1 of the 64-code ring). Odd run: its middle code, no neighbour counts.
    // Even run: c = rs + rl/2 - 1 or c + 1 after counting at the outer neighbours rs - 1 (mod 64) and
    // rs + rl, the nearer to the PI first (the scan leaves it at 0). The stand-in makes the choice
    // exact where the neighbours' error probabilities differ (0.3 against 1/1024 or 1/64 a bit: about
    // 64 against at most a few tens of 64 words) or are both 0.3 (every word errored at both: equal
    // counts keep c); two soft edges (1/1024 both) may keep either.
    seq_run(win, rl, rs);
    check(int'(res[29:24]) == rl, $sformatf("%s: RESULT's run length %0d is setting %0d's run %0d", tag, res[29:24], win, rl));
    reg_read(A_TRAINED_RUN, v);
    check(int'(v[5:0]) == rl && int'(v[12:8]) == rs,
          $sformatf("%s: TRAINED_RUN %0d+%0d is setting %0d's run %0d+%0d", tag, v[12:8], v[5:0], win, rs, rl));
    c = rs + (rl - 1) / 2;
    if (rl % 2 == 1) begin
      check(got == c, $sformatf("%s: odd run %0d+%0d: target %0d is its middle %0d", tag, rs, rl, got, c));
      check(nbr_words == 0, $sformatf("%s: odd run: no neighbour counts (%0d words counted)", tag, nbr_words));
    end else begin
      lft = (rs + 63) % 64; rgt = rs + rl;
      pl = err_ppm(win, lft % 32); pr = err_ppm(win, rgt % 32);
      if (pr < pl)                begin exp_lo = c + 1; exp_hi = c + 1; end
      else if (pr > pl)           begin exp_lo = c;     exp_hi = c;     end
      else if (pl >= 300_000)     begin exp_lo = c;     exp_hi = c;     end
      else                        begin exp_lo = c;     exp_hi = c + 1; end
      check(got >= exp_lo && got <= exp_hi,
            $sformatf("%s: even run %0d+%0d, neighbours %0d (%0d ppm) and %0d (%0d ppm): target %0d, expected %0d..%0d",
                      tag, rs, rl, lft, pl, rgt, pr, got, exp_lo, exp_hi));
      check(nbr_n == 2 && ((nbr_a == 6'(lft) && nbr_b == 6'(rgt)) || (nbr_a == 6'(rgt) && nbr_b == 6'(lft))),
            $sformatf("%s: counted at codes %0d, %0d (%0d codes); the run's neighbours are %0d and %0d",
                      tag, nbr_a, nbr_b, nbr_n, lft, rgt));
      check(int'(nbr_a) == ((ring64_dist(rgt, 0) < ring64_dist(lft, 0)) ? rgt : lft),
            $sformatf("%s: the nearer neighbour counted first (%0d)", tag, nbr_a));
      reg_read(A_EYE_SETTLE, v); es = int'(v[7:0]);
      reg_read(A_EYE_COUNT, v);  ec = int'(v[7:0]);
      check(nbr_words == 2 * (es + ec), $sformatf("%s: %0d words at the neighbours, 2 x (EYE_SETTLE + EYE_COUNT) = %0d",
                                                  tag, nbr_words, 2 * (es + ec)));
    end
    esum = 0;
    for (int s = 0; s < 16; s++) begin
      reg_read(A_TRIM + 6'(s), v);
      tr = int'(v[5:0]);
      if (s == win) check(dac_code == v[5:0], $sformatf("%s: dac_code %0d is trim[%0d] %0d", tag, dac_code, s, tr));
      if (!want_cal_err)
        // the search ends at the highest code c whose vote is not too many ones, and the refinement
        // keeps the one of c and c + 1 whose vote is nearer to half ones: the nearer of the two codes
        // that bracket the null, give or take the vote's noise. Here a vote's ones-count rises about
        // 46 ones a code at the null (384 decisions, offsets +-2 codes, 2 codes rms) with about 7 ones
        // rms: 0.16 code rms a vote, 0.22 code rms for the difference of two votes. A null 0.1 code
        // from the midpoint of c and c + 1 keeps the farther code about one time in six (error 0.6
        // code), one 0.3 code from it about one time in 100 to 200 (error 0.8 code); with the nulls
        // here (fractions .00 to .99) and some 700 trims checked a run, a 0.75-code tolerance would
        // fail by chance (a Monte Carlo of this stand-in: 8 trims of 10400 beyond 0.75 code, none
        // beyond 1). An error over 1 code needs the farther code kept against a null at least 0.5
        // code nearer the other, over 4 sigma of the difference. So: within 1 code, every trim.
        check(tr * 256 >= null_q[s] - 256 && tr * 256 <= null_q[s] + 256,
              $sformatf("%s: trim[%0d] = %0d within 1 code of the null %0.2f", tag, s, tr,
                        real'(null_q[s]) / 256.0));
      esum += tr * 256 - null_q[s];
    end
    // no half-code bias: the mean of trim - null over the 16 settings within 0.3 code. With the
    // refinement it is about -0.01 code (-0.07 with the nulls at the range ends), 0.055 (0.069) code
    // rms (the same Monte Carlo): 0.3 code is over 3 sigma away. The search alone (trim = c) gives
    // about -0.48 (-0.45), 0.076 code rms, and fails this check in nearly every training; the
    // 1-code check above catches it only where noise leaves c more than a code below the null.
    if (!want_cal_err)
      check(esum >= -16 * 77 && esum <= 16 * 77,
            $sformatf("%s: mean of trim - null over the 16 settings %0.3f code, within 0.3", tag,
                      real'(esum) / 4096.0));
    check(iso === 1'b0, $sformatf("%s: iso released", tag));
    check(pi_bad_step == 0, $sformatf("%s: %0d PI moves of more than one step (of %0d)", tag, pi_bad_step, pi_steps));
    check(pi_bad_edge == 0, $sformatf("%s: %0d PI line changes off a wck edge", tag, pi_bad_edge));
    check(pi_steps >= 496, $sformatf("%s: the PI stepped %0d times (scan: 16 x 31 steps)", tag, pi_steps));
    check_lines(tag);
  endtask

  // checks of a training that must end in train_err with a given cause bit (called as check_failed)
  task automatic check_failed_run(input string tag, input int cause_bit, input bit want_cal_err);
    logic [31:0] st;
    reg_read(A_STATUS, st);
    check(train_err === 1'b1, $sformatf("%s: train_err (status 0x%08x)", tag, st));
    check(done === 1'b0 && done_rises == 0, $sformatf("%s: never done", tag));
    check(st[8 + cause_bit] == 1'b1, $sformatf("%s: cause bit %0d set (status 0x%08x)", tag, cause_bit, st));
    check(st[7:4] == 4'd10, $sformatf("%s: state FAIL (status 0x%08x)", tag, st));
    check(cal_err === want_cal_err, $sformatf("%s: cal_err = %0d", tag, want_cal_err));
    check(pi_bad_step == 0, $sformatf("%s: %0d PI moves of more than one step", tag, pi_bad_step));
    check(pi_bad_edge == 0, $sformatf("%s: %0d PI line changes off a wck edge", tag, pi_bad_edge));
    check_lines(tag);
  endtask

  // after done: the checker error-free at the trained codes, and codes held (called as check_held)
  task automatic check_held_run(input string tag);
    logic [31:0] v, c0, c1;
    reg_read(A_CODES, c0);
    reg_read(A_CTRL, v);
    reg_write(A_CTRL, v | 32'h200);                               // clear the counters
    words_wait(300);
    reg_read(A_ERR_WORDS, v);
    check(v == 0, $sformatf("%s: %0d errored words in 300 at the trained codes", tag, v));
    reg_read(A_WORDS, v);
    check(v >= 300, $sformatf("%s: %0d words checked", tag, v));
    words_wait(2000);
    reg_read(A_CODES, c1);
    check(c0 == c1 && done === 1'b1, $sformatf("%s: codes held after done (0x%08x, 0x%08x)", tag, c0, c1));
  endtask

  // The three checks above run in processes of their own, one each, which a call starts and waits for
  // through a request bit (a level, so a call made in the time step the last one ended is not missed):
  // the simulator inlines a module's task at every call (it cannot keep one that reads the module's
  // variables out of line, and a class's task that writes them does not wake the logic they drive), and
  // these three, inlined 50 times, made most of the build's C++. Each begins by waiting for a wck edge
  // and ends 1 ps after a register read, when no other process acts: it reads and writes what a direct
  // call would, at the same times, and the bench prints the same lines.
  string  chk_tag;
  longint chk_t_ns;
  bit     chk_cal_err;
  int     chk_cause;
  bit     trained_req = 1'b0, failed_req = 1'b0, held_req = 1'b0;
  initial forever begin wait (trained_req); check_trained_run(chk_tag, chk_t_ns, chk_cal_err); trained_req = 1'b0; end
  initial forever begin wait (failed_req);  check_failed_run(chk_tag, chk_cause, chk_cal_err);  failed_req = 1'b0;  end
  initial forever begin wait (held_req);    check_held_run(chk_tag);                             held_req = 1'b0;    end
  task automatic check_trained(input string tag, input longint t_ns, input bit want_cal_err);
    chk_tag = tag; chk_t_ns = t_ns; chk_cal_err = want_cal_err;
    trained_req = 1'b1;
    wait (!trained_req);
  endtask
  task automatic check_failed(input string tag, input int cause_bit, input bit want_cal_err);
    chk_tag = tag; chk_cause = cause_bit; chk_cal_err = want_cal_err;
    failed_req = 1'b1;
    wait (!failed_req);
  endtask
  task automatic check_held(input string tag);
    chk_tag = tag;
    held_req = 1'b1;
    wait (!held_req);
  endtask

  // ---------------------------------------------------------------------------------------------
  // unit benches of the PRBS blocks (own instances, own clock)
  logic        uclk = 1'b0;
  logic        urst_n = 1'b0;
  logic        u_sel31 = 1'b0, u_inv = 1'b0, u_clear = 1'b0;
  logic [31:0] u_gen_word, u_word = 32'd0;
  logic        u_err;
  logic [31:0] u_err_words, u_err_bits, u_words;
  prbs_gen u_gen (.clk(uclk), .srst_n(urst_n), .sel31(u_sel31), .word(u_gen_word));
  prbs_chk u_chk (.clk(uclk), .srst_n(urst_n), .sel31(u_sel31), .invert(u_inv), .clear(u_clear),
                  .word(u_word), .err_word(u_err), .err_words(u_err_words), .err_bits(u_err_bits),
                  .words(u_words));
  logic [5:0]  u_code = 6'd0;
  logic [15:0] u_t;
  logic        u_ni, u_nq;
  pi_lines u_pil (.clk(uclk), .rst_n(urst_n), .code_d(u_code), .t(u_t), .ni(u_ni), .nq(u_nq));
  task automatic uclk_tick();
    #1000 uclk = 1'b1; #1000 uclk = 1'b0;
  endtask
  function automatic logic [31:0] ref_word(inout logic [30:0] st, input bit p31);
    logic [31:0] w;
    for (int i = 0; i < 32; i++) w[i] = ref_next(st, p31);
    return w;
  endfunction

  task automatic case_prbs_units();
    logic [30:0] st;
    logic [31:0] w;
    bit ok;
    int ones;
    bit stream [0:6399];
    case_begin("prbs_units");
    for (int p = 0; p < 2; p++) begin
      // generator: the recurrence of the polynomial holds on its own stream, and it is not trivial
      u_sel31 = p[0]; urst_n = 1'b0; uclk_tick(); urst_n = 1'b1;
      for (int k = 0; k < 200; k++) begin
        uclk_tick();
        for (int i = 0; i < 32; i++) stream[32 * k + i] = u_gen_word[i];
      end
      ok = 1'b1; ones = 0;
      for (int n = 64; n < 6400; n++) begin
        if (p == 1) begin if (stream[n] != (stream[n - 31] ^ stream[n - 28])) ok = 1'b0; end
        else        begin if (stream[n] != (stream[n - 7] ^ stream[n - 6])) ok = 1'b0; end
        ones += int'(stream[n]);
      end
      check(ok, $sformatf("prbs_gen PRBS%0d obeys its recurrence over 6336 bits", p ? 31 : 7));
      check(ones > 2900 && ones < 3450, $sformatf("prbs_gen PRBS%0d balanced: %0d ones in 6336", p ? 31 : 7, ones));
      // checker: the bench's reference stream checks clean
      st = 31'(cases.num("prbs_units", "ref_state"));
      u_inv = 1'b0; urst_n = 1'b0; uclk_tick(); urst_n = 1'b1;
      u_word = ref_word(st, p[0]); uclk_tick(); u_word = ref_word(st, p[0]); uclk_tick();
      u_clear = 1'b1; uclk_tick(); u_clear = 1'b0;
      for (int k = 0; k < 100; k++) begin u_word = ref_word(st, p[0]); uclk_tick(); end
      check(u_err_words == 0 && u_err_bits == 0 && u_words == 100,
            $sformatf("prbs_chk PRBS%0d: clean stream, %0d errored words, %0d bits, %0d words",
                      p ? 31 : 7, u_err_words, u_err_bits, u_words));
      // injected single-bit errors: each counts 3 bits (itself and the two predictions it feeds)
      u_clear = 1'b1; uclk_tick(); u_clear = 1'b0;
      for (int k = 0; k < 100; k++) begin
        w = ref_word(st, p[0]);
        if (k % 10 == 5) w[k % 32] = ~w[k % 32];
        u_word = w; uclk_tick();
      end
      u_word = ref_word(st, p[0]); uclk_tick(); u_word = ref_word(st, p[0]); uclk_tick();
      check(u_err_bits == 30, $sformatf("prbs_chk PRBS%0d: 10 flipped bits give %0d errored bits (30)", p ? 31 : 7, u_err_bits));
      check(u_err_words >= 10 && u_err_words <= 30, $sformatf("prbs_chk PRBS%0d: %0d errored words for 10 flips", p ? 31 : 7, u_err_words));
      // inverted line: every word errored; with invert = 1, clean
      u_clear = 1'b1; uclk_tick(); u_clear = 1'b0;
      for (int k = 0; k < 50; k++) begin u_word = ~ref_word(st, p[0]); uclk_tick(); end
      check(u_err_words >= 49, $sformatf("prbs_chk PRBS%0d: inverted line, %0d of 50 words errored", p ? 31 : 7, u_err_words));
      u_inv = 1'b1;
      for (int k = 0; k < 3; k++) begin u_word = ~ref_word(st, p[0]); uclk_tick(); end
      u_clear = 1'b1; u_word = ~ref_word(st, p[0]); uclk_tick(); u_clear = 1'b0;
      for (int k = 0; k < 50; k++) begin u_word = ~ref_word(st, p[0]); uclk_tick(); end
      check(u_err_words == 0, $sformatf("prbs_chk PRBS%0d: inverted line with invert = 1, %0d errored words", p ? 31 : 7, u_err_words));
      u_inv = 1'b0;
      // stuck words: all 0 and all 1 obey the recurrence, yet count errored (no transition)
      u_clear = 1'b1; uclk_tick(); u_clear = 1'b0;
      for (int k = 0; k < 20; k++) begin u_word = 32'h0; uclk_tick(); end
      for (int k = 0; k < 20; k++) begin u_word = 32'hFFFF_FFFF; uclk_tick(); end
      uclk_tick();
      check(u_err_words >= 40, $sformatf("prbs_chk PRBS%0d: 40 stuck words, %0d errored", p ? 31 : 7, u_err_words));
    end
    // PRBS31 sent to a PRBS7 checker and PRBS7 to a PRBS31 checker: errored
    for (int p = 0; p < 2; p++) begin
      st = 31'(cases.num("prbs_units", "cross_state"));
      u_sel31 = p[0]; urst_n = 1'b0; uclk_tick(); urst_n = 1'b1;
      u_clear = 1'b1; uclk_tick(); u_clear = 1'b0;
      for (int k = 0; k < 100; k++) begin u_word = ref_word(st, ~p[0]); uclk_tick(); end
      check(u_err_words >= 95, $sformatf("prbs_chk PRBS%0d checker fed PRBS%0d: %0d of 100 words errored",
                                         p ? 31 : 7, p ? 7 : 31, u_err_words));
    end
    case_end();
  endtask

  // pi_lines on its own: its 18 lines against the architecture's decode (lines_of, above), for every
  // code and every jump from one code to another (64 x 64, though seq moves one step an edge): the
  // lines hold the old code's pattern until the clock edge, take the new one's on it, and decode back
  // (code_of) to the code; the asynchronous reset takes them low with no clock edge. And the reference
  // manual's words on a step: one t line flips inside a quadrant, t15 and one polarity line at a wrap.
  task automatic case_pi_lines_units();
    int bad_hold, bad_take, bad_back, bad_step, jumps;
    logic [17:0] prev_l;
    bit ok;
    case_begin("pi_lines_units");
    urst_n = 1'b1; u_code = 6'd37; uclk_tick();
    #500 urst_n = 1'b0; #500;
    check({u_nq, u_ni, u_t} === 18'd0, $sformatf("asynchronous reset: the lines are 18'b%b, all low", {u_nq, u_ni, u_t}));
    urst_n = 1'b1;
    bad_hold = 0; bad_take = 0; bad_back = 0; jumps = 0;
    for (int a = 0; a < 64; a++)
      for (int b = 0; b < 64; b++) begin
        u_code = 6'(a); uclk_tick();
        u_code = 6'(b); #500;
        if ({u_nq, u_ni, u_t} !== lines_of(6'(a))) bad_hold++;   // D moved, no edge yet
        uclk_tick();
        if ({u_nq, u_ni, u_t} !== lines_of(6'(b))) bad_take++;
        if (code_of({u_nq, u_ni, u_t}, ok) != 6'(b) || !ok) bad_back++;
        jumps++;
      end
    check(bad_hold == 0, $sformatf("%0d of %0d jumps changed a line before the clock edge", bad_hold, jumps));
    check(bad_take == 0, $sformatf("%0d of %0d jumps left lines other than the decode of the new code", bad_take, jumps));
    check(bad_back == 0, $sformatf("%0d of %0d codes did not decode back from the lines", bad_back, jumps));
    bad_step = 0;
    for (int c = 0; c < 64; c++) begin
      int flips, want;
      u_code = 6'(c); uclk_tick();
      prev_l = {u_nq, u_ni, u_t};
      u_code = 6'(c + 1); uclk_tick();
      flips = $countones(prev_l ^ {u_nq, u_ni, u_t});
      want = ((c + 1) % 16 == 0) ? 2 : 1;
      if (flips != want || (want == 2 && (prev_l[15] == u_t[15] || prev_l[17:16] == {u_nq, u_ni}))) begin
        bad_step++;
        $display("  code %0d -> %0d: %0d lines flipped (18'b%b -> 18'b%b)", c, (c + 1) % 64, flips, prev_l,
                 {u_nq, u_ni, u_t});
      end
    end
    check(bad_step == 0, $sformatf("%0d of 64 one-step moves flipped other lines than one t (t15 and one polarity line at a wrap)", bad_step));
    case_end();
  endtask

  // ---------------------------------------------------------------------------------------------
  // cases on the whole top
  task automatic case_registers();
    logic [31:0] v;
    logic [5:0]  rw_a [17];
    logic [31:0] rw_def [17];
    logic [31:0] rw_mask [17];
    case_begin("registers");
    cfg_row("registers");
    // while the word domain is in reset every address reads 0
    rst_n = 1'b0;
    #20000;
    begin
      int nz;
      nz = 0;
      for (int a = 0; a < 64; a++) begin reg_addr = 6'(a); #1; if (reg_rdata !== 32'd0) nz++; end
      reg_addr = 6'd0;
      check(nz == 0, $sformatf("in reset: %0d of 64 addresses read other than 0", nz));
    end
    do_reset();
    rw_a    = '{A_CTRL, A_VOTE, A_OFFNULL, A_EYE_SETTLE, A_EYE_COUNT, A_DAC_SETTLE, A_BOOST_SETTLE,
                A_DATA_WORDS, A_STEP_WORDS, A_WAIT_SET, A_TO_TRIM, A_TO_WAIT, A_TO_SCAN, A_TO_CENTRE,
                A_KP, A_KI, A_LOCK};
    rw_def  = '{0, 12, 20, 4, 64, 2, 4, 16, 4, 0, 4096, 10000, 40960, 512, 512, 16, 1024};
    rw_mask = '{32'hF, 32'hFF, 32'h1F, 32'hFF, 32'hFF, 32'hFF, 32'hFF, 32'hFF, 32'hFF, 32'hF,
                32'hFFFF, 32'hFFFF, 32'hFFFF, 32'h7FFF, 32'h3FF, 32'hFF, 32'hFFFF};
    reg_read(A_ID, v);
    check(v == 32'h4553_5031, $sformatf("ID 0x%08x", v));
    // the addresses of no register read 0: 0x1C..0x1F and 0x30..0x3F
    begin
      int nz;
      nz = 0;
      for (int a = 6'h1C; a < 64; a++)
        if (a < 6'h20 || a >= 6'h30) begin reg_read(6'(a), v); if (v !== 32'd0) nz++; end
      check(nz == 0, $sformatf("%0d of the 20 unmapped addresses read other than 0", nz));
    end
    // tracking's read-backs at reset: DOFF 16 and the edge code, FREQ 0 (the loop has not run)
    reg_read(A_DOFF, v);
    check(v[5:0] == 6'd16 && v[13:8] == dut.u_seq.ecode && v[31:14] == '0 && v[7:6] == '0,
          $sformatf("DOFF 0x%08x at reset: offset 16, the edge code", v));
    reg_read(A_FREQ, v);
    check(v == 32'd0, $sformatf("FREQ 0x%08x at reset (0)", v));
    reg_read(A_STATUS, v);
    check(v[3] == 1'b0 && lock_err === 1'b0, "lock_err clear at reset");
    for (int i = 0; i < 17; i++) begin
      reg_read(rw_a[i], v);
      check(v == rw_def[i], $sformatf("reset value of 0x%02x: %0d, expected %0d", rw_a[i], v, rw_def[i]));
    end
    for (int s = 0; s < 16; s++) begin
      reg_read(A_TRIM + 6'(s), v);
      check(v == 32, $sformatf("TRIM[%0d] reads %0d at reset (32)", s, v));
    end
    // write and read back patterns in every writable register (the trim is running meanwhile:
    // only the settling and counting registers are rewritten, then restored)
    for (int i = 0; i < 17; i++) begin
      logic [31:0] pat;
      if (rw_a[i] == A_CTRL) continue;                          // CTRL below (restart, clear)
      pat = 32'hA5C3_5A3C & rw_mask[i];
      reg_write(rw_a[i], 32'hA5C3_5A3C);
      reg_read(rw_a[i], v);
      check(v == pat, $sformatf("0x%02x reads 0x%08x after writing 0xA5C35A3C, expected 0x%08x", rw_a[i], v, pat));
      reg_write(rw_a[i], ~32'hA5C3_5A3C);
      reg_read(rw_a[i], v);
      check(v == (~32'hA5C3_5A3C & rw_mask[i]), $sformatf("0x%02x reads 0x%08x after writing the complement", rw_a[i], v));
      reg_write(rw_a[i], rw_def[i]);
    end
    reg_write(A_CTRL, 32'h0000_0006);
    reg_read(A_CTRL, v);
    check(v == 32'h6, $sformatf("CTRL reads 0x%08x after writing 0x6", v));
    reg_write(A_CTRL, 32'h0000_0000);
    // DOFF: a write reaches seq's offset, the edge code follows it one step a word (tracking off)
    reg_write(A_DOFF, 32'hFFFF_FF05);
    words_wait(2);
    reg_read(A_DOFF, v);
    check(v[5:0] == 6'd5, $sformatf("DOFF reads offset %0d after writing 5", v[5:0]));
    words_wait(40);
    check(dut.u_seq.ecode == 6'(dut.u_seq.pi_code - 6'd5), "the edge code follows pi_code - DOFF");
    reg_write(A_DOFF, 32'd16);
    words_wait(2);
    // read-only registers ignore writes
    reg_read(A_ID, v);
    reg_write(A_ID, 32'h0);
    reg_write(A_TRIM + 6'd3, 32'h3F);
    reg_write(A_STATUS, 32'hFFFF_FFFF);
    reg_read(A_ID, v);
    check(v == 32'h4553_5031, "ID read-only");
    reg_read(A_STATUS, v);
    check(v[2:0] == {train_err, cal_err, done}, "STATUS read-only, follows the flags");
    reg_read(A_CODES, v);
    check(v[3:0] == boost && v[13:8] == pi_lane && v[21:16] == dac_code && v[24] == iso,
          $sformatf("CODES 0x%08x matches the code pins", v));
    // restart the training: the default configuration trains
    reg_write(A_CTRL, 32'h100);
    t_rel = $time; done_rises = 0; nbr_clear();
    begin
      longint t;
      train_wait(60000, t);
      check_trained("after register writes and restart", t, 1'b0);
    end
    reg_read(A_TRAIN_WORDS, v);
    check(v > 30000 && v < 50000, $sformatf("TRAIN_WORDS %0d", v));
    case_end();
  endtask

  task automatic case_order();
    logic [30:0] st;
    bit ref7 [0:126];
    bit rx [0:3199];
    int best, mm;
    case_begin("capture_deser_order");
    st = 31'(cases.num("capture_deser_order", "tx_state"));
    for (int i = 0; i < 127; i++) ref7[i] = ref_next(st, 1'b0);
    for (int r = 0; r < 2; r++) begin
      cfg_row("capture_deser_order");
      raw = 1'b1; rev_order = r[0];
      tx_st = 31'(cases.num("capture_deser_order", "tx_state"));
      do_reset();
      words_wait(20);
      if (r == 0) begin
        longint ta, tb_, tc;
        @(posedge wck); ta = $time;
        @(negedge wck); tb_ = $time;
        @(posedge wck); tc = $time;
        check(tc - ta == 2000 && tb_ - ta == 1000,
              $sformatf("wck = ck2g / 4: period %0d ps, high %0d ps (2000, 1000)", tc - ta, tb_ - ta));
      end
      for (int k = 0; k < 100; k++) begin
        @(negedge wck);
        for (int i = 0; i < 32; i++) rx[32 * k + i] = word[i];
      end
      // latency only: one offset into the sent PRBS7 for all 3200 bits, bit order never searched
      best = 1 << 30;
      for (int o = 0; o < 127; o++) begin
        mm = 0;
        for (int n = 0; n < 3200; n++) mm += int'(rx[n] != ref7[(o + n) % 127]);
        if (mm < best) best = mm;
      end
      if (r == 0)
        check(best == 0, $sformatf("written order (d0 earliest, word bit 0 earliest): %0d of 3200 bits differ at the best latency", best));
      else
        check(best > 800, $sformatf("reversed byte order: %0d of 3200 bits differ at the best latency (must fail)", best));
    end
    // the reversed order end to end: training must fail (DR10)
    cfg_row("capture_deser_order_trains");
    rev_order = 1'b1;
    do_reset();
    begin
      longint t;
      train_wait(60000, t);
      check_failed("reversed order trains", 6, 1'b0);
    end
    case_end();
  endtask

  task automatic case_normal(input string name, output longint t_ns);
    logic [31:0] v;
    bit p31;
    case_begin(name);
    cfg_row(name);
    p31 = cases.num(name, "p31") != 0;
    p31_tx = p31; data_from_ps = cases.num(name, "idle_ps");
    do_reset();
    if (p31) reg_write(A_CTRL, 32'h1);
    train_wait(60000, t_ns);
    check_trained(name, t_ns, 1'b0);
    check(words_near_null > 200 && toggle_words_near_null * 2 > words_near_null,
          $sformatf("the idle near the null toggles: %0d of %0d words", toggle_words_near_null, words_near_null));
    check_held(name);
    // injected errors, counted by the checker through the top
    reg_write(A_CTRL, {22'd0, 1'b1, 9'd0} | {31'd0, p31});
    inj_gap = 997; inj_cnt = 0; inj_left = 10; inj_on = 1'b1;
    words_wait(500);
    reg_read(A_ERR_BITS, v);
    check(v == 30, $sformatf("10 injected errors count %0d errored bits (30)", v));
    reg_read(A_ERR_WORDS, v);
    check(v >= 10 && v <= 30, $sformatf("10 injected errors count %0d errored words", v));
    inj_on = 1'b0;
    // loopback: the checker reads prbs_gen of the same polynomial
    reg_write(A_CTRL, {22'd0, 1'b1, 9'd0} | {29'd0, 1'b1, 1'b0, p31});
    words_wait(300);
    reg_read(A_ERR_WORDS, v);
    check(v <= 1, $sformatf("loopback PRBS%0d: %0d errored words in 300", p31 ? 31 : 7, v));
    reg_write(A_CTRL, {31'd0, p31});
    $display("  %s: trained in %0d ns (setting %0d, PI %0d); trim ended (iso fell) at %0d ns",
             name, t_ns, boost, pi_lane, (t_iso_fall - t_rel) / 1000);
    case_end();
  endtask

  task automatic case_fail(input string name, input int unsigned seed, input int cause_bit,
                           input bit want_cal_err);
    longint t;
    train_wait(120000, t);
    check_failed(name, cause_bit, want_cal_err);
    $display("  %s: ended after %0d ns", name, t);
  endtask

  task automatic case_eye_w(input string name, input string tag, input int want_set);
    longint t;
    case_begin(name);
    cfg_row(name);
    soft_edge = 1'b0;
    eye_w_row(name, "eye_w");
    do_reset();
    train_wait(60000, t);
    check_trained(tag, t, 1'b0);
    if (want_set >= 0)
      check(int'(boost) == want_set, $sformatf("%s: trained setting %0d, expected %0d", tag, boost, want_set));
    case_end();
  endtask

  task automatic case_eye_ring();
    longint t;
    int worst_t;
    case_begin("eye_ring_32_offsets");
    worst_t = 0;
    for (int off = 0; off < 32; off++) begin
      int rl, rs;
      cfg_normal(32'(cases.num("eye_ring_32_offsets", "seed")) + off, off);
      do_reset();
      train_wait(60000, t);
      check_trained($sformatf("offset %0d", off), t, 1'b0);
      seq_run(10, rl, rs);
      check(rl >= 12 && rl <= 14 && ring_dist(rs, eye_lo[10]) <= 1,
            $sformatf("offset %0d: setting 10's run length %0d start %0d (window %0d+12)", off, rl, rs, eye_lo[10]));
      if (int'(t) > worst_t) worst_t = int'(t);
    end
    $display("  eye ring: slowest training %0d ns", worst_t);
    case_end();
  endtask

  // the centre's half-code rule: setting 10 wins with a window of w codes at eye_lo[10] = offset + 2;
  // no soft edges but the one-sided one (soft_lo or soft_hi, 1 / (mask + 1) a bit). The run must be
  // the window itself (the soft code errs in the scan: with 1/64 a bit nearly every other word is
  // errored), and the target its middle: lo + (w - 1) / 2 for odd w; for even w, c = lo + w/2 - 1 or
  // c + 1 = exp (given), on the 64-code ring.
  task automatic case_centre(input string name);
    longint t;
    logic [31:0] v;
    int w, exp, exp_ctr, rl, rs;
    bit s_lo, s_hi;
    int unsigned mask;
    case_begin(name);
    cfg_row(name);
    w = int'(cases.num(name, "w")); exp = int'(cases.num(name, "exp")); exp_ctr = int'(cases.num(name, "exp_ctr"));
    s_lo = cases.num(name, "s_lo") != 0; s_hi = cases.num(name, "s_hi") != 0;
    mask = 32'(cases.num(name, "mask"));
    soft_edge = 1'b0; soft_lo = s_lo; soft_hi = s_hi; soft_mask = mask;
    for (int s = 0; s < 16; s++) eye_w[s] = def_eye_w[s];
    eye_w[10] = w;
    do_reset();
    train_wait(60000, t);
    check_trained(name, t, 1'b0);
    seq_run(10, rl, rs);
    check(rl == w && rs == eye_lo[10],
          $sformatf("%s: the run is the window: setting 10's run %0d+%0d (window %0d+%0d)", name, rs, rl, eye_lo[10], w));
    reg_read(A_RESULT, v);
    check(int'(v[13:8]) == exp && int'(pi_lane) == exp,
          $sformatf("%s: window %0d+%0d trains to PI %0d (RESULT %0d), expected %0d", name, eye_lo[10], w,
                    pi_lane, v[13:8], exp));
    check(w % 2 == 1 || nbr_words > 0, $sformatf("%s: the even run's neighbours were counted", name));
    check(ctr_words < 512, $sformatf("%s: the centre phase took %0d words, under TO_CENTRE's 512", name, ctr_words));
    if (exp_ctr > 0)
      check(ctr_words == exp_ctr, $sformatf("%s: the centre phase took %0d words (%0d)", name, ctr_words, exp_ctr));
    check_held(name);
    $display("  %s: window %0d+%0d, soft edge %s 1/%0d: trained in %0d ns at PI %0d (lower middle code %0d); centre %0d words",
             name, eye_lo[10], w, s_lo ? "left" : (s_hi ? "right" : "none"), mask + 1, t, pi_lane,
             eye_lo[10] + (w - 1) / 2, ctr_words);
    case_end();
  endtask

  // One trained code set per channel, held in the registers (the specification's last paragraph):
  // after done, the set (RESULT: setting, PI code, its trim code, run length; TRIM[0..15]; CODES, the
  // live code pins; TRAINED_RUN; and seq's own run of each setting) is read back, then the far end changes under it for 60 us
  // (the eye windows move by 11 codes and two settings' widths change, as another channel would; the far
  // end then sends errored data, goes stuck, and idles), with register writes that do not restart. The
  // set is read again every 5000 words and must be unchanged, with done held and no flag raised. A
  // reset then clears it to the reset values (TRIM 32, RESULT 0), and training from that reset finds the
  // new channel's set (another setting), which the registers hold in turn.
  task automatic read_set(output logic [31:0] set [37]);
    reg_read(A_RESULT, set[0]);
    reg_read(A_CODES, set[1]);
    reg_read(A_TRAINED_RUN, set[2]);
    reg_read(A_STATUS, set[3]);
    for (int s = 0; s < 16; s++) reg_read(A_TRIM + 6'(s), set[4 + s]);
    for (int s = 0; s < 16; s++) begin
      int len, start;
      seq_run(s, len, start);
      set[20 + s] = {19'd0, 5'(start), 2'd0, 6'(len)};
    end
    set[36] = {boost, 2'b00, pi_lane, 2'b00, dac_code, 3'b000, iso, done, cal_err, train_err};
  endtask

  task automatic case_set_held_until_reset();
    logic [31:0] set0 [37];
    logic [31:0] set1 [37];
    logic [31:0] v;
    longint t;
    int diff, first_set;
    case_begin("set_held_until_reset");
    cfg_row("set_held_until_reset");
    do_reset();
    train_wait(60000, t);
    check_trained("first channel", t, 1'b0);
    read_set(set0);
    first_set = int'(set0[0][3:0]);
    // the channel changes under the held set: windows move, another setting would win now
    for (int s = 0; s < 16; s++) eye_lo[s] = (eye_lo[s] + int'(cases.num("set_held_until_reset", "move"))) % 32;
    eye_w[10] = int'(cases.num("set_held_until_reset", "moved_eye_w[10]"));
    eye_w[4]  = int'(cases.num("set_held_until_reset", "moved_eye_w[4]"));
    for (int k = 0; k < 12; k++) begin
      case (k)
        3: begin inj_gap = 211; inj_cnt = 0; inj_left = 1000; inj_on = 1'b1; end   // errored data
        6: begin inj_on = 1'b0; src = SRC_STUCK1; end                               // stuck at 1
        9: src = SRC_IDLE;                                                          // the far end idles
        default: ;
      endcase
      if (k == 4) begin                                        // register writes that do not restart
        reg_write(A_WAIT_SET, 32'd5);                          // read only at the trim's end
        reg_write(A_WAIT_SET, 32'd0);
        reg_read(A_CTRL, v);
        reg_write(A_CTRL, (v & 32'h7) | 32'h200);              // clear the counters (W1), no restart
        reg_write(A_EYE_COUNT, 32'd32);
        reg_write(A_EYE_COUNT, 32'd64);
      end
      words_wait(2500);
      read_set(set1);
      diff = 0;
      for (int i = 0; i < 37; i++) if (set1[i] !== set0[i]) diff++;
      check(diff == 0, $sformatf("set held %0d us after done: %0d of 37 read-backs changed (RESULT 0x%08x -> 0x%08x)",
                                 5 * (k + 1), diff, set0[0], set1[0]));
      check(done === 1'b1 && !cal_err && !train_err, $sformatf("done held, no flag, %0d us after done", 5 * (k + 1)));
    end
    // the next reset clears the set; while reset is held the registers read 0 and the pins their
    // reset values
    src = SRC_PRBS; data_from_ps = 0;
    rst_n = 1'b0;
    #10000;
    reg_addr = A_RESULT; #1;
    check(reg_rdata == 32'd0 && done === 1'b0 && boost == 4'd0 && pi_lines === 18'd0 && dac_code == 6'd32 && iso === 1'b1,
          $sformatf("in reset: RESULT reads 0x%08x (0), done %0d, boost %0d, PI lines 18'b%b, dac %0d, iso %0d (0 0 0 32 1)",
                    reg_rdata, done, boost, pi_lines, dac_code, iso));
    do_reset();
    // after the release the registers read their reset values: setting 0, PI code 0, run 0, and
    // [21:16] TRIM[0]'s reset value 32
    reg_read(A_RESULT, v);
    check(v == 32'h0020_0000, $sformatf("after the reset: RESULT reads 0x%08x (0x00200000)", v));
    for (int s = 0; s < 16; s++) begin
      reg_read(A_TRIM + 6'(s), v);
      check(v == 32'd32, $sformatf("after the reset: TRIM[%0d] reads %0d (32)", s, v));
    end
    train_wait(60000, t);
    check_trained("the changed channel from the next reset", t, 1'b0);
    read_set(set1);
    check(int'(set1[0][3:0]) == 4 && first_set == 10,
          $sformatf("the next reset's training holds the new channel's set: setting %0d (was %0d)", set1[0][3:0], first_set));
    words_wait(2500);
    read_set(set0);
    diff = 0;
    for (int i = 0; i < 37; i++) if (set1[i] !== set0[i]) diff++;
    check(diff == 0, $sformatf("the new set held 5 us after done: %0d of 37 read-backs changed", diff));
    case_end();
  endtask

  // ---------------------------------------------------------------------------------------------
  // tracking (rtl/cdr.sv; docs/reference.md, "Tracking"): the timed stand-in at the row's frequency
  // offset (ppm), far-end phase (phase_fs) and jitter (jitter_fs rms on each transition)
  function automatic void cfg_timed(input string row);
    cfg_row(row);
    timed_on(int'(cases.num(row, "ppm")), real'(cases.num(row, "phase_fs")) / 1000.0,
             int'(cases.num(row, "jitter_fs")));
  endfunction

  // the loop's figures since the last call of perr_start: the data decisions' phase error against the
  // far end's bit centres, peak to peak in PI steps; FREQ and the integral
  function automatic void perr_start();
    perr_min = 1.0e9; perr_max = -1.0e9; perr_on = 1'b1;
  endfunction
  function automatic real perr_pp_steps();
    return (perr_max - perr_min) / (t_ui / 32.0);
  endfunction

  // both code lines one step a wck edge at most, a valid pattern, each the decode of its seq register
  function automatic void check_both_lines(input string tag);
    check(pi_bad_step == 0 && pi_bad_edge == 0 && pi_bad_lines == 0,
          $sformatf("%s: data code: %0d moves of more than one step, %0d off a wck edge, %0d invalid (of %0d)",
                    tag, pi_bad_step, pi_bad_edge, pi_bad_lines, pi_steps));
    check(pe_bad_step == 0 && pe_bad_edge == 0 && pe_bad_lines == 0,
          $sformatf("%s: edge code: %0d moves of more than one step, %0d off a wck edge, %0d invalid (of %0d)",
                    tag, pe_bad_step, pe_bad_edge, pe_bad_lines, pe_steps));
    check(pi_dec_bad == 0 && pe_dec_bad == 0,
          $sformatf("%s: the lines against their codes: %0d data, %0d edge wck edges differ", tag,
                    pi_dec_bad, pe_dec_bad));
  endfunction

  // a run of n words with the loop closed: the checker's errored bits (cleared first), lock_err, and
  // the printed figures
  task automatic track_run(input string tag, input int n, output int err_bits);
    logic [31:0] v, f;
    reg_write(A_CTRL, 32'h208);                                 // clear the counters, track stays set
    perr_start();
    words_wait(n);
    perr_on = 1'b0;
    reg_read(A_ERR_BITS, v);
    err_bits = int'(v);
    reg_read(A_WORDS, v);
    check(int'(v) >= n - 4, $sformatf("%s: %0d words checked (%0d run)", tag, v, n));
    reg_read(A_FREQ, f);
    $display("  %s: %0d words, %0d errored bits, phase error %.2f steps pp, FREQ %0d ppm, integral %0d, lock_err %0b, edge code %0d, offset %0d",
             tag, n, err_bits, perr_pp_steps(), $signed(f), $signed(dut.u_cdr.integ), lock_err,
             dut.u_seq.ecode, dut.u_seq.doff);
  endtask

  // trained from reset with CTRL.track set, then `words` words: 0 errors, lock_err clear, the phase
  // error within 3 steps pp, FREQ near the offset, and the edge code across 63 -> 0 or 0 -> 63 (the
  // far end faster ramps the code down)
  task automatic case_track(input string name);
    longint t;
    int ppm, nw, eb;
    logic [31:0] v;
    case_begin(name);
    cfg_timed(name);
    ppm = int'(cases.num(name, "ppm"));
    nw  = int'(cases.num(name, "words"));
    do_reset();
    reg_write(A_CTRL, 32'h8);
    train_wait(80000, t);
    check(done === 1'b1 && train_err === 1'b0 && cal_err === 1'b0,
          $sformatf("trained in tracking mode at %0d ppm (done %0b, train_err %0b, state %0d)", ppm, done,
                    train_err, dut.state));
    reg_read(A_RESULT, v);
    $display("  %s: trained in %0d ns, setting %0d, offset %0d (run %0d)", name, t, v[3:0], dut.u_seq.doff, v[29:24]);
    wrap_e_up = 0; wrap_e_dn = 0;
    track_run(name, nw, eb);
    check(eb == 0, $sformatf("%0d errored bits in %0d words at %0d ppm", eb, nw, ppm));
    check(lock_err === 1'b0, "lock_err clear");
    check(perr_pp_steps() <= 3.0, $sformatf("phase error %.2f steps pp (<= 3)", perr_pp_steps()));
    reg_read(A_FREQ, v);
    check($signed(v) >= ppm - 100 && $signed(v) <= ppm + 100, $sformatf("FREQ %0d ppm against %0d", $signed(v), ppm));
    if (ppm > 0) check(wrap_e_dn > 0 && wrap_e_up == 0, $sformatf("the edge code crossed 0 -> 63 %0d times (63 -> 0: %0d)", wrap_e_dn, wrap_e_up));
    if (ppm < 0) check(wrap_e_up > 0 && wrap_e_dn == 0, $sformatf("the edge code crossed 63 -> 0 %0d times (0 -> 63: %0d)", wrap_e_up, wrap_e_dn));
    check_both_lines(name);
    case_end();
  endtask

  // beyond the loop's range: training must end flagged (lock_err or train_err), never done with errors
  // unflagged
  task automatic case_track_beyond(input string name);
    longint t;
    int eb;
    case_begin(name);
    cfg_timed(name);
    do_reset();
    reg_write(A_CTRL, 32'h8);
    train_wait(80000, t);
    words_wait(int'(cases.num(name, "words")));
    $display("  %s: after %0d ns done %0b, train_err %0b (cause 0x%02x), lock_err %0b, integral %0d", name, t,
             done, train_err, dut.u_seq.cause, lock_err, $signed(dut.u_cdr.integ));
    if (lock_err === 1'b1 || train_err === 1'b1) check(1'b1, "flagged");
    else begin
      track_run(name, 2000, eb);
      check(done === 1'b1 && eb == 0, $sformatf("unflagged: done %0b with %0d errored bits in 2000 words", done, eb));
    end
    check_both_lines(name);
    case_end();
  endtask

  // entry, exit and a restart while tracking: no code moves more than one step a word throughout
  task automatic case_track_modes(input string name);
    longint t;
    int eb, nw;
    logic [5:0] c0, e0;
    case_begin(name);
    cfg_timed(name);
    nw = int'(cases.num(name, "words"));
    do_reset();
    reg_write(A_CTRL, 32'h8);
    train_wait(80000, t);
    check(done === 1'b1, "trained in tracking mode");
    track_run("tracking", nw, eb);
    check(eb == 0, $sformatf("tracking: %0d errored bits", eb));
    // exit: the loop opens, both codes hold
    reg_write(A_CTRL, 32'h0);
    words_wait(2);
    c0 = pi_lane; e0 = pe_lane;
    words_wait(300);
    check(pi_lane == c0 && pe_lane == e0, $sformatf("track cleared: the codes hold (%0d, %0d -> %0d, %0d)", c0, e0,
                                                    pi_lane, pe_lane));
    // entry at done: the accumulator takes the live edge code, the loop pulls in again
    reg_write(A_CTRL, 32'h8);
    words_wait(3000);
    track_run("re-entered", nw, eb);
    check(eb == 0 && lock_err === 1'b0, $sformatf("re-entered: %0d errored bits, lock_err %0b", eb, lock_err));
    // a restart while tracking: the trim with the loop open, then the loop closes again after the wait
    reg_write(A_CTRL, 32'h108);
    t_rel = $time; nbr_clear();
    words_wait(4);
    check(done === 1'b0 && iso === 1'b1, "restart clears done and isolates the input");
    train_wait(80000, t);
    check(done === 1'b1 && train_err === 1'b0, $sformatf("trained again after the restart (state %0d)", dut.state));
    track_run("after restart", nw, eb);
    check(eb == 0 && lock_err === 1'b0, $sformatf("after restart: %0d errored bits, lock_err %0b", eb, lock_err));
    check_both_lines(name);
    case_end();
  endtask

  task automatic run_all();
    longint t_a, t_b, t;
    logic [31:0] v;
    case_prbs_units();
    case_pi_lines_units();
    case_registers();
    case_order();
    case_normal("normal_prbs7_data_from_reset", t_a);
    case_set_held_until_reset();
    case_normal("normal_prbs31_data_from_reset", t);
    case_normal("normal_idle_10us_then_data", t_b);
    begin
      logic [31:0] st;
      case_begin("idle_10us_wait_held");
      // the same set-up again: the wait for data must hold until the far end starts at 10 us
      cfg_row(cname);
      data_from_ps = cases.num(cname, "idle_ps");
      do_reset();
      words_wait(4500);                                        // 9 us after reset
      reg_read(A_STATUS, st);
      check(st[7:4] == 4'd4 && iso === 1'b0 && !cal_err,
            $sformatf("at 9 us the far end idles: waiting for data (status 0x%08x)", st));
      train_wait(60000, t);
      check_trained("idle 10 us", t, 1'b0);
      case_end();
    end
    case_eye_ring();

    // the stand-in's windows from the row's eye_w, no soft edges: training must end done, on the setting
    // the tie rule gives (check_trained's exp_winner), and, where given, on the setting named here.
    // One call in a loop, as for the centre's cases below: Verilator inlines a task at every call.
    begin
      string name [4], tag [4];
      int    want_set [4];
      name[0] = "tie_to_weaker_boost";   tag[0] = "tie 9/10";                  want_set[0] = -1;
      // the tie rule (R6-3): 8 and 10-13 tie at the longest window; the band 10-13 is the widest, and
      // its even width rounds to the weaker boost: 11
      name[1] = "tie_band_middle";       tag[1] = "tie 8, 10-13";              want_set[1] = 11;
      // two equally wide bands (2-3 and 9-10): the first, the weaker boosts, and its lower setting
      name[2] = "tie_equal_bands_first"; tag[2] = "tie 2-3, 9-10";             want_set[2] = 2;
      name[3] = "best_run_8_trains";     tag[3] = "run 8 (wraps 30..31,0..5)"; want_set[3] = -1;
      for (int i = 0; i < 4; i++) case_eye_w(name[i], tag[i], want_set[i]);
    end

    // the centre's half-code rule (seq step 4): an even run keeps the middle code on the side whose
    // outer neighbour errs less; the mirror keeps the lower one; an odd run keeps its middle
    begin
      string name [6];
      name[0] = "centre_even_right_cleaner";    // 27..36: c 31 -> 32
      name[1] = "centre_even_left_cleaner";     // 0..9, left 63: c 4
      name[2] = "centre_even_right_soft_1024";  // 11..22: c 16 -> 17
      name[3] = "centre_even_left_soft_1024";   // 18..29: c 23
      name[4] = "centre_odd_unchanged";         // 7..17: 12
      // the longest centre walk: 0 -> 16 -> 47 -> 31, 63 steps, and two counts: 4 x 63 + 2 x 68 + 3 =
      // 391 words at the reset values (docs/reference.md, "Timing"), within TO_CENTRE (512)
      name[5] = "centre_longest_walk";          // 17..46: c 31
      for (int i = 0; i < 6; i++) case_centre(name[i]);
    end

    case_begin("best_run_7_train_err");
    cfg_row(cname);
    soft_edge = 1'b0;
    eye_w_row(cname, "eye_w");
    do_reset();
    case_fail("run 7", 0, 6, 1'b0);
    case_end();

    case_begin("whole_ring_error_free_train_err");
    cfg_row(cname);
    eye_w[12] = int'(cases.num(cname, "eye_w[12]"));
    do_reset();
    case_fail("run 32", 0, 7, 1'b0);
    case_end();

    case_begin("prbs31_to_prbs7_checker");
    cfg_row(cname);
    p31_tx = 1'b1;
    do_reset();
    case_fail("PRBS31 into PRBS7", 0, 6, 1'b0);
    case_end();

    case_begin("prbs7_to_prbs31_checker");
    cfg_row(cname);
    do_reset();
    reg_write(A_CTRL, 32'h1);
    case_fail("PRBS7 into PRBS31", 0, 6, 1'b0);
    case_end();

    case_begin("inverted_data");
    cfg_row(cname);
    inv_tx = 1'b1;
    do_reset();
    case_fail("inverted PRBS7", 0, 6, 1'b0);
    case_end();

    case_begin("inverted_data_invert_bit");
    cfg_row(cname);
    inv_tx = 1'b1;
    do_reset();
    reg_write(A_CTRL, 32'h2);
    train_wait(60000, t);
    check_trained("inverted PRBS7, CTRL invert = 1", t, 1'b0);
    case_end();

    case_begin("stuck_0");
    cfg_row(cname);
    src = SRC_STUCK0;
    do_reset();
    case_fail("stuck at 0", 0, 3, 1'b0);
    case_end();

    case_begin("stuck_1");
    cfg_row(cname);
    src = SRC_STUCK1;
    do_reset();
    case_fail("stuck at 1", 0, 3, 1'b0);
    case_end();

    case_begin("stuck_0_after_data_accepted");
    cfg_row(cname);
    stuck_after_ps = cases.num(cname, "stuck_after_ps");        // 200 ns after iso falls: in the scan
    do_reset();
    case_fail("stuck after the wait", 0, 6, 1'b0);
    case_end();

    // time-outs: each phase's time-out written small; each ends in train_err, never done (DR8)
    case_begin("timeout_trim");
    cfg_row(cname);
    do_reset();
    reg_write(A_TO_TRIM, 32'(cases.num(cname, "to_trim")));
    case_fail("trim time-out", 0, 2, 1'b0);
    case_end();

    case_begin("timeout_wait");
    cfg_row(cname);
    data_from_ps = cases.num(cname, "idle_ps");                 // the far end never starts
    do_reset();
    reg_write(A_TO_WAIT, 32'(cases.num(cname, "to_wait")));
    case_fail("wait time-out", 0, 3, 1'b0);
    case_end();

    case_begin("timeout_scan");
    cfg_row(cname);
    do_reset();
    reg_write(A_TO_SCAN, 32'(cases.num(cname, "to_scan")));
    case_fail("scan time-out", 0, 4, 1'b0);
    case_end();

    case_begin("timeout_centre");
    cfg_row(cname);                                            // window 10..21: walk 0 -> 9 first
    do_reset();
    reg_write(A_TO_CENTRE, 32'(cases.num(cname, "to_centre")));
    case_fail("centre time-out", 0, 5, 1'b0);
    check(live_state == 4'd8, $sformatf("centre time-out in the walk (state %0d, 8)", live_state));
    case_end();

    // the same with the time-out inside the first neighbour's count (walk 9 steps = 37 words, then
    // 68 words of settling and counting at code 9): the centre's time-out covers state C_NBR too
    case_begin("timeout_centre_counting");
    cfg_row(cname);
    soft_edge = 1'b0;                                          // the run is the window 10..21
    do_reset();
    reg_write(A_TO_CENTRE, 32'(cases.num(cname, "to_centre")));
    case_fail("centre time-out while counting", 0, 5, 1'b0);
    check(live_state == 4'd12, $sformatf("centre time-out in the neighbour's count (state %0d, 12)", live_state));
    case_end();

    // second review case 1: the far end idles, the trimmed input toggles near its null; the wait
    // must not take it for data (it ends at the default wait time-out)
    case_begin("idle_near_null_not_data");
    cfg_row(cname);
    src = SRC_IDLE;
    do_reset();
    case_fail("idle forever", 0, 3, 1'b0);
    check(words_near_null > 200 && toggle_words_near_null * 2 > words_near_null,
          $sformatf("the idle near the null toggles: %0d of %0d words", toggle_words_near_null, words_near_null));
    reg_read(A_TRAIN_WORDS, v);
    // the trim (2080 words at the reset values, the refinement's 448 among them) plus the wait
    // time-out's 10000 words; the upper bound is the one of the trim without the refinement + 448
    check(v > 12080 && v < 12448, $sformatf("ended at the wait time-out: %0d words", v));
    case_end();

    // the same idle with OFFNULL = 0: the bench's idle is then taken for data (the test has teeth)
    case_begin("idle_near_null_offnull_0_taken");
    cfg_row(cname);
    src = SRC_IDLE;
    do_reset();
    reg_write(A_OFFNULL, 0);
    train_wait(120000, t);
    reg_read(A_STATUS, v);
    check(cal_err === 1'b1 || v[11] == 1'b0,
          $sformatf("OFFNULL = 0: the noisy idle passes for data somewhere (status 0x%08x)", v));
    case_end();

    // offsets beyond the trim range: cal_err, and the training still completes
    case_begin("offset_below_range");
    cfg_row(cname);
    null_q[3] = int'(cases.num(cname, "null_q[3]"));
    do_reset();
    train_wait(60000, t);
    check_trained("null at -4", t, 1'b1);
    reg_read(A_STATUS, v);
    check(v[8] == 1'b1 && v[9] == 1'b0, $sformatf("cause: trim range (status 0x%08x)", v));
    reg_read(A_TRIM + 6'd3, v);
    check(v == 0, $sformatf("trim[3] = %0d, at the range end 0", v));
    case_end();

    case_begin("offset_above_range");
    cfg_row(cname);
    null_q[12] = int'(cases.num(cname, "null_q[12]"));
    do_reset();
    train_wait(60000, t);
    check(cal_err === 1'b1, "null at 67: cal_err");
    reg_read(A_STATUS, v);
    check(v[8] == 1'b1 && v[9] == 1'b0, $sformatf("cause: trim range (status 0x%08x)", v));
    reg_read(A_TRIM + 6'd12, v);
    check(v == 63, $sformatf("trim[12] = %0d, at the range end 63", v));
    case_end();

    // DR1: data reaches the samplers during the trim (isolation broken): cal_err
    case_begin("data_during_trim");
    cfg_row(cname);
    iso_works = 1'b0;
    do_reset();
    train_wait(60000, t);
    reg_read(A_STATUS, v);
    check(cal_err === 1'b1 && v[9] == 1'b1, $sformatf("data in the trim window: cal_err, cause data (status 0x%08x)", v));
    check(done === 1'b1 || train_err === 1'b1, "the training ends");
    case_end();

    // R3-4: nulls near each end of the DAC range
    case_begin("null_at_range_ends");
    cfg_row(cname);
    null_q_row(cname, "null_q");
    do_reset();
    train_wait(60000, t);
    check_trained("nulls 1.2..2 and 61.3..62.4", t, 1'b0);
    check(words_near_null > 200 && toggle_words_near_null * 2 > words_near_null,
          $sformatf("the idle near the null toggles: %0d of %0d words", toggle_words_near_null, words_near_null));
    case_end();

    case_begin("null_at_range_ends_data_during_trim");
    cfg_row(cname);
    null_q_row(cname, "null_q");
    iso_works = 1'b0;
    do_reset();
    train_wait(60000, t);
    reg_read(A_STATUS, v);
    check(cal_err === 1'b1 && v[9] == 1'b1, $sformatf("data in the trim window: cal_err, cause data (status 0x%08x)", v));
    case_end();

    // case 4 of the second review: data present from reset, the isolation working
    case_begin("data_from_reset_iso_working");
    cfg_row(cname);
    do_reset();
    train_wait(60000, t);
    check_trained("data from reset", t, 1'b0);
    case_end();

    // the lane answering a code change 1 ns late (plus the 0.25 ns to the launching edge): the
    // 1.25 ns that DAC_SETTLE and EYE_SETTLE leave (docs/reference.md, "Registers")
    case_begin("lane_answers_1ns_late");
    cfg_row(cname);
    lag_cyc = int'(cases.num(cname, "lag_cyc"));
    do_reset();
    train_wait(60000, t);
    check_trained("lag 1 ns", t, 1'b0);
    check_held("lag 1 ns");
    case_end();

    // restart after done: the PI walks home one step at a time and the training repeats
    case_begin("restart_after_done");
    cfg_row(cname);
    do_reset();
    train_wait(60000, t);
    check_trained("first training", t, 1'b0);
    pi_steps = 0;
    reg_write(A_CTRL, 32'h100);
    t_rel = $time; nbr_clear();
    words_wait(4);
    check(done === 1'b0 && iso === 1'b1, "restart clears done and isolates the input");
    train_wait(60000, t);
    check_trained("after restart", t, 1'b0);
    case_end();

    // tracking
    case_track("track_0ppm");
    case_track("track_plus_300ppm");
    case_track("track_minus_300ppm");
    case_track_beyond("track_plus_1500ppm");
    case_track_beyond("track_minus_1500ppm");
    case_track_modes("track_entry_exit_restart");

    // the top's PI lines over every case above: each of the 64 codes carried, and the decode of
    // pi_code at every wck edge (each case's own count is checked in its training checks)
    case_begin("pi_lines_all_codes");
    begin
      string miss;
      miss = "";
      for (int c = 0; c < 64; c++) if (!codes_seen[c]) miss = {miss, $sformatf(" %0d", c)};
      check(codes_seen == '1, $sformatf("the top's PI lines carried %0d of the 64 codes (missing:%s)",
                                        $countones(codes_seen), miss));
      $display("  the lines checked against the decode of pi_code at %0d wck edges", dec_edges_all);
    end
    case_end();

    $display("train_time_data_from_reset_us = %0.2f", real'(t_a) / 1000.0);
    $display("train_time_idle_10us_us = %0.2f", real'(t_b) / 1000.0);
  endtask

  initial begin
    cases_load();
    run_all();
    cases.all_read();
    $display("checks = %0d", n_checks);
    $display("failures = %0d", n_fail);
    $finish;
  end
endmodule
