// regs: the register block on wck (map, reset values and their reasons: docs/reference.md, "Registers").
// Writes are taken on a rising wck edge; rdata is combinational from addr, and reads 0 while the word
// domain is in reset: the registers reset synchronously, so they are unknown until wck's first edge.
module regs (
  input  logic        clk,          // wck
  input  logic        srst_n,       // synchronous reset
  input  logic [5:0]  addr,
  input  logic        we,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] wdata,        // [31:16] unused: no writable register is wider than 16 bits
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] rdata,
  // control
  output logic        sel31,
  output logic        invert,
  output logic        loopback,
  output logic        restart,      // one-cycle pulse
  output logic        clear,        // one-cycle pulse
  output logic [7:0]  vote_words,
  output logic [4:0]  offnull,
  output logic [7:0]  eye_settle,
  output logic [7:0]  eye_count,
  output logic [7:0]  dac_settle,
  output logic [7:0]  boost_settle,
  output logic [7:0]  data_words,
  output logic [7:0]  step_words,
  output logic [3:0]  wait_set,
  output logic [15:0] to_trim,
  output logic [15:0] to_wait,
  output logic [15:0] to_scan,
  output logic [14:0] to_centre,
  output logic        track,        // CTRL[3]
  output logic [9:0]  kp,
  output logic [7:0]  ki,
  output logic [15:0] lock_words,
  output logic        doff_we,      // a write of DOFF: seq takes doff_wv
  output logic [5:0]  doff_wv,
  // trim codes, written by seq
  input  logic        trim_we,
  input  logic [3:0]  trim_idx,
  input  logic [5:0]  trim_val,
  output logic [95:0] trims,
  // status
  input  logic        done,
  input  logic        cal_err,
  input  logic        train_err,
  input  logic        lock_err,
  input  logic [5:0]  doff,
  input  logic [5:0]  ecode,
  input  logic [12:0] integ,        // the loop's integral, 1/4096 step a word
  input  logic [3:0]  state,
  input  logic [7:0]  cause,
  input  logic [3:0]  best_set,
  input  logic [5:0]  best_len,
  input  logic [5:0]  target,
  input  logic [4:0]  best_start,
  input  logic [31:0] err_words,
  input  logic [31:0] err_bits,
  input  logic [31:0] words,
  input  logic [15:0] train_words,
  input  logic [3:0]  boost,
  input  logic [5:0]  pi_code,
  input  logic [5:0]  dac_code,
  input  logic        iso
);
  logic [3:0] ctrl;

  assign sel31    = ctrl[0];
  assign invert   = ctrl[1];
  assign loopback = ctrl[2];
  assign track    = ctrl[3];

  // FREQ: the far end's bit rate against the receiver's, ppm, positive when the far end is faster (the
  // code then ramps down). One ppm is 4.194 integral units (rtl/cdr.sv); 61/256 = 0.2383 ppm a unit.
  logic signed [20:0] ppm;
  assign ppm = -(($signed({{8{integ[12]}}, integ}) * 21'sd61) >>> 8);

  always_ff @(posedge clk) begin
    if (!srst_n) begin
      ctrl         <= '0;
      restart      <= 1'b0;
      clear        <= 1'b0;
      doff_we      <= 1'b0;
      doff_wv      <= 6'd16;
      kp           <= 10'd512;
      ki           <= 8'd16;
      lock_words   <= 16'd1024;
      vote_words   <= 8'd12;
      offnull      <= 5'd20;
      eye_settle   <= 8'd4;
      eye_count    <= 8'd64;
      dac_settle   <= 8'd2;
      boost_settle <= 8'd4;
      data_words   <= 8'd16;
      step_words   <= 8'd4;
      wait_set     <= 4'd0;
      to_trim      <= 16'd4096;
      to_wait      <= 16'd10000;
      to_scan      <= 16'd40960;
      to_centre    <= 15'd512;
      for (int i = 0; i < 16; i++) trims[6 * i +: 6] <= 6'd32;
    end else begin
      restart <= we && (addr == 6'h02) && wdata[8];
      clear   <= we && (addr == 6'h02) && wdata[9];
      doff_we <= we && (addr == 6'h19);
      if (we) begin
        case (addr)
          6'h02: ctrl         <= wdata[3:0];
          6'h03: vote_words   <= wdata[7:0];
          6'h04: offnull      <= wdata[4:0];
          6'h05: eye_settle   <= wdata[7:0];
          6'h06: eye_count    <= wdata[7:0];
          6'h07: dac_settle   <= wdata[7:0];
          6'h08: boost_settle <= wdata[7:0];
          6'h09: data_words   <= wdata[7:0];
          6'h0A: step_words   <= wdata[7:0];
          6'h0B: wait_set     <= wdata[3:0];
          6'h0C: to_trim      <= wdata[15:0];
          6'h0D: to_wait      <= wdata[15:0];
          6'h0E: to_scan      <= wdata[15:0];
          6'h0F: to_centre    <= wdata[14:0];
          6'h17: kp           <= wdata[9:0];
          6'h18: ki           <= wdata[7:0];
          6'h19: doff_wv      <= wdata[5:0];
          6'h1A: lock_words   <= wdata[15:0];
          default: ;
        endcase
      end
      if (trim_we) trims[6 * trim_idx +: 6] <= trim_val;
    end
  end

  always_comb begin
    rdata = 32'd0;
    if (srst_n) begin
      case (addr)
        6'h00: rdata = 32'h4553_5031;
        6'h01: rdata = {16'd0, cause, state, lock_err, train_err, cal_err, done};
        6'h02: rdata = {28'd0, ctrl};
        6'h03: rdata = {24'd0, vote_words};
        6'h04: rdata = {27'd0, offnull};
        6'h05: rdata = {24'd0, eye_settle};
        6'h06: rdata = {24'd0, eye_count};
        6'h07: rdata = {24'd0, dac_settle};
        6'h08: rdata = {24'd0, boost_settle};
        6'h09: rdata = {24'd0, data_words};
        6'h0A: rdata = {24'd0, step_words};
        6'h0B: rdata = {28'd0, wait_set};
        6'h0C: rdata = {16'd0, to_trim};
        6'h0D: rdata = {16'd0, to_wait};
        6'h0E: rdata = {16'd0, to_scan};
        6'h0F: rdata = {17'd0, to_centre};
        6'h10: rdata = {2'd0, best_len, 2'd0, trims[6 * best_set +: 6], 2'd0, target, 4'd0, best_set};
        6'h11: rdata = {19'd0, best_start, 2'd0, best_len};
        6'h12: rdata = err_words;
        6'h13: rdata = err_bits;
        6'h14: rdata = words;
        6'h15: rdata = {16'd0, train_words};
        6'h16: rdata = {7'd0, iso, 2'd0, dac_code, 2'd0, pi_code, 4'd0, boost};
        6'h17: rdata = {22'd0, kp};
        6'h18: rdata = {24'd0, ki};
        6'h19: rdata = {18'd0, ecode, 2'd0, doff};
        6'h1A: rdata = {16'd0, lock_words};
        6'h1B: rdata = {{11{ppm[20]}}, ppm};
        default: if (addr[5:4] == 2'b10) rdata = {26'd0, trims[6 * addr[3:0] +: 6]};   // TRIM[s]
      endcase
    end
  end
endmodule
