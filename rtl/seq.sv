// seq: the training sequencer of eurus-span (architecture, "Training"; the logic top's interface note).
// Everything runs on wck, one step a word (2 ns). After reset (or a restart) it runs by itself:
//
// 1. TRIM, iso = 1 (front-end input isolated), for each boost setting s = 0..15:
//    boost = s, wait BOOST_SETTLE words; then a 6-step binary search (SAR) over dac_code, MSB first:
//    each trial code is held DAC_SETTLE words, then the vote counts the ones among all decisions (both
//    samplers: every bit of VOTE_WORDS words, 32 x VOTE_WORDS decisions, half of them H = 16 x
//    VOTE_WORDS). TIE RULE OF THE VOTE: "too many ones" only when the ones outnumber the zeros strictly
//    (ones > H); equal counts are "not too many ones", so the trial bit is kept. A higher code gives
//    more ones, so the search ends at the highest code c whose vote is not too many ones: the null lies
//    between c and c + 1, on average half a code above c.
//    REFINEMENT (state T_REF, when c < 63): two fresh votes, first at code c, then at code c + 1, each
//    held DAC_SETTLE words and then counting VOTE_WORDS words as a trial does; the code whose ones-count
//    is nearer to H is kept. TIE RULE OF THE REFINEMENT: c + 1 is kept only when |ones(c + 1) - H| <
//    |ones(c) - H| strictly; equal distances keep c. So the trim ends on the nearer of the two codes
//    that bracket the null, not half a code low. (The SAR's own votes at c or c + 1 are not reused: the
//    search chose c because of them, so their counts lean.) At c = 63 there is no code 64: no
//    refinement, the trim is 63. At c = 0 the refinement runs (code 1 may be nearer).
//    RANGE END: a search (the SAR) that ends at c = 0 or 63 is voted once more at that code; if it still
//    leans (at 0: more ones than zeros, ones > H; at 63: more zeros than ones, ones < H) the null lies
//    beyond the DAC's range: cal_err (cause bit cal_range). At c = 0 that vote is the refinement's vote
//    at code 0 (the SAR never votes at code 0 itself; it is the same measurement), and the flag does not
//    depend on which of 0 and 1 the refinement keeps. At c = 63 it is the range-end vote of state
//    T_END (no refinement). A refinement that keeps 63 after c = 62 is no range end: the SAR's vote at
//    63 had too many ones, so the null lies below 63.
//    Then the IDLE-VERSUS-DATA TEST (design review DR1, second review case 1, R3-4): the DAC moves
//    OFFNULL codes off the kept code the way with room (down if the code >= 32, else up; OFFNULL <= 31
//    keeps it in 1..62), holds DAC_SETTLE words, and counts the words that hold a transition over
//    VOTE_WORDS words. An idle input so far off its null gives one value in every word but for rare
//    noise; data toggles in every word. More than half the words toggling means data reached the
//    samplers during the trim: cal_err (cause bit cal_data). The kept code goes to trim[s].
//    A setting takes BOOST_SETTLE + 9 x (DAC_SETTLE + VOTE_WORDS) words (6 trials, 2 refinement votes,
//    the idle test): 130 words at the reset values, 16 settings 2080 words (4.16 us); c = 63 takes one
//    vote fewer (the range-end vote instead of the two refinement votes).
// 2. WAIT FOR DATA, iso = 0: boost = WAIT_SET, dac_code = trim[WAIT_SET] moved OFFNULL codes the way with
//    room (so idle noise near the null cannot toggle the words); data is accepted after DATA_WORDS
//    consecutive words that hold a transition (a word with no transition is stuck or idle).
// 3. EYE SCAN: the PI first walks home to code 0 one step at a time (it is already there after a reset);
//    for each setting s = 0..15: boost = s, dac_code = trim[s]; at each of 32 PI codes in serpentine
//    order (even s: 0..31, odd s: 31..0, so the PI only ever moves one step) settle EYE_SETTLE words and
//    count errored words (prbs_chk) over EYE_COUNT words; a code with none is error-free.
//    RING RULE: the 32 results are a ring (code 32 is code 0 on the other sampler). The longest run of
//    error-free codes is found by walking the ring twice (positions 0..63, code = position mod 32),
//    counting consecutive error-free codes; a run that wraps 31 -> 0 is counted whole on the second
//    pass. A run that reaches 32 is the whole ring (length 32). Within a setting the first run of the
//    greatest length in that walk is kept; across settings a run replaces the best only if strictly
//    longer, so ties go to the weaker boost (lower s). A best run under MIN_RUN = 8 codes (no usable
//    eye) or equal to 32 (no eye edge at all: the checker cannot be telling phases apart) sets
//    train_err.
// 4. CENTRE: boost = winner, dac_code = trim[winner]. The winner's run has start s (0..31) and length L
//    (8..31); it is taken on the 64-code ring as the codes s .. s + L - 1 (a run 28..31,0..3 is 28..35:
//    code 32 is code 0 on the other sampler). Every PI walk here goes one step every STEP_WORDS words
//    the shorter way round the 64-code ring (state C_WALK).
//    ODD L: target = s + (L - 1) / 2, the run's middle code; the PI walks there. Then done = 1.
//    EVEN L: the run's middle lies half-way between c = s + L/2 - 1 and c + 1 (c = s + (L - 1) / 2
//    rounded down, the odd rule's formula). HALF-CODE RULE: the sequencer measures the two codes just
//    outside the run, left = s - 1 (mod 64: 63 for s = 0) and right = s + L (at most 61), that is
//    c - L/2 and c + 1 + L/2. The PI (at code 0: the scan's last setting, odd, ends there) walks first
//    to the neighbour nearer to it (equal distances: left), then through the run to the other; at each
//    (state C_NBR) it settles EYE_SETTLE words and counts the errored words (prbs_chk) over EYE_COUNT
//    words, as a scan point does. TIE RULE: c + 1 is kept only when right's count is strictly lower
//    than left's; equal counts keep c (the old rounding down). Then the PI walks to the kept code and
//    done = 1 (target, in RESULT, reads c until the choice). REASON: both neighbours err, but the side
//    whose outer neighbour errs less is where the eye reaches further (its edge is less steep or lies
//    further out), so the middle of the low-error opening lies on that side of the run's middle;
//    rounding always down put the trained instant half a code (about 1 ps) early for every even run.
//    The target is a code in 0..46 (s + 15 at most; c + 1 at most 46).
//    TIME at the reset values (STEP_WORDS 4, EYE_SETTLE 4, EYE_COUNT 64): the two counts take
//    2 x (4 + 64) = 136 words, and the walks 0 -> nearer neighbour -> other neighbour -> kept code at
//    most 63 steps (s = 17, L = 30) against 32 for the direct walk. An even run adds 8 to 34 steps
//    (32 to 136 words), the counts and two words of arrival: 170 to 274 words, 0.34 to 0.55 us. The
//    centre phase takes at most 4 x 63 + 136 + 3 = 391 words (0.78 us), within TO_CENTRE (512).
//
// TIME-OUTS: every state belongs to one phase (trim, wait, scan, centre), and each phase has its own
// time-out register, a count of words since the phase began; passing it ends in train_err (state
// FAIL), never done. DONE and FAIL are the end states. cal_err is sticky: the training goes on and the
// flag reaches the final status. Restart (control register) begins again at the trim.
// The boost, pi_code, dac_code and iso outputs are registers of this module, written on one wck edge:
// the six PI code lines leave one register bank on one edge (second review case 3).
module seq (
  input  logic        clk,           // wck
  input  logic        rst_n,         // synchronous-release reset of the wck domain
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
  input  logic [19:0] to_trim,
  input  logic [19:0] to_wait,
  input  logic [19:0] to_scan,
  input  logic [19:0] to_centre,
  input  logic [95:0] trims,         // trim[s] = trims[6s+5:6s], held in regs
  // results written into regs
  output logic        trim_we,
  output logic [3:0]  trim_idx,
  output logic [5:0]  trim_val,
  output logic        run_we,
  output logic [3:0]  run_idx,
  output logic [5:0]  run_len,
  output logic [4:0]  run_start,
  // to the analog lane
  output logic [3:0]  boost,
  output logic [5:0]  pi_code,
  output logic [5:0]  dac_code,
  output logic        iso,
  // status
  output logic        done,
  output logic        cal_err,
  output logic        train_err,
  output logic [3:0]  state_o,
  output logic [7:0]  cause,         // [0] cal_range [1] cal_data [2..5] time-out in trim, wait, scan,
                                     // centre [6] best run < 8 [7] best run = 32
  output logic [3:0]  best_set,
  output logic [5:0]  best_len,
  output logic [5:0]  target,
  output logic [31:0] best_map,
  output logic [31:0] train_words    // words from reset or restart to done or train_err
);
  localparam logic [5:0] MIN_RUN = 6'd8;   // architecture: a best run under 8 codes is no eye

  typedef enum logic [3:0] {
    T_BOOST = 4'd0, T_STEP = 4'd1, T_END = 4'd2, T_IDLE = 4'd3,
    WAIT    = 4'd4, S_HOME = 4'd5, S_PT  = 4'd6, S_ANA  = 4'd7,
    C_WALK  = 4'd8, DONE   = 4'd9, FAIL  = 4'd10,
    T_REF   = 4'd11,               // the refinement votes: a new code, so STATUS keeps codes 0..10
    C_NBR   = 4'd12                // centre: counting at a neighbour of an even run (codes 0..11 kept)
  } state_t;

  state_t      st;
  logic [3:0]  s;            // boost setting being trimmed or scanned
  logic [2:0]  bitpos;       // SAR bit under trial
  logic [5:0]  code;         // SAR result so far, then the refinement's kept code
  logic        rsec;         // refinement: 0 = voting at c, 1 = voting at c + 1
  logic [13:0] acc_c;        // refinement: the ones-count of the vote at c
  logic [16:0] wcnt;         // words since this measurement began
  logic [13:0] acc;          // ones, toggling words or errored words of this measurement
  logic [19:0] pcnt;         // words since this phase began (time-out)
  logic [7:0]  cons;         // consecutive words with a transition (wait for data)
  logic [31:0] okmap;        // error-free PI codes of the setting being scanned
  logic [5:0]  ai;           // ring walk position 0..63
  logic [6:0]  cur, slen;    // ring walk: current run and longest run
  logic [5:0]  send;         // position where the longest run ended
  logic [4:0]  best_start;   // start of the best run so far (also in regs' RUN[best_set])
  logic [5:0]  goal;         // centre: the code the PI walks to (a neighbour, then the target)
  logic [1:0]  cph;          // centre: 0 to the first neighbour, 1 to the second, 2 to the target
  logic        nb_rfirst;    // centre: the first neighbour counted is the right one
  logic [13:0] nb_cnt;       // centre: the errored words counted at the first neighbour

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

  // the code OFFNULL codes off a null, the way with room (toward mid-scale)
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

  logic [13:0] half;         // H: half the decisions of a vote, 16 x VOTE_WORDS
  logic too_many;            // the vote: ones outnumber zeros strictly (tie = not too many ones)
  logic too_few;             // zeros outnumber ones strictly
  assign half     = {2'd0, vote_words, 4'd0};
  assign too_many = acc_n > half;
  assign too_few  = acc_n < half;

  // the refinement: the vote at c + 1 (acc_n) is nearer to H than the vote at c (acc_c), strictly
  function automatic logic [13:0] dist_h(input logic [13:0] n, input logic [13:0] h);
    return (n >= h) ? n - h : h - n;
  endfunction
  logic up_nearer;
  assign up_nearer = dist_h(acc_n, half) < dist_h(acc_c, half);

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

  // ---- the phase time-out
  logic timed_out;
  always_comb begin
    case (st)
      T_BOOST, T_STEP, T_END, T_REF, T_IDLE: timed_out = pcnt >= to_trim;
      WAIT:                                  timed_out = pcnt >= to_wait;
      S_HOME, S_PT, S_ANA:                   timed_out = pcnt >= to_scan;
      C_WALK, C_NBR:                         timed_out = pcnt >= to_centre;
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

  // centre, even run: the outer neighbours of the run s .. s + L - 1, from target = c = s + L/2 - 1
  logic [5:0] half_len, nb_left, nb_right;
  logic [13:0] cnt_left, cnt_right;
  assign half_len  = {1'b0, best_len[5:1]};
  assign nb_left   = target - half_len;              // s - 1 (63 when s = 0)
  assign nb_right  = target + half_len + 6'd1;       // s + L
  assign cnt_left  = nb_rfirst ? acc_n : nb_cnt;     // valid at the second count's last word
  assign cnt_right = nb_rfirst ? nb_cnt : acc_n;

  assign state_o = st;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= T_BOOST; s <= 4'd0; bitpos <= 3'd5; code <= 6'd0; rsec <= 1'b0; acc_c <= '0;
      wcnt <= '0; acc <= '0; pcnt <= '0; cons <= '0;
      okmap <= '0; ai <= '0; cur <= '0; slen <= '0; send <= '0;
      boost <= 4'd0; pi_code <= 6'd0; dac_code <= 6'd32; iso <= 1'b1;
      done <= 1'b0; cal_err <= 1'b0; train_err <= 1'b0; cause <= '0;
      best_set <= '0; best_len <= '0; best_start <= '0; target <= '0; best_map <= '0;
      goal <= '0; cph <= '0; nb_rfirst <= 1'b0; nb_cnt <= '0;
      train_words <= '0;
      trim_we <= 1'b0; trim_idx <= '0; trim_val <= '0;
      run_we <= 1'b0; run_idx <= '0; run_len <= '0; run_start <= '0;
    end else if (restart) begin
      st <= T_BOOST; s <= 4'd0; bitpos <= 3'd5; code <= 6'd0;
      wcnt <= '0; acc <= '0; pcnt <= '0; cons <= '0;
      boost <= 4'd0; dac_code <= 6'd32; iso <= 1'b1;   // the PI stays; it walks home before the scan
      done <= 1'b0; cal_err <= 1'b0; train_err <= 1'b0; cause <= '0;
      best_set <= '0; best_len <= '0; best_start <= '0; target <= '0; best_map <= '0;
      train_words <= '0;
      trim_we <= 1'b0; run_we <= 1'b0;
    end else begin
      trim_we <= 1'b0;
      run_we  <= 1'b0;
      if (st != DONE && st != FAIL && train_words != 32'hFFFF_FFFF) train_words <= train_words + 32'd1;
      if (pcnt != 20'hF_FFFF) pcnt <= pcnt + 20'd1;
      wcnt <= wcnt + 17'd1;
      acc  <= acc_n;

      if (timed_out) begin
        st <= FAIL; train_err <= 1'b1; iso <= 1'b0;
        case (st)
          T_BOOST, T_STEP, T_END, T_REF, T_IDLE: cause[2] <= 1'b1;
          WAIT:                                  cause[3] <= 1'b1;
          S_HOME, S_PT, S_ANA:                   cause[4] <= 1'b1;
          default:                               cause[5] <= 1'b1;   // C_WALK, C_NBR
        endcase
      end else begin
        case (st)
          // ---------------- trim
          T_BOOST: if (m_last) begin                 // boost = s has settled: first SAR trial
            st <= T_STEP; bitpos <= 3'd5; code <= 6'd0; dac_code <= 6'd32;
            wcnt <= '0; acc <= '0;
          end
          T_STEP: if (m_last) begin
            logic [5:0] c;
            c = too_many ? code : (code | (6'd1 << bitpos));
            code <= c; wcnt <= '0; acc <= '0;
            if (bitpos != 3'd0) begin
              bitpos   <= bitpos - 3'd1;
              dac_code <= c | (6'd1 << (bitpos - 3'd1));
            end else if (c == 6'd63) begin
              st <= T_END; dac_code <= c;            // no code 64: the range-end vote, no refinement
            end else begin
              st <= T_REF; rsec <= 1'b0; dac_code <= c;
            end
          end
          T_REF: if (m_last) begin                   // the refinement votes, at c then at c + 1
            wcnt <= '0; acc <= '0;
            if (!rsec) begin
              // the range-end vote of a search ending at 0 is this vote at code 0
              if (code == 6'd0 && too_many) begin
                cal_err <= 1'b1; cause[0] <= 1'b1;
              end
              acc_c <= acc_n; rsec <= 1'b1; dac_code <= code + 6'd1;
            end else begin
              logic [5:0] k;
              k = up_nearer ? code + 6'd1 : code;  // equal distances keep c
              code <= k; st <= T_IDLE; dac_code <= off_null(k, offnull);
            end
          end
          T_END: if (m_last) begin                   // the range-end vote of a search ending at 63
            if (code == 6'd63 && too_few) begin
              cal_err <= 1'b1; cause[0] <= 1'b1;
            end
            st <= T_IDLE; dac_code <= off_null(code, offnull); wcnt <= '0; acc <= '0;
          end
          T_IDLE: if (m_last) begin                  // idle versus data
            if ({acc_n, 1'b0} > {7'd0, vote_words}) begin
              cal_err <= 1'b1; cause[1] <= 1'b1;
            end
            trim_we <= 1'b1; trim_idx <= s; trim_val <= code;
            wcnt <= '0; acc <= '0;
            if (s == 4'd15) begin
              st <= WAIT; s <= 4'd0; iso <= 1'b0; pcnt <= '0; cons <= '0;
              boost <= wait_set;
              // trim[15] is written into regs on this edge; take it from here when WAIT_SET = 15
              dac_code <= off_null((wait_set == 4'd15) ? code : trim_of(trims, wait_set), offnull);
            end else begin
              st <= T_BOOST; s <= s + 4'd1; boost <= s + 4'd1; dac_code <= 6'd32;
            end
          end
          // ---------------- wait for data
          WAIT: begin
            cons <= tog ? ((cons == 8'hFF) ? cons : cons + 8'd1) : 8'd0;
            if (tog && (cons + 8'd1 >= data_words)) begin
              st <= S_HOME; pcnt <= '0; wcnt <= '0; acc <= '0;
            end
          end
          // ---------------- eye scan
          S_HOME: if (pi_code == 6'd0) begin
            st <= S_PT; s <= 4'd0; boost <= 4'd0; dac_code <= trim_of(trims, 4'd0);
            okmap <= '0; wcnt <= '0; acc <= '0;
          end else if (m_last) begin
            pi_code <= step_to(pi_code, 6'd0); wcnt <= '0;
          end
          S_PT: if (m_last) begin
            okmap[pi_code[4:0]] <= (acc_n == 14'd0);
            wcnt <= '0; acc <= '0;
            if (!s[0] && pi_code != 6'd31)     pi_code <= pi_code + 6'd1;
            else if (s[0] && pi_code != 6'd0)  pi_code <= pi_code - 6'd1;
            else begin
              st <= S_ANA; ai <= '0; cur <= '0; slen <= '0; send <= '0;
            end
          end
          S_ANA: begin
            cur <= cur_n; slen <= slen_fin; send <= send_fin; ai <= ai + 6'd1;
            if (ai == 6'd63) begin
              run_we <= 1'b1; run_idx <= s; run_len <= len_fin; run_start <= start_fin;
              if (len_fin > best_len) begin        // strictly longer: ties keep the weaker boost
                best_len <= len_fin; best_start <= start_fin; best_set <= s; best_map <= okmap;
              end
              if (s == 4'd15) begin
                logic [5:0] bl;
                logic [4:0] bs;
                logic [3:0] bset;
                bl   = (len_fin > best_len) ? len_fin   : best_len;
                bs   = (len_fin > best_len) ? start_fin : best_start;
                bset = (len_fin > best_len) ? s         : best_set;
                if (bl < MIN_RUN || bl == 6'd32) begin
                  st <= FAIL; train_err <= 1'b1;
                  if (bl < MIN_RUN) cause[6] <= 1'b1; else cause[7] <= 1'b1;
                end else begin
                  logic [5:0] c, lft, rgt;
                  c   = {1'b0, bs} + ((bl - 6'd1) >> 1);   // odd L: the middle; even L: the lower
                  lft = {1'b0, bs} - 6'd1;                 // even L: c - L/2
                  rgt = {1'b0, bs} + bl;                   // even L: c + 1 + L/2
                  st <= C_WALK; pcnt <= '0; wcnt <= '0;
                  boost <= bset; dac_code <= trim_of(trims, bset);
                  target <= c;
                  if (bl[0]) begin                         // odd: straight to the middle
                    goal <= c; cph <= 2'd2;
                  end else begin                           // even: the nearer neighbour first
                    cph <= 2'd0;
                    nb_rfirst <= dist64(pi_code, rgt) < dist64(pi_code, lft);
                    goal <= (dist64(pi_code, rgt) < dist64(pi_code, lft)) ? rgt : lft;
                  end
                end
              end else begin
                st <= S_PT; s <= s + 4'd1; boost <= s + 4'd1; dac_code <= trim_of(trims, s + 4'd1);
                okmap <= '0; wcnt <= '0; acc <= '0;
              end
            end
          end
          // ---------------- centre
          C_WALK: if (pi_code == goal) begin
            wcnt <= '0; acc <= '0;
            if (cph == 2'd2) begin
              st <= DONE; done <= 1'b1;
            end else begin
              st <= C_NBR;                           // count at this neighbour
            end
          end else if (m_last) begin
            pi_code <= step_to(pi_code, goal); wcnt <= '0;
          end
          C_NBR: if (m_last) begin                   // a neighbour of an even run counted
            st <= C_WALK; wcnt <= '0; acc <= '0;
            if (cph == 2'd0) begin
              nb_cnt <= acc_n; cph <= 2'd1;
              goal <= nb_rfirst ? nb_left : nb_right;
            end else begin
              logic [5:0] k;
              k = (cnt_right < cnt_left) ? target + 6'd1 : target;   // equal counts keep c
              target <= k; goal <= k; cph <= 2'd2;
            end
          end
          default: ;                                 // DONE, FAIL: hold every code
        endcase
      end
    end
  end
endmodule
