// seq: the training sequencer (docs/reference.md, "Training"), one step a wck edge.
// Two resets: rst_n asynchronous, only on the code and flag registers, which drive pins while wck is
// stopped; srst_n synchronous on the rest, which are unknown until the first wck edge after the release.
// The code registers (boost, pi_code, ecode, dac_code, iso) change together on one wck edge.
// Tracking mode (docs/reference.md, "Tracking"): with `track` set at the end of the wait for data, the
// loop (rtl/cdr.sv) closes, holds LOCK_WORDS words, and the eye scan and centre then step the data
// offset doff (data code = edge code + doff) instead of pi_code; tmode marks such a training. The loop
// votes only while the data sampler sits 8 to 24 steps (a quarter to three quarters of a UI) after the
// edge sampler (vote_en); elsewhere d does not give the bits either side of a transition and the loop
// holds its frequency. So the tracking scan visits its 32 offsets in an order that alternates offsets
// inside that window with offsets outside it (tpt), and counts a point only once pi_code has reached
// it; the loop pulls back at each offset inside. pi_code,
// the live data code, is never loaded: each word it steps at most one code toward its goal, which is
// the scan's code with tracking off and the edge code + doff with it on; the edge code follows
// pi_code - doff with the loop open and the loop's code with it closed, one step a word (R9-3).
module seq (
  input  logic        clk,           // wck
  input  logic        rst_n,         // asynchronous reset of the code and flag registers
  input  logic        srst_n,        // synchronous reset of the other registers
  input  logic        restart,       // one-cycle pulse from regs
  input  logic [31:0] word,          // received word, bit 0 the earliest
  input  logic        chk_err,       // prbs_chk: the previous word was errored
  // counts and settings from regs
  input  logic [7:0]  vote_words,
  input  logic [7:0]  dac_settle,
  input  logic [7:0]  boost_settle,
  input  logic [7:0]  eye_settle,
  input  logic [7:0]  eye_count,
  input  logic [7:0]  data_words,
  input  logic [7:0]  step_words,
  input  logic [4:0]  offnull,
  input  logic [3:0]  wait_set,
  input  logic [15:0] to_trim,
  input  logic [15:0] to_wait,
  input  logic [15:0] to_scan,
  input  logic [14:0] to_centre,
  input  logic        track,         // CTRL.track: the loop closes at the end of the wait for data
  input  logic [15:0] lock_words,    // words the loop locks before the scan
  input  logic        doff_we,       // a write of DOFF (regs)
  input  logic [5:0]  doff_wv,
  input  logic [5:0]  etarget,       // the loop's edge code, acc's registered top bits (rtl/cdr.sv)
  input  logic [95:0] trims,         // trim[s] = trims[6s+5:6s], held in regs
  // trim results written into regs
  output logic        trim_we,
  output logic [3:0]  trim_idx,
  output logic [5:0]  trim_val,
  // to the analog lane
  output logic [3:0]  boost,
  output logic [5:0]  pi_code,
  output logic [5:0]  pi_next,       // pi_code's next value: the PI lines' bank takes its decode
  output logic [5:0]  ecode,         // the edge PI's code
  output logic [5:0]  e_next,        // ecode's next value, for the same bank
  output logic [5:0]  doff,          // the data code's offset from the edge code
  output logic        cdr_run,       // the loop closed
  output logic        vote_en,       // the loop's votes count (the data sampler away from the edge)
  output logic [5:0]  dac_code,
  output logic        iso,
  // status
  output logic        done,
  output logic        cal_err,
  output logic        train_err,
  output logic [3:0]  state_o,
  output logic [7:0]  cause,         // STATUS[15:8]
  output logic [3:0]  best_set,
  output logic [5:0]  best_len,
  output logic [5:0]  target,
  output logic [4:0]  best_start,    // start of the trained setting's run (ring code 0..31)
  output logic [15:0] train_words    // words from reset or restart to done or train_err, saturating
);
  localparam logic [5:0] MIN_RUN = 6'd8;   // a best run under 8 codes is no eye

  typedef enum logic [3:0] {
    T_BOOST = 4'd0, T_STEP = 4'd1, T_END = 4'd2, T_IDLE = 4'd3,
    WAIT    = 4'd4, S_HOME = 4'd5, S_PT  = 4'd6, S_ANA  = 4'd7,
    C_WALK  = 4'd8, DONE   = 4'd9, FAIL  = 4'd10,
    T_REF   = 4'd11,               // added after 0..10 were in STATUS: the codes keep their meaning
    C_NBR   = 4'd12,
    LOCK    = 4'd13                // tracking mode: the loop locks after the wait for data
  } state_t;

  state_t       st;
  logic [3:0]   s;            // boost setting being trimmed or scanned
  logic [2:0]   bitpos;       // SAR bit under trial
  logic [5:0]   code;         // SAR result so far, then the refinement's kept code
  logic         rsec;         // refinement: 0 = voting at c, 1 = voting at c + 1
  logic [13:0]  acc_c;        // refinement: the ones-count of the vote at c
  logic [16:0]  wcnt;         // words since this measurement began
  logic [13:0]  acc;          // ones, toggling words or errored words of this measurement
  logic [15:0]  pcnt;         // words since this phase began (time-out), saturating
  logic [7:0]   cons;         // consecutive words with a transition (wait for data)
  logic [31:0]  okmap;        // error-free PI codes of the setting being scanned
  logic [5:0]   ai;           // ring walk position 0..63
  logic [6:0]   cur, slen;    // ring walk: current run and longest run
  logic [5:0]   send;         // position where the longest run ended
  logic [15:0][4:0] run_st;   // each setting's run start, for the winner of the tie rule
  logic [3:0]   band_lo, cur_lo;   // tie rule: widest band of adjacent settings at the longest run,
  logic [4:0]   band_w, cur_w;     // and the band ending at the last setting (width 0: none)
  logic [5:0]   goal;         // centre: the code the PI walks to (a neighbour, then the target)
  logic [1:0]   cph;          // centre: 0 to the first neighbour, 1 to the second, 2 to the target
  logic         nb_rfirst;    // centre: the first neighbour counted is the right one
  logic [13:0]  nb_cnt;       // centre: the errored words counted at the first neighbour
  logic         tmode;        // a tracking-mode training: the scan and centre step doff

  // the code the scan and centre step: pi_code, or doff in tracking mode
  logic [5:0]   sc;
  assign sc = tmode ? doff : pi_code;
  assign cdr_run = track && tmode;
  logic [4:0]   d_off_act;    // the data code's offset from the edge code as applied, on the 32-code ring
  assign d_off_act = pi_code[4:0] - ecode[4:0];
  assign vote_en = (d_off_act >= 5'd8) && (d_off_act <= 5'd24);
  logic         arrived;      // tracking: pi_code at the edge code + doff
  assign arrived = (pi_code == ecode + doff);
  logic [4:0]   pidx;         // tracking scan: the point's place in tpt's order

  // the tracking scan's order of the 32 offsets: 8, 0, 9, 1, .. 15, 7, then 16, 25, 17, 26, .. 22, 31, 23,
  // 24; an offset outside 8..24 (no votes) is never next to another one, and a walk is 9 steps at most
  function automatic logic [5:0] tpt(input logic [4:0] i);
    if (i < 5'd16)       return i[0] ? {3'd0, i[3:1]} : 6'd8 + {3'd0, i[3:1]};
    else if (i == 5'd31) return 6'd24;
    else                 return i[0] ? 6'd25 + {3'd0, i[3:1]} : 6'd16 + {3'd0, i[3:1]};
  endfunction
  logic [5:0]   home;         // where the scan starts: code 0, or tpt(0) = 8 in tracking mode
  assign home = tmode ? 6'd8 : 6'd0;

  // ---- the word's contributions
  function automatic logic [5:0] pop32(input logic [31:0] x);
    logic [5:0] n;
    n = 6'd0;
    for (int i = 0; i < 32; i++) n = n + {5'd0, x[i]};
    return n;
  endfunction

  logic [5:0] ones;
  logic       tog;
  assign ones = pop32(word);
  assign tog  = (word != 32'h0000_0000) && (word != 32'hFFFF_FFFF);

  function automatic logic [5:0] trim_of(input logic [95:0] t, input logic [3:0] i);
    return t[6 * i +: 6];
  endfunction

  // OFFNULL codes off a null, the way with room
  function automatic logic [5:0] off_null(input logic [5:0] c, input logic [4:0] off);
    if (c >= 6'd32) return c - {1'b0, off};
    else            return c + {1'b0, off};
  endfunction

  // ---- the measurement in the current state: settle words, then counted words
  logic [16:0] m_settle, m_len, m_last_at;
  logic [5:0]  m_inc;
  logic        m_in, m_last;
  logic [13:0] acc_n;
  always_comb begin
    m_settle = 17'd0;
    m_len    = 17'd1;
    m_inc    = 6'd0;
    case (st)
      T_BOOST:      begin m_settle = {9'd0, boost_settle}; m_len = 17'd1; end
      T_STEP, T_END, T_REF: begin m_settle = {9'd0, dac_settle}; m_len = {9'd0, vote_words}; m_inc = ones; end
      T_IDLE:       begin m_settle = {9'd0, dac_settle}; m_len = {9'd0, vote_words}; m_inc = {5'd0, tog}; end
      S_PT, C_NBR:  begin m_settle = {9'd0, eye_settle}; m_len = {9'd0, eye_count}; m_inc = {5'd0, chk_err}; end
      S_HOME, C_WALK: begin m_settle = 17'd0; m_len = {9'd0, step_words}; end
      default:      ;
    endcase
    if (m_len == 17'd0) m_len = 17'd1;      // a count of 0 words is taken as 1
    m_last_at = m_settle + m_len - 17'd1;
    m_in      = (wcnt >= m_settle);
    m_last    = (wcnt == m_last_at);
    acc_n     = m_in ? acc + {8'd0, m_inc} : acc;
  end

  logic [13:0] half;         // H = 16 x VOTE_WORDS, half the decisions of a vote
  logic too_many, too_few;   // ones > H, ones < H (equal is neither)
  assign half     = {2'd0, vote_words, 4'd0};
  assign too_many = acc_n > half;
  assign too_few  = acc_n < half;

  function automatic logic [13:0] dist_h(input logic [13:0] n, input logic [13:0] h);
    return (n >= h) ? n - h : h - n;
  endfunction
  logic up_nearer;           // refinement: the vote at c + 1 (acc_n) strictly nearer to H than at c
  assign up_nearer = dist_h(acc_n, half) < dist_h(acc_c, half);

  logic [5:0] sar_c, ref_k;  // the SAR's code after this trial; the refinement's kept code
  assign sar_c = too_many ? code : (code | (6'd1 << bitpos));
  assign ref_k = up_nearer ? code + 6'd1 : code;

  // ---- the ring walk's next values
  logic       ok_here;
  logic [6:0] cur_n;
  assign ok_here = okmap[ai[4:0]];
  assign cur_n   = ok_here ? cur + 7'd1 : 7'd0;
  logic [5:0] len_fin;       // the setting's longest run, capped at the ring's 32
  logic [4:0] start_fin;
  logic [6:0] slen_fin;
  logic [5:0] send_fin;
  always_comb begin
    slen_fin  = (cur_n > slen) ? cur_n : slen;
    send_fin  = (cur_n > slen) ? ai : send;
    len_fin   = (slen_fin >= 7'd32) ? 6'd32 : slen_fin[5:0];
    start_fin = (len_fin == 6'd32) ? 5'd0 : send_fin[4:0] - len_fin[4:0] + 5'd1;
  end

  // ---- the tie rule's next band state, for setting s with run len_fin (valid at the ring walk's end)
  logic [5:0] nb_len;
  logic [3:0] nb_lo, nc_lo, nb_mid;
  logic [4:0] nb_w, nc_w, nb_st;
  always_comb begin
    nb_len = best_len; nb_lo = band_lo; nb_w = band_w; nc_lo = cur_lo; nc_w = cur_w;
    if (len_fin > best_len) begin                    // a new longest run: a band of one
      nb_len = len_fin; nc_lo = s; nc_w = 5'd1; nb_lo = s; nb_w = 5'd1;
    end else if (len_fin == best_len) begin          // tied: extend the band ending at s - 1
      if (cur_w == 5'd0) begin nc_lo = s; nc_w = 5'd1; end
      else               nc_w = cur_w + 5'd1;
      if (nc_w > band_w) begin nb_lo = nc_lo; nb_w = nc_w; end   // strictly wider
    end else begin
      nc_w = 5'd0;
    end
    nb_mid = nb_lo + 4'((nb_w - 5'd1) >> 1);         // an even band rounds to the weaker boost
    nb_st  = (nb_mid == s) ? start_fin : run_st[nb_mid];
  end

  // the scan's end: the winner's centre, odd run its middle c, even run c or c + 1 after counting at
  // its outer neighbours lft and rgt
  logic [5:0] win_c, win_lft, win_rgt;
  assign win_c   = {1'b0, nb_st} + ((nb_len - 6'd1) >> 1);
  assign win_lft = {1'b0, nb_st} - 6'd1;
  assign win_rgt = {1'b0, nb_st} + nb_len;

  // ---- the phase time-out
  logic timed_out;
  always_comb begin
    case (st)
      T_BOOST, T_STEP, T_END, T_REF, T_IDLE: timed_out = pcnt >= to_trim;
      WAIT:                                  timed_out = pcnt >= to_wait;
      S_HOME, S_PT, S_ANA:                   timed_out = pcnt >= to_scan;
      C_WALK, C_NBR:                         timed_out = pcnt >= {1'b0, to_centre};
      default:                               timed_out = 1'b0;
    endcase
  end

  // the PI's next step toward a target, the shorter way round the 64-code ring
  function automatic logic [5:0] step_to(input logic [5:0] p, input logic [5:0] t);
    logic [5:0] diff;
    diff = t - p;                             // mod 64
    if (diff == 6'd0)       return p;
    else if (diff <= 6'd32) return p + 6'd1;
    else                    return p - 6'd1;
  endfunction

  // the distance of two codes on the 64-code ring (the steps of a walk)
  function automatic logic [5:0] dist64(input logic [5:0] p, input logic [5:0] t);
    logic [5:0] diff;
    diff = t - p;                             // mod 64
    return (diff <= 6'd32) ? diff : 6'd0 - diff;
  endfunction
  logic right_first;         // even run: the right neighbour is strictly nearer to the PI
  assign right_first = dist64(sc, win_rgt) < dist64(sc, win_lft);

  // centre, even run: the outer neighbours of the run s .. s + L - 1, from target = c = s + L/2 - 1
  logic [5:0] half_len, nb_left, nb_right, nbr_k;
  logic [13:0] cnt_left, cnt_right;
  assign half_len  = {1'b0, best_len[5:1]};
  assign nb_left   = target - half_len;              // s - 1 (63 when s = 0)
  assign nb_right  = target + half_len + 6'd1;       // s + L
  assign cnt_left  = nb_rfirst ? acc_n : nb_cnt;     // valid at the second count's last word
  assign cnt_right = nb_rfirst ? nb_cnt : acc_n;
  assign nbr_k     = (cnt_right < cnt_left) ? target + 6'd1 : target;   // equal counts keep c

  assign state_o = st;

  // ---- the next state (d), from the state and the inputs
  state_t       st_d;
  logic [3:0]   s_d, boost_d, best_set_d, band_lo_d, cur_lo_d, trim_idx_d;
  logic [2:0]   bitpos_d;
  logic [5:0]   code_d, pi_code_d, dac_code_d, best_len_d, target_d, goal_d, ai_d, send_d, trim_val_d;
  logic         rsec_d, iso_d, done_d, cal_err_d, train_err_d, nb_rfirst_d, trim_we_d;
  logic [13:0]  acc_c_d, acc_d, nb_cnt_d;
  logic [16:0]  wcnt_d;
  logic [15:0]  pcnt_d, train_words_d;
  logic [7:0]   cons_d, cause_d;
  logic [31:0]  okmap_d;
  logic [6:0]   cur_d, slen_d;
  logic [15:0][4:0] run_st_d;
  logic [4:0]   band_w_d, cur_w_d, best_start_d;
  logic [1:0]   cph_d;
  logic [5:0]   sc_d, doff_d, ecode_d;
  logic         tmode_d, doff_ld;
  logic [4:0]   pidx_d;

  always_comb begin
    st_d = st; s_d = s; bitpos_d = bitpos; code_d = code; rsec_d = rsec; acc_c_d = acc_c;
    wcnt_d = wcnt; acc_d = acc; pcnt_d = pcnt; cons_d = cons; okmap_d = okmap; ai_d = ai;
    cur_d = cur; slen_d = slen; send_d = send; run_st_d = run_st;
    band_lo_d = band_lo; band_w_d = band_w; cur_lo_d = cur_lo; cur_w_d = cur_w;
    goal_d = goal; cph_d = cph; nb_rfirst_d = nb_rfirst; nb_cnt_d = nb_cnt;
    boost_d = boost; pi_code_d = pi_code; dac_code_d = dac_code; iso_d = iso;
    done_d = done; cal_err_d = cal_err; train_err_d = train_err; cause_d = cause;
    best_set_d = best_set; best_len_d = best_len; best_start_d = best_start; target_d = target;
    train_words_d = train_words;
    trim_we_d = trim_we; trim_idx_d = trim_idx; trim_val_d = trim_val;
    sc_d = sc; tmode_d = tmode; pidx_d = pidx; doff_ld = 1'b0;
    if (restart) begin
      tmode_d = 1'b0;                                     // the loop opens; the codes walk from where they are
      st_d = T_BOOST; s_d = 4'd0; bitpos_d = 3'd5; code_d = 6'd0;
      wcnt_d = '0; acc_d = '0; pcnt_d = '0; cons_d = '0;
      boost_d = 4'd0; dac_code_d = 6'd32; iso_d = 1'b1;   // the PI stays; it walks home before the scan
      done_d = 1'b0; cal_err_d = 1'b0; train_err_d = 1'b0; cause_d = '0;
      best_set_d = '0; best_len_d = '0; best_start_d = '0; target_d = '0;
      band_lo_d = '0; band_w_d = '0; cur_lo_d = '0; cur_w_d = '0;
      train_words_d = '0;
      trim_we_d = 1'b0;
    end else begin
      trim_we_d = 1'b0;
      if (st != DONE && st != FAIL && train_words != 16'hFFFF) train_words_d = train_words + 16'd1;
      if (pcnt != 16'hFFFF) pcnt_d = pcnt + 16'd1;
      wcnt_d = wcnt + 17'd1;
      acc_d  = acc_n;

      if (timed_out) begin
        st_d = FAIL; train_err_d = 1'b1; iso_d = 1'b0;
        case (st)
          T_BOOST, T_STEP, T_END, T_REF, T_IDLE: cause_d[2] = 1'b1;
          WAIT:                                  cause_d[3] = 1'b1;
          S_HOME, S_PT, S_ANA:                   cause_d[4] = 1'b1;
          default:                               cause_d[5] = 1'b1;   // C_WALK, C_NBR
        endcase
      end else begin
        case (st)
          // ---------------- trim
          T_BOOST: if (m_last) begin                 // boost = s has settled: first SAR trial
            st_d = T_STEP; bitpos_d = 3'd5; code_d = 6'd0; dac_code_d = 6'd32;
            wcnt_d = '0; acc_d = '0;
          end
          T_STEP: if (m_last) begin
            code_d = sar_c; wcnt_d = '0; acc_d = '0;
            if (bitpos != 3'd0) begin
              bitpos_d   = bitpos - 3'd1;
              dac_code_d = sar_c | (6'd1 << (bitpos - 3'd1));
            end else if (sar_c == 6'd63) begin
              st_d = T_END; dac_code_d = sar_c;      // no code 64: the range-end vote, no refinement
            end else begin
              st_d = T_REF; rsec_d = 1'b0; dac_code_d = sar_c;
            end
          end
          T_REF: if (m_last) begin                   // the refinement votes, at c then at c + 1
            wcnt_d = '0; acc_d = '0;
            if (!rsec) begin
              // a search ending at 0: this vote at code 0 is its range-end vote
              if (code == 6'd0 && too_many) begin
                cal_err_d = 1'b1; cause_d[0] = 1'b1;
              end
              acc_c_d = acc_n; rsec_d = 1'b1; dac_code_d = code + 6'd1;
            end else begin
              code_d = ref_k; st_d = T_IDLE; dac_code_d = off_null(ref_k, offnull);
            end
          end
          T_END: if (m_last) begin                   // the range-end vote of a search ending at 63
            if (code == 6'd63 && too_few) begin
              cal_err_d = 1'b1; cause_d[0] = 1'b1;
            end
            st_d = T_IDLE; dac_code_d = off_null(code, offnull); wcnt_d = '0; acc_d = '0;
          end
          T_IDLE: if (m_last) begin                  // idle versus data
            if ({acc_n, 1'b0} > {7'd0, vote_words}) begin
              cal_err_d = 1'b1; cause_d[1] = 1'b1;
            end
            trim_we_d = 1'b1; trim_idx_d = s; trim_val_d = code;
            wcnt_d = '0; acc_d = '0;
            if (s == 4'd15) begin
              st_d = WAIT; s_d = 4'd0; iso_d = 1'b0; pcnt_d = '0; cons_d = '0;
              boost_d = wait_set;
              // trim[15] reaches regs on this same edge: take it from code when WAIT_SET = 15
              dac_code_d = off_null((wait_set == 4'd15) ? code : trim_of(trims, wait_set), offnull);
            end else begin
              st_d = T_BOOST; s_d = s + 4'd1; boost_d = s + 4'd1; dac_code_d = 6'd32;
            end
          end
          // ---------------- wait for data
          WAIT: begin
            cons_d = tog ? ((cons == 8'hFF) ? cons : cons + 8'd1) : 8'd0;
            if (tog && (cons + 8'd1 >= data_words)) begin
              pcnt_d = '0; wcnt_d = '0; acc_d = '0;
              if (track) begin st_d = LOCK; tmode_d = 1'b1; doff_ld = 1'b1; end   // the loop locks at offset 16
              else       st_d = S_HOME;
            end
          end
          // ---------------- tracking mode: the loop locks at the wait's setting
          LOCK: if (pcnt >= lock_words) begin
            st_d = S_HOME; pcnt_d = '0; wcnt_d = '0; acc_d = '0;
          end
          // ---------------- eye scan
          S_HOME: if (sc == home) begin
            st_d = S_PT; pidx_d = 5'd0; s_d = 4'd0; boost_d = 4'd0; dac_code_d = trim_of(trims, 4'd0);
            okmap_d = '0; wcnt_d = '0; acc_d = '0;
          end else if (m_last) begin
            sc_d = step_to(sc, home); wcnt_d = '0;
          end
          S_PT: if (tmode && !arrived) begin         // tracking: pi_code still walking to the point
            wcnt_d = '0; acc_d = '0;
          end else if (m_last) begin                 // serpentine: even s up, odd s down
            okmap_d[sc[4:0]] = (acc_n == 14'd0);
            wcnt_d = '0; acc_d = '0;
            if (tmode && !s[0] && pidx != 5'd31)      begin pidx_d = pidx + 5'd1; sc_d = tpt(pidx + 5'd1); end
            else if (tmode && s[0] && pidx != 5'd0)   begin pidx_d = pidx - 5'd1; sc_d = tpt(pidx - 5'd1); end
            else if (!tmode && !s[0] && sc != 6'd31)  sc_d = sc + 6'd1;
            else if (!tmode && s[0] && sc != 6'd0)    sc_d = sc - 6'd1;
            else begin
              st_d = S_ANA; ai_d = '0; cur_d = '0; slen_d = '0; send_d = '0;
            end
          end
          S_ANA: begin                               // the ring walked twice, positions 0..63
            cur_d = cur_n; slen_d = slen_fin; send_d = send_fin; ai_d = ai + 6'd1;
            if (ai == 6'd63) begin
              run_st_d[s] = start_fin;
              band_lo_d = nb_lo; band_w_d = nb_w; cur_lo_d = nc_lo; cur_w_d = nc_w;
              best_len_d = nb_len; best_set_d = nb_mid; best_start_d = nb_st;   // the tie rule so far
              if (s == 4'd15) begin
                if (nb_len < MIN_RUN || nb_len == 6'd32) begin
                  st_d = FAIL; train_err_d = 1'b1;
                  if (nb_len < MIN_RUN) cause_d[6] = 1'b1; else cause_d[7] = 1'b1;
                end else begin
                  st_d = C_WALK; pcnt_d = '0; wcnt_d = '0;
                  boost_d = nb_mid; dac_code_d = trim_of(trims, nb_mid);
                  // the run's middle c; an odd run walks straight to it
                  target_d = win_c;
                  if (nb_len[0]) begin
                    goal_d = win_c; cph_d = 2'd2;
                  end else begin                           // even: the nearer neighbour first
                    cph_d = 2'd0;
                    nb_rfirst_d = right_first;
                    goal_d = right_first ? win_rgt : win_lft;
                  end
                end
              end else begin
                st_d = S_PT; s_d = s + 4'd1; boost_d = s + 4'd1; dac_code_d = trim_of(trims, s + 4'd1);
                okmap_d = '0; wcnt_d = '0; acc_d = '0;
              end
            end
          end
          // ---------------- centre
          C_WALK: if (sc == goal) begin
            wcnt_d = '0; acc_d = '0;
            if (cph == 2'd2) begin
              st_d = DONE; done_d = 1'b1;
            end else begin
              st_d = C_NBR;                          // count at this neighbour
            end
          end else if (m_last) begin
            sc_d = step_to(sc, goal); wcnt_d = '0;
          end
          C_NBR: if (m_last) begin                   // a neighbour of an even run counted
            st_d = C_WALK; wcnt_d = '0; acc_d = '0;
            if (cph == 2'd0) begin
              nb_cnt_d = acc_n; cph_d = 2'd1;
              goal_d = nb_rfirst ? nb_left : nb_right;
            end else begin
              target_d = nbr_k; goal_d = nbr_k; cph_d = 2'd2;
            end
          end
          default:                                   // DONE, FAIL: hold every code
            if (track && !tmode) tmode_d = 1'b1;     // tracking entered after a training
        endcase
      end
    end
    // the codes: the scan's code to its register; pi_code one step toward its goal; the edge code
    doff_d = doff;
    if (tmode) doff_d = sc_d; else pi_code_d = sc_d;
    if (doff_ld) doff_d = 6'd16;                  // half a UI: inside the window where the loop votes
    if (doff_we) doff_d = doff_wv;
    if (tmode) begin
      ecode_d   = track ? etarget : ecode;
      pi_code_d = step_to(pi_code, ecode_d + doff_d);
    end else
      ecode_d   = step_to(ecode, pi_code_d - doff_d);
  end

  always_ff @(posedge clk) begin
    if (!srst_n) begin
      st <= T_BOOST; s <= 4'd0; bitpos <= 3'd5; code <= 6'd0; rsec <= 1'b0; acc_c <= '0;
      wcnt <= '0; acc <= '0; pcnt <= '0; cons <= '0;
      okmap <= '0; ai <= '0; cur <= '0; slen <= '0; send <= '0; run_st <= '0;
      band_lo <= '0; band_w <= '0; cur_lo <= '0; cur_w <= '0;
      goal <= '0; cph <= '0; nb_rfirst <= 1'b0; nb_cnt <= '0;
      tmode <= 1'b0; doff <= 6'd16; pidx <= '0;
      cause <= '0; best_set <= '0; best_len <= '0; best_start <= '0; target <= '0;
      train_words <= '0;
      trim_we <= 1'b0; trim_idx <= '0; trim_val <= '0;
    end else begin
      st <= st_d; s <= s_d; bitpos <= bitpos_d; code <= code_d; rsec <= rsec_d; acc_c <= acc_c_d;
      wcnt <= wcnt_d; acc <= acc_d; pcnt <= pcnt_d; cons <= cons_d;
      okmap <= okmap_d; ai <= ai_d; cur <= cur_d; slen <= slen_d; send <= send_d; run_st <= run_st_d;
      band_lo <= band_lo_d; band_w <= band_w_d; cur_lo <= cur_lo_d; cur_w <= cur_w_d;
      goal <= goal_d; cph <= cph_d; nb_rfirst <= nb_rfirst_d; nb_cnt <= nb_cnt_d;
      tmode <= tmode_d; doff <= doff_d; pidx <= pidx_d;
      cause <= cause_d; best_set <= best_set_d; best_len <= best_len_d; best_start <= best_start_d;
      target <= target_d;
      train_words <= train_words_d;
      trim_we <= trim_we_d; trim_idx <= trim_idx_d; trim_val <= trim_val_d;
    end
  end

  assign pi_next = pi_code_d;
  assign e_next  = ecode_d;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      boost <= 4'd0; pi_code <= 6'd0; ecode <= 6'd0; dac_code <= 6'd32; iso <= 1'b1;
      done <= 1'b0; cal_err <= 1'b0; train_err <= 1'b0;
    end else begin
      boost <= boost_d; pi_code <= pi_code_d; ecode <= ecode_d; dac_code <= dac_code_d; iso <= iso_d;
      done <= done_d; cal_err <= cal_err_d; train_err <= train_err_d;
    end
  end
endmodule
