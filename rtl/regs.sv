// regs: the register block of eurus-span, on wck.
// Port: reg_addr (6-bit word address), reg_we and reg_wdata written on a rising wck edge,
// reg_rdata combinational from reg_addr. RO = read only (writes ignored), RW = read and write,
// W1 = write 1 to act (reads 0). Reset values train the lane with no register write.
//
// REGISTER MAP
//  addr  name          access  reset        fields
//  0x00  ID            RO      0x4553_5031  "ESP1"
//  0x01  STATUS        RO      0            [0] done [1] cal_err [2] train_err [7:4] state (0 trim boost,
//                                           1 SAR step, 2 range-end vote, 3 idle-versus-data test,
//                                           4 wait for data, 5 PI home, 6 scan point, 7 ring walk,
//                                           8 centre walk, 9 done, 10 failed, 11 trim refinement
//                                           votes, 12 centre count at a neighbour of an even run)
//                                           [15:8] cause: [8] trim ended at 0/63 still leaning,
//                                           [9] data seen during the trim, [10..13] time-out in trim,
//                                           wait, scan, centre, [14] best run < 8, [15] best run = 32
//  0x02  CTRL          RW/W1   0            [0] PRBS31 (0 = PRBS7) [1] invert the line before the
//                                           checker [2] loopback: the checker reads prbs_gen, not the
//                                           line; W1: [8] restart the training [9] clear the counters
//  0x03  VOTE_WORDS    RW      12           [7:0] words a vote counts (trim and idle test)
//  0x04  OFFNULL       RW      20           [4:0] codes the DAC moves off its null, the way with room
//  0x05  EYE_SETTLE    RW      4            [7:0] words a scan point settles before counting
//  0x06  EYE_COUNT     RW      64           [7:0] words a scan point counts
//  0x07  DAC_SETTLE    RW      2            [7:0] words a DAC code settles before a vote
//  0x08  BOOST_SETTLE  RW      4            [7:0] words a boost setting settles before its trim
//  0x09  DATA_WORDS    RW      16           [7:0] consecutive toggling words that accept data
//  0x0A  STEP_WORDS    RW      4            [7:0] words between PI steps of a walk
//  0x0B  WAIT_SET      RW      0            [3:0] boost setting of the wait for data
//  0x0C  TO_TRIM       RW      4096         [19:0] trim time-out, words
//  0x0D  TO_WAIT       RW      10000        [19:0] wait-for-data time-out, words
//  0x0E  TO_SCAN       RW      40960        [19:0] eye-scan time-out, words
//  0x0F  TO_CENTRE     RW      512          [19:0] centre-walk time-out, words
//  0x10  RESULT        RO      0x200000     [3:0] trained setting [13:8] trained PI code (target)
//                                           [21:16] its trim code [29:24] best run length
//  0x11  EYE_MAP       RO      0            bit c = PI code c error-free, at the trained setting
//  0x12  ERR_WORDS     RO      0            errored words since clear (saturating)
//  0x13  ERR_BITS      RO      0            errored bits since clear (saturating)
//  0x14  WORDS         RO      0            words checked since clear (saturating)
//  0x15  TRAIN_WORDS   RO      0            words from reset or restart to done or train_err
//  0x16  CODES         RO      -            live codes: [3:0] boost [13:8] pi_code [21:16] dac_code [24] iso
//  0x17  SCRATCH       RW      0            [31:0] free, for register-port tests
//  0x20+s TRIM[s]      RO      32           [5:0] trimmed DAC code of boost setting s (s = 0..15)
//  0x30+s RUN[s]       RO      0            [5:0] longest error-free run of setting s [12:8] its start
//  others              RO      0
//
// REASONS FOR THE COUNTS (architecture, "Training" and "Budgets"):
//  VOTE_WORDS 12: 384 decisions a vote; 16 settings x (6 steps + 2 refinement votes) x 12 words x
//   2 ns = 3.1 us of votes.
//  OFFNULL 20: the idle-versus-data step must exceed noise plus the samplers' mismatch, about 15-20
//   codes at setting 10 (R3-4); 20 and one direction keep it within 1..62 from any null.
//  EYE_SETTLE 4, EYE_COUNT 64: architecture; 512 points x 68 words x 2 ns = 70 us.
//  DAC_SETTLE 2: seq reads on each wck edge the word registered on the edge before, whose four bytes
//   left the demultiplexers (falling ck2g edges) 1.25 to 2.75 ns before that; so the third word read
//   after a code change (the first counted after 2 settle words) holds only bytes launched 1.25 to
//   2.75 ns after the change, which leaves the DAC, LA, samplers and demultiplexers 1.25 ns to
//   respond. With one settle word the first counted word would straddle the change.
//  EYE_SETTLE 4 (the same count for the PI): the checker's flag counted first after a PI step judges
//   a word launched 3.25 to 4.75 ns after the step, whose one word of history was launched 1.25 to
//   2.75 ns after it: the same 1.25 ns to respond. (The logic bench trains with the lane answering
//   1.25 ns late.)
//  BOOST_SETTLE 4: as EYE_SETTLE, for a boost change.
//  DATA_WORDS 16: the offset idle toggles only in isolated noisy words; 16 in a row (32 ns) is data.
//  STEP_WORDS 4: a walk step gets the settling time of a scan point.
//  WAIT_SET 0: the weakest boost, the highest DC gain: the largest swing at the LA input on either
//   channel, so that data toggles the words past the OFFNULL step (an open eye is not needed to see
//   transitions). A middle setting (8, the logic top's interface note) left the long channel's swing at
//   ff, with the band-limited CTLE, short of the 20-code step: the model's wait timed out.
//  TO_TRIM 4096: 1.95 x the longest trim at reset values (2098 words from reset to the wait, 448 of them
//   the refinement votes; a search ending at 63 votes once at 63 in place of the two refinement votes).
//  TO_WAIT 10000 (20 us): twice the far end's 10 us idle window; data arriving by then still
//   trains within 100 us (trim 4.2 + wait 20 + scan 71.7 + centre 0.8 = 96.7 us).
//  TO_SCAN 40960: 1.14 x the scan at reset values (512 x 68 + 16 x 64 = 35840 words).
//  TO_CENTRE 512: 1.31 x the longest centre phase at reset values (391 words: for an even run the PI
//   walks to both outer neighbours of the run and then to the kept code, 63 steps x 4 words at most,
//   and counts 4 + 64 words at each neighbour; seq's header, step 4). An odd run walks 32 steps at most.
module regs (
  input  logic        clk,          // wck
  input  logic        rst_n,        // synchronous-release reset of the wck domain
  input  logic [5:0]  addr,
  input  logic        we,
  input  logic [31:0] wdata,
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
  output logic [19:0] to_trim,
  output logic [19:0] to_wait,
  output logic [19:0] to_scan,
  output logic [19:0] to_centre,
  // trim codes and runs, written by seq
  input  logic        trim_we,
  input  logic [3:0]  trim_idx,
  input  logic [5:0]  trim_val,
  output logic [95:0] trims,
  input  logic        run_we,
  input  logic [3:0]  run_idx,
  input  logic [5:0]  run_len,
  input  logic [4:0]  run_start,
  // status
  input  logic        done,
  input  logic        cal_err,
  input  logic        train_err,
  input  logic [3:0]  state,
  input  logic [7:0]  cause,
  input  logic [3:0]  best_set,
  input  logic [5:0]  best_len,
  input  logic [5:0]  target,
  input  logic [31:0] best_map,
  input  logic [31:0] err_words,
  input  logic [31:0] err_bits,
  input  logic [31:0] words,
  input  logic [31:0] train_words,
  input  logic [3:0]  boost,
  input  logic [5:0]  pi_code,
  input  logic [5:0]  dac_code,
  input  logic        iso
);
  logic [2:0]  ctrl;
  logic [31:0] scratch;
  logic [10:0] runs [16];           // {start[4:0], len[5:0]} for each setting

  assign sel31    = ctrl[0];
  assign invert   = ctrl[1];
  assign loopback = ctrl[2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl         <= '0;
      restart      <= 1'b0;
      clear        <= 1'b0;
      vote_words   <= 8'd12;
      offnull      <= 5'd20;
      eye_settle   <= 8'd4;
      eye_count    <= 8'd64;
      dac_settle   <= 8'd2;
      boost_settle <= 8'd4;
      data_words   <= 8'd16;
      step_words   <= 8'd4;
      wait_set     <= 4'd0;
      to_trim      <= 20'd4096;
      to_wait      <= 20'd10000;
      to_scan      <= 20'd40960;
      to_centre    <= 20'd512;
      scratch      <= '0;
      for (int i = 0; i < 16; i++) begin
        trims[6 * i +: 6] <= 6'd32;
        runs[i]           <= '0;
      end
    end else begin
      restart <= we && (addr == 6'h02) && wdata[8];
      clear   <= we && (addr == 6'h02) && wdata[9];
      if (we) begin
        case (addr)
          6'h02: ctrl         <= wdata[2:0];
          6'h03: vote_words   <= wdata[7:0];
          6'h04: offnull      <= wdata[4:0];
          6'h05: eye_settle   <= wdata[7:0];
          6'h06: eye_count    <= wdata[7:0];
          6'h07: dac_settle   <= wdata[7:0];
          6'h08: boost_settle <= wdata[7:0];
          6'h09: data_words   <= wdata[7:0];
          6'h0A: step_words   <= wdata[7:0];
          6'h0B: wait_set     <= wdata[3:0];
          6'h0C: to_trim      <= wdata[19:0];
          6'h0D: to_wait      <= wdata[19:0];
          6'h0E: to_scan      <= wdata[19:0];
          6'h0F: to_centre    <= wdata[19:0];
          6'h17: scratch      <= wdata;
          default: ;
        endcase
      end
      if (trim_we) trims[6 * trim_idx +: 6] <= trim_val;
      if (run_we)  runs[run_idx] <= {run_start, run_len};
    end
  end

  always_comb begin
    rdata = 32'd0;
    case (addr)
      6'h00: rdata = 32'h4553_5031;
      6'h01: rdata = {16'd0, cause, state, 1'b0, train_err, cal_err, done};
      6'h02: rdata = {29'd0, ctrl};
      6'h03: rdata = {24'd0, vote_words};
      6'h04: rdata = {27'd0, offnull};
      6'h05: rdata = {24'd0, eye_settle};
      6'h06: rdata = {24'd0, eye_count};
      6'h07: rdata = {24'd0, dac_settle};
      6'h08: rdata = {24'd0, boost_settle};
      6'h09: rdata = {24'd0, data_words};
      6'h0A: rdata = {24'd0, step_words};
      6'h0B: rdata = {28'd0, wait_set};
      6'h0C: rdata = {12'd0, to_trim};
      6'h0D: rdata = {12'd0, to_wait};
      6'h0E: rdata = {12'd0, to_scan};
      6'h0F: rdata = {12'd0, to_centre};
      6'h10: rdata = {2'd0, best_len, 2'd0, trims[6 * best_set +: 6], 2'd0, target, 4'd0, best_set};
      6'h11: rdata = best_map;
      6'h12: rdata = err_words;
      6'h13: rdata = err_bits;
      6'h14: rdata = words;
      6'h15: rdata = train_words;
      6'h16: rdata = {7'd0, iso, 2'd0, dac_code, 2'd0, pi_code, 4'd0, boost};
      6'h17: rdata = scratch;
      default: begin
        if (addr[5:4] == 2'b10)      rdata = {26'd0, trims[6 * addr[3:0] +: 6]};
        else if (addr[5:4] == 2'b11) rdata = {19'd0, runs[addr[3:0]][10:6], 2'd0, runs[addr[3:0]][5:0]};
      end
    endcase
  end
endmodule
