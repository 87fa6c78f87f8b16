// eurus-span model: the bench top. Resets the lane at t = 1 ps (released at 20 ns), selects PRBS31 in the
// checker through the register port when +prbs31 is given, waits for done or train_err (at most
// +tmax_us=X, default 250), reads the results back through the register port as a host would, checks
// the trained codes on live data for +post_us=X (default 2) and, when asked, writes the bathtub
// (+bathtub=PATH) and the waveforms (+wave=PATH +inst=PATH +wave_bits=N) at the trained codes.
// Prints "RESULT name = value" lines and the assertion-failure count.
`timescale 1ps/1fs
module tb_top;
  import rnm_pkg::*;
  logic        rst_n = 1'b1;
  logic [5:0]  reg_addr = '0;
  logic        reg_we = 1'b0;
  logic [31:0] reg_wdata = '0;
  wire  [31:0] reg_rdata;
  wire         done, cal_err, train_err, wck;
  wire  [31:0] word;

  lane_model u_lane (.rst_n(rst_n), .reg_addr(reg_addr), .reg_we(reg_we), .reg_wdata(reg_wdata),
                     .reg_rdata(reg_rdata), .done(done), .cal_err(cal_err), .train_err(train_err),
                     .wck(wck), .word(word));

  // the 16 x 32 scan map and each setting's run are not in the register map: read from seq (hierarchical)
  // as each setting's ring walk begins (the map) and as it ends (the run's length and start)
  logic [31:0] scan [16];
  bit          scanned [16];
  logic [5:0]  run_len [16];
  logic [4:0]  run_start [16];
  always @(posedge wck) begin
    if (u_lane.u_logic.u_seq.st == 4'd7 && u_lane.u_logic.u_seq.ai == 6'd0) begin
      scan[u_lane.u_logic.u_seq.s] = u_lane.u_logic.u_seq.okmap;
      scanned[u_lane.u_logic.u_seq.s] = 1;
    end
    if (u_lane.u_logic.u_seq.st == 4'd7 && u_lane.u_logic.u_seq.st_d != 4'd7) begin
      run_len[u_lane.u_logic.u_seq.s] = u_lane.u_logic.u_seq.len_fin;
      run_start[u_lane.u_logic.u_seq.s] = u_lane.u_logic.u_seq.start_fin;
    end
  end

  // diagnosis: +print_words_us=X prints 16 received words from X us on, with the live codes
  initial begin
    real pw;
    if ($value$plusargs("print_words_us=%f", pw)) begin
      #(pw * 1.0e6);
      repeat (16) begin
        @(posedge wck);
        $display("WORD %0.3f us: %032b (boost %0d pi %0d dac %0d iso %0d)", $realtime * 1e-6, word,
                 u_lane.boost, u_lane.pi_code, u_lane.dac_code, u_lane.iso);
      end
    end
  end

  real t_done = -1.0;
  always @(posedge done) if (t_done < 0.0) t_done = $realtime;
  real t_fail = -1.0;
  always @(posedge train_err) if (t_fail < 0.0) t_fail = $realtime;

  task automatic rd(input logic [5:0] a, output logic [31:0] v);
    reg_addr = a;
    #1;
    v = reg_rdata;
  endtask

  task automatic wr(input logic [5:0] a, input logic [31:0] v);
    @(negedge wck);
    reg_addr = a; reg_wdata = v; reg_we = 1'b1;
    @(posedge wck);
    #1;
    reg_we = 1'b0;
  endtask

  initial begin
    real tmax, post, tend;
    int nb, finished;
    bit p31;
    string bpath, wpath, ipath, cname;
    logic [31:0] v, status, result, codes, tw, ew, eb, nw;
    if (!$value$plusargs("tmax_us=%f", tmax)) tmax = 250.0;
    if (!$value$plusargs("post_us=%f", post)) post = 2.0;
    if (!$value$plusargs("wave_bits=%d", nb)) nb = 560;
    if (!$value$plusargs("case=%s", cname)) cname = "none";
    p31 = $test$plusargs("prbs31");
    foreach (scanned[i]) begin scanned[i] = 0; run_len[i] = '0; run_start[i] = '0; end
    #1 rst_n = 1'b0;               // the reset edge at t = 1 ps, released at 20 ns
    #19999 rst_n = 1'b1;
    // reset defaults train PRBS7; PRBS31 is one control write, made once the wck domain runs
    repeat (8) @(posedge wck);
    rd(6'h00, v);
    rnm::check(v == 32'h4553_5031, $sformatf("register ID reads ESP1 (0x%08x)", v));
    if (p31) wr(6'h02, 32'h1);
    while (!(done || train_err) && $realtime < tmax * 1.0e6) #1000;
    finished = done || train_err;
    tend = $realtime;
    rd(6'h01, status);
    rd(6'h10, result);
    rd(6'h16, codes);
    rd(6'h15, tw);
    $display("RESULT case = %s", cname);
    $display("RESULT finished = %0d", finished);
    $display("RESULT done = %0d", status[0]);
    $display("RESULT cal_err = %0d", status[1]);
    $display("RESULT train_err = %0d", status[2]);
    $display("RESULT state = %0d", status[7:4]);
    $display("RESULT cause = 0x%02x", status[15:8]);
    $display("RESULT train_time_us = %.4f", (status[0] ? t_done : (t_fail >= 0.0 ? t_fail : tend)) * 1.0e-6);
    $display("RESULT train_words = %0d", tw);
    $display("RESULT setting = %0d", result[3:0]);
    $display("RESULT pi_code = %0d", result[13:8]);
    $display("RESULT dac_code = %0d", result[21:16]);
    $display("RESULT best_run = %0d", result[29:24]);
    $display("RESULT live_boost = %0d", codes[3:0]);
    $display("RESULT live_pi_code = %0d", codes[13:8]);
    $display("RESULT live_dac_code = %0d", codes[21:16]);
    $display("RESULT live_iso = %0d", codes[24]);
    for (int s = 0; s < 16; s++) begin
      rd(6'h20 + 6'(s), v);
      $display("RESULT trim_%0d = %0d", s, v[5:0]);
    end
    for (int s = 0; s < 16; s++) $display("RESULT run_%0d = %0d %0d", s, run_len[s], run_start[s]);
    rd(6'h11, v);
    $display("RESULT trained_run = %0d %0d", v[5:0], v[12:8]);
    for (int s = 0; s < 16; s++)
      $display("RESULT scan_%0d = %s0x%08x", s, scanned[s] ? "" : "none ", scan[s]);
    if (status[0]) begin
      // the trained codes on live data: clear the counters, count for post_us
      rd(6'h02, v);
      wr(6'h02, (v & 32'h7) | 32'h200);
      #(post * 1.0e6);
      rd(6'h12, ew); rd(6'h13, eb); rd(6'h14, nw);
      $display("RESULT post_words = %0d", nw);
      $display("RESULT post_err_words = %0d", ew);
      $display("RESULT post_err_bits = %0d", eb);
      if ($value$plusargs("bathtub=%s", bpath)) u_lane.bathtub(bpath);
      if ($value$plusargs("wave=%s", wpath)) begin
        if (!$value$plusargs("inst=%s", ipath)) ipath = {wpath, ".inst"};
        u_lane.dump_wave(wpath, ipath, nb);
      end
    end
    $display("RESULT decisions = %0d %0d", u_lane.u_sa.ndec, u_lane.u_sb.ndec);
    $display("RESULT pi_steps = %0d", u_lane.u_pi.steps);
    $display("RESULT sim_us = %.3f", $realtime * 1.0e-6);
    $display("RESULT assertion_failures = %0d", rnm::fails);
    $finish;
  end
endmodule
