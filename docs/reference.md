# eurus-span logic: reference manual

The logic top `rx_logic` (`rtl/`) captures the lane's 8 bits at 2 GHz, assembles 32-bit words at
500 MHz, checks PRBS7 or PRBS31, trains the lane's codes from reset and holds them in registers. This
manual is written by hand: the registers, the training sequence with its rules, the time-outs and the
timing. `docs/datasheet.md` takes its register map and its phase table from here
(`bench/datasheet.py`). Word counts are in wck cycles (words, 2 ns each).

## Clocks and resets

- `ck2g` (2 GHz, from the lane) clocks `capture` and the 8:32 `deser`; `wck` = ck2g / 4 comes from
  a register in `deser` (the word-clock divider) and clocks everything else.
- `rst_n` asserts asynchronously and is released synchronously: two flops on ck2g, whose release starts
  the divider, then two flops on wck. The second wck flop is one per user, so that no net serves as
  both an asynchronous and a synchronous reset.
- Asynchronous reset only on the reset synchronisers, the divider (`deser`'s byte counter and wck
  register), and the registers that drive pins while wck is stopped: `word` (and `eword`, the edge
  samples' word beside it), the codes `boost`, `pi_code`, `ecode` (the edge PI's code), `dac_code`,
  `iso`, the two PIs' 18 code lines each (`pi_lines`' bank), and the flags `done`, `cal_err`,
  `train_err`. The flag `lock_err`, a pin too, resets synchronously with the tracking loop (`cdr`):
  it is unknown until wck's first rising edge after the release. Every other register of the wck domain resets synchronously (DFFHQNx1 in the flow, no tie cell for an unused set pin): it
  takes its reset value at wck's first rising edge after the release of the ck2g synchronisers and
  holds an unknown value before it.
- `reg_rdata` reads 0 at every address while the word domain is in reset, for that reason.
- The PI takes its code as 18 lines, `pi_t[15:0]`, `pi_ni`, `pi_nq` (`rtl/pi_lines.sv`): for code
  c = {q, k} (q = c[5:4] the quadrant, k = c[3:0] the step), `pi_t[j]` = (j < k) xor q[0] steers the PI's
  current unit j to its Q pair, `pi_ni` = q[1] xor q[0] and `pi_nq` = q[1] negate its I and its Q pair.
  The decode is of `seq`'s next code, registered in one bank of 18 flip-flops on wck, so every line of a
  change leaves on the edge on which `pi_code` changes, and the lines' skew at the lane is what the flow's
  SDC bounds (`flow/constraint.sdc`); the code still moves one step a wck edge, so one step changes one
  `pi_t` line, or at a quadrant's wrap `pi_t[15]` and one sign line. Reset holds every line low (code 0).
  The edge PI takes the edge code `ecode` as 18 lines `pe_t[15:0]`, `pe_ni`, `pe_nq` by the same law,
  decoded from `seq`'s next edge code into the same bank, so both codes' changes leave on one wck edge
  (R7-5); the edge code too moves one step a wck edge at most ("Tracking").
- `capture`'s byte and `deser`'s bytes being assembled (the data's and, in their own `capture` and
  beside them in `deser`, the edge samples') have no reset: each is written before it is
  read. `word` takes the wck domain's reset, which holds it at 0 through the first two wck edges after
  the release, before `deser`'s word buffer holds a whole word.

## Registers

The port: `reg_addr` (6-bit word address), `reg_we` and `reg_wdata` written on a rising wck edge,
`reg_rdata` combinational from `reg_addr`. RO = read only (writes ignored), RW = read and write, W1 =
write 1 to act (reads 0). The reset values train the lane with no register write.

### Register map

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | RO | 0x4553_5031 | "ESP1" |
| 0x01 | STATUS | RO | 0 | [0] done [1] cal_err [2] train_err [3] lock_err: the tracking loop's integral within 256 units (61 ppm) of its limit (+-3072) for more than LOCK_WORDS words in a row (sticky; cleared at the loop's next entry, "Tracking") [7:4] state (STATUS state codes, docs/reference.md) [15:8] cause: [8] trim ended at 0 or 63 still leaning, [9] data seen during the trim, [10..13] time-out in trim, wait, scan, centre, [14] best run < 8, [15] best run = 32 |
| 0x02 | CTRL | RW/W1 | 0 | [0] PRBS31 (0 = PRBS7) [1] invert the line before the checker [2] loopback: the checker reads prbs_gen, not the line [3] track: tracking mode ("Tracking"): set when the wait for data accepts data, the loop closes there (state LOCK) and the scan and centre set DOFF; set once a training has ended (DONE, FAIL), the loop closes on the next word; cleared, the loop opens and the codes hold; W1: [8] restart the training [9] clear the counters |
| 0x03 | VOTE_WORDS | RW | 12 | [7:0] words a vote counts (trim and idle test) |
| 0x04 | OFFNULL | RW | 20 | [4:0] codes the DAC moves off its null, the way with room |
| 0x05 | EYE_SETTLE | RW | 4 | [7:0] words a scan point settles before counting |
| 0x06 | EYE_COUNT | RW | 64 | [7:0] words a scan point counts |
| 0x07 | DAC_SETTLE | RW | 2 | [7:0] words a DAC code settles before a vote |
| 0x08 | BOOST_SETTLE | RW | 4 | [7:0] words a boost setting settles before its trim |
| 0x09 | DATA_WORDS | RW | 16 | [7:0] consecutive toggling words that accept data |
| 0x0A | STEP_WORDS | RW | 4 | [7:0] words between PI steps of a walk |
| 0x0B | WAIT_SET | RW | 0 | [3:0] boost setting of the wait for data |
| 0x0C | TO_TRIM | RW | 4096 | [15:0] trim time-out, words |
| 0x0D | TO_WAIT | RW | 10000 | [15:0] wait-for-data time-out, words |
| 0x0E | TO_SCAN | RW | 40960 | [15:0] eye-scan time-out, words |
| 0x0F | TO_CENTRE | RW | 512 | [14:0] centre time-out, words |
| 0x10 | RESULT | RO | 0x0020_0000 | [3:0] trained setting [13:8] trained PI code (target; in tracking mode the trained DOFF) [21:16] its trim code [29:24] best run length |
| 0x11 | TRAINED_RUN | RO | 0 | the trained setting's error-free run: [5:0] length [12:8] its first code on the scan's 32-code ring (in tracking mode a DOFF value) |
| 0x12 | ERR_WORDS | RO | 0 | [31:0] errored words since clear (saturating) |
| 0x13 | ERR_BITS | RO | 0 | [31:0] errored bits since clear (saturating) |
| 0x14 | WORDS | RO | 0 | [31:0] words checked since clear (saturating) |
| 0x15 | TRAIN_WORDS | RO | 0 | [15:0] words from reset or restart to done or train_err (saturating) |
| 0x16 | CODES | RO | - | live codes: [3:0] boost [13:8] pi_code (the data code) [21:16] dac_code [24] iso |
| 0x17 | CDR_KP | RW | 512 | [9:0] the loop's proportional step, 1/4096 PI step a word per vote (512 = 1/8 step) |
| 0x18 | CDR_KI | RW | 16 | [7:0] the loop's integral step, 1/4096 step a word per vote added to the integral (16 = 1/256) |
| 0x19 | DOFF | RW | 16 | [5:0] the data code's offset from the edge code (16 = 0.5 UI); in tracking mode the scan and centre set it; a write takes effect one word later, then with the loop in charge (tracking mode) the data code walks to edge code + DOFF, otherwise the edge code walks to data code - DOFF, one step a word; [13:8] the edge code (RO, live: the reset value is [5:0]'s) |
| 0x1A | LOCK_WORDS | RW | 1024 | [15:0] words the loop runs (state LOCK) before the eye scan of a tracking-mode training, and the words in a row near its limit past which the integral sets lock_err |
| 0x1B | FREQ | RO | 0 | [31:0] the loop's integral as the far end's bit-rate offset from the receiver's, ppm, two's complement, positive when the far end is faster: -floor(integral x 61 / 256), 0.2383 ppm an integral unit, +-732 ppm at the integral's limit (+-3072 units); held while the loop is open |
| 0x20+s | TRIM[s] | RO | 32 | [5:0] trimmed DAC code of boost setting s (s = 0..15) |
| others | - | RO | 0 | - |

Reset values are those read after the reset's release; during the reset every address reads 0.
Unlisted bits read 0.

### STATUS state codes

| code | state | phase |
|---|---|---|
| 0 | T_BOOST: a boost setting settles | trim |
| 1 | T_STEP: a SAR trial vote | trim |
| 2 | T_END: the range-end vote of a search ending at 63 | trim |
| 3 | T_IDLE: the idle-versus-data test | trim |
| 11 | T_REF: the refinement votes | trim |
| 4 | WAIT: wait for data | wait |
| 13 | LOCK: the tracking loop locks (tracking mode only) | lock |
| 5 | S_HOME: the PI walks home to code 0 (in tracking mode DOFF to 8) | scan |
| 6 | S_PT: a scan point | scan |
| 7 | S_ANA: the ring walk | scan |
| 8 | C_WALK: a centre walk | centre |
| 12 | C_NBR: a count at a neighbour of an even run | centre |
| 9 | DONE | end |
| 10 | FAIL | end |

### Reasons for the reset values

(Architecture, "Training" and "Budgets".)

| register | reset | reason |
|---|---|---|
| VOTE_WORDS | 12 | 384 decisions a vote; 16 settings x (6 steps + 2 refinement votes) x 12 words x 2 ns = 3.1 us of votes. |
| OFFNULL | 20 | the idle-versus-data step must exceed noise plus the samplers' mismatch, about 15-20 codes at setting 10 (R3-4); 20 and one direction keep it within 1..62 from any null. |
| DAC_SETTLE | 2 | seq reads on each wck edge the word registered on the edge before, whose four bytes left the demultiplexers (falling ck2g edges) 1.25 to 2.75 ns before that; so the third word read after a code change (the first counted after 2 settle words) holds only bytes launched 1.25 to 2.75 ns after the change, which leaves the DAC, LA, samplers and demultiplexers 1.25 ns to respond. With one settle word the first counted word would straddle the change. |
| EYE_SETTLE | 4 | the checker's flag counted first after a PI step judges a word launched 3.25 to 4.75 ns after the step, whose one word of history was launched 1.25 to 2.75 ns after it: the same 1.25 ns to respond (the logic bench trains with the lane answering 1.25 ns late). |
| EYE_COUNT | 64 | architecture: 512 points x 68 words x 2 ns = 70 us. |
| BOOST_SETTLE | 4 | as EYE_SETTLE, for a boost change. |
| DATA_WORDS | 16 | the offset idle toggles only in isolated noisy words; 16 in a row (32 ns) is data. |
| STEP_WORDS | 4 | a walk step gets the settling time of a scan point. |
| WAIT_SET | 0 | the weakest boost, the highest DC gain: the largest swing at the LA input on either channel, so that data toggles the words past the OFFNULL step (an open eye is not needed to see transitions). A middle setting (8) left the long channel's swing at ff, with the band-limited CTLE, short of the 20-code step: the model's wait timed out. |
| TO_TRIM | 4096 | 1.95 x the trim at the reset values (2098 words from reset to the wait, 448 of them the refinement votes). |
| TO_WAIT | 10000 | 20 us: twice the far end's 10 us idle window; data arriving by then still trains within 100 us (trim 4.2 + wait 20 + scan 71.7 + centre 0.8 = 96.7 us). |
| TO_SCAN | 40960 | 1.14 x the scan at the reset values (35,840 words); 1.04 x a tracking-mode scan (39,440 words and DOFF's walk to 8, "Tracking"). |
| TO_CENTRE | 512 | 1.31 x the longest centre phase at the reset values (391 words). |
| CDR_KP | 512 | 1/8 step a vote: a code change reaches the votes three to four words later, so the loop acts on old votes; 1/8 holds its limit cycle to about 2 steps (architecture, "Tracking mode"; design review R9-2). |
| CDR_KI | 16 | 1/256 step a word per vote: the pull-in from +-300 ppm overshoots to about 400 ppm, inside the integral's +-732 ppm range and short of lock_err's 671 ppm (2816 units), so the pull-in neither reaches the limit nor counts toward lock_err. |
| DOFF | 16 | the data sampler half a UI (16 of the 32 steps a UI) after the edge sampler: in the middle between two transitions, and in the middle of the loop's vote window (offsets 8..24), while the loop locks after reset, before the scan sets it. |
| LOCK_WORDS | 1024 | 1024 words = 2.05 us, within the architecture's 5 us lock. The same count is lock_err's time near the integral's limit: an integral held there for longer than the lock time is taken as a frequency offset beyond the loop's range. |

### Widths of the time-outs and counters

Each time-out register is as wide as the longest phase it may have to bound:

- TO_TRIM, TO_WAIT and TO_SCAN, 16 bits (up to 65,535 words, 131 us): a training meets the
  specification's 100 us only within 50,000 words, so no phase within it is longer, and each of these
  phases can take up to nearly all of it with the counts written (a trim at VOTE_WORDS 64 takes 9,584
  words, a scan at EYE_COUNT 96 takes 52,224). 20 bits (2.1 ms) bounded nothing a training can use.
- TO_CENTRE, 15 bits (up to 32,767 words): the centre phase takes at most 17,088 words at any counts
  (63 steps of STEP_WORDS 255, two counts of EYE_SETTLE 255 + EYE_COUNT 255, three words of arrival).
- The phase counter behind them is 16 bits and saturates; a time-out of 65,535 words is reached.
- TRAIN_WORDS, 16 bits, saturating: the time-outs at their reset values bound a training to
  4,096 + 10,000 + 40,960 + 512 = 55,568 words (and a few words between the phases); a training in
  tracking mode adds LOCK_WORDS + 1 = 1,025 words at the reset value (56,593). With larger time-outs
  or LOCK_WORDS written it saturates at 65,535.
- LOCK_WORDS, 16 bits (up to 65,535 words, 131 us), as the time-outs; the loop's count of words in a
  row near its limit (lock_err) is 16 bits and saturates.

## Training

Everything runs on wck, one step a word. After reset, or a restart (CTRL bit 8), the sequencer runs by
itself through four phases; each phase has a time-out (next section). In tracking mode (CTRL bit 3 set
when the wait for data ends) a fifth, the loop's lock (state LOCK), comes between the wait and the
scan, and the scan and centre step DOFF, the data code's offset from the tracked edge code, in place
of the PI code ("Tracking"). `done`, `cal_err` and
`train_err` are pins and STATUS bits; the codes are pins and CODES.

### 1. Offset trim (iso = 1, the front end's input isolated)

For each boost setting s = 0..15: boost = s, wait BOOST_SETTLE words; then a 6-step binary search
(SAR) over dac_code, MSB first. Each trial code is held DAC_SETTLE words; then the vote counts the ones
among all decisions of VOTE_WORDS words (both samplers: 32 decisions a word; H = 16 x VOTE_WORDS is
half of them). A higher code gives more ones, so the search ends at the highest code c whose vote is
not too many ones: the null lies between c and c + 1.

- **Refinement** (state T_REF, when c < 63): two fresh votes, at c and then at c + 1, each held
  DAC_SETTLE words and counted over VOTE_WORDS words; the code whose ones-count is nearer to H is
  kept. So the trim ends on the nearer of the two codes that bracket the null, not half a code low.
  The SAR's own votes at c or c + 1 are not reused: the search chose c because of them, so their
  counts lean.
- **Range end**: a search that ends at c = 0 or 63 is voted once more at that code; if it still leans
  (at 0: ones > H; at 63: ones < H) the null lies beyond the DAC's range: `cal_err` (cause
  cal_range). At c = 0 that vote is the refinement's vote at code 0 (the SAR never votes at code 0
  itself), and the flag does not depend on which of 0 and 1 the refinement keeps. At c = 63 it is the
  vote of state T_END, with no refinement (there is no code 64). A refinement that keeps 63 after
  c = 62 is no range end: the SAR's vote at 63 had too many ones, so the null lies below 63.
- **Idle versus data** (DR1, second review case 1, R3-4): the DAC moves OFFNULL codes off the kept
  code the way with room (down if the code >= 32, else up; OFFNULL <= 31 keeps it in 1..62), holds
  DAC_SETTLE words, and counts the words that hold a transition over VOTE_WORDS words. An idle input so
  far off its null gives one value in every word but for rare noise; data toggles in every word. More
  than half the words toggling means data reached the samplers during the trim: `cal_err` (cause
  cal_data). The kept code goes to TRIM[s].

### 2. Wait for data (iso = 0)

boost = WAIT_SET, dac_code = TRIM[WAIT_SET] moved OFFNULL codes the way with room, so that idle noise
near the null cannot toggle the words. Data is accepted after DATA_WORDS consecutive words that hold a
transition (a word with no transition is stuck or idle). With CTRL bit 3 (track) set on that word, the
tracking loop closes and the sequencer goes to LOCK ("Tracking"); otherwise to the eye scan.

### 3. Eye scan

The PI first walks home to code 0 one step every STEP_WORDS words (after a reset it is already
there). In tracking mode DOFF takes the PI code's place here and in the centre, walks to 8 instead,
and the scan visits the 32 offsets in another order ("Tracking"). For each
setting s = 0..15: boost = s, dac_code = TRIM[s]; at each of 32 PI codes in serpentine order (even s:
0..31, odd s: 31..0, so the PI only ever moves one step) it settles EYE_SETTLE words and counts the
errored words (`prbs_chk`) over EYE_COUNT words; a code with none is error-free. Then the setting's
longest run of error-free codes is found on the ring (the ring rule below), and the tie rule brings
the best setting so far up to date. A best run under 8 codes (no usable eye) or of 32 (no eye edge at
all: the checker cannot be telling phases apart) sets `train_err`.

### 4. Centre

boost = the winner, dac_code = TRIM[winner]. The winner's run has start s (0..31) and length L (8..31);
it is taken on the 64-code ring as the codes s .. s + L - 1 (a run 28..31, 0..3 is 28..35: code 32 is
code 0 on the other sampler). Every PI walk goes one step every STEP_WORDS words, the shorter way round
the 64-code ring.

- Odd L: the target is s + (L - 1) / 2, the run's middle code; the PI walks there, then `done`.
- Even L: the half-code rule below picks c = s + L/2 - 1 or c + 1; the PI walks there, then `done`.

The target is a code in 0..46.

### Rules

| rule | where | what |
|---|---|---|
| vote tie | trim | "too many ones" only when the ones outnumber the zeros strictly (ones > H); equal counts keep the trial bit. |
| refinement tie | trim | c + 1 is kept only when abs(ones(c + 1) - H) < abs(ones(c) - H) strictly; equal distances keep c. |
| range end | trim | at c = 0 with ones > H, or at c = 63 with ones < H: `cal_err`; the training goes on. |
| idle versus data | trim | more than half the words of the off-null count toggling: `cal_err`; the training goes on. |
| ring rule | scan | the 32 results are a ring (code 32 is code 0 on the other sampler). The ring is walked twice (positions 0..63, code = position mod 32), counting consecutive error-free codes, so a run that wraps 31 -> 0 is counted whole; a run that reaches 32 is the whole ring (length 32). Within a setting the first run of the greatest length in that walk is kept. |
| tie rule (R6-3) | scan | across settings, among those whose run equals the longest, the widest band of adjacent such settings is taken (of equally wide bands, the first: the weaker boosts), and its middle setting wins; an even band's middle rounds to the weaker boost (settings 8 and 10-13 tied give 11). |
| no eye | scan | a best run under 8 or of 32: `train_err` (cause bit 14 or 15). |
| half-code rule | centre | for an even run, the codes just outside it, left = s - 1 (63 for s = 0) and right = s + L, are counted as a scan point is (EYE_SETTLE, then EYE_COUNT words), the one nearer to the PI first (equal distances: left), and c + 1 is kept only when right's count is strictly lower than left's; equal counts keep c. |
| time-out | every phase | the phase's word count reaching its time-out ends the training in FAIL with `train_err` and the phase's cause bit, never `done`. |
| sticky flags | all | `cal_err` stays set through the training to the final status; restart and reset clear `done`, `cal_err` and `train_err`. `lock_err` is no training flag: reset clears it, and the loop's next entry (a restart alone does not). |

Why the tie rule: a count over EYE_COUNT = 64 words ranks settings near 5e-4 errors a bit, far from the
1e-12 at which the margin is judged, so equal runs are not told apart by the count; the middle of a
band of tied boosts is the one whose neighbours on both sides also hold the longest run. Each
setting's run start is kept in seq for the winner, and TRAINED_RUN reads the winner's run.

Why the half-code rule: both neighbours of the run err, but the side whose outer neighbour errs less
is where the eye reaches further (its edge is less steep or lies further out), so the middle of the
low-error opening lies on that side of the run's middle. Rounding always down put the trained instant
half a code (about 1 ps) early for every even run.

### Timing at the reset values

| phase | STATUS states | words | time-out |
|---|---|---|---|
| trim | 0, 1, 2, 3, 11 | 16 x (BOOST_SETTLE + 1 + 9 x (DAC_SETTLE + VOTE_WORDS)) = 16 x 131 = 2096 (4.19 us); a search ending at 63 votes once at 63 in place of the two refinement votes | TO_TRIM 4096 |
| wait for data | 4 | DATA_WORDS = 16 once data arrives | TO_WAIT 10000 (20 us) |
| lock (tracking mode) | 13 | LOCK_WORDS + 1 = 1025 (2.05 us) | none |
| eye scan | 5, 6, 7 | 16 x (32 x (EYE_SETTLE + EYE_COUNT) + 64) = 35840 (71.7 us), and the walk home; in tracking mode 16 x (32 x (EYE_SETTLE + EYE_COUNT) + 64 + 225) = 39440 (78.9 us) and DOFF's walk from 16 to 8, 8 x STEP_WORDS = 32 | TO_SCAN 40960 |
| centre | 8, 12 | odd run: at most 32 steps x STEP_WORDS = 128 and one word of arrival; even run: 170 to 391 | TO_CENTRE 512 |

A setting's trim takes 9 votes (6 trials, 2 refinement votes, the idle test). The centre's counts at
an even run's neighbours take 2 x (4 + 64) = 136 words, and the walks 0 -> nearer neighbour -> other
neighbour -> kept code at most 63 steps (s = 17, L = 30) against 32 for the direct walk: an even run
adds 8 to 34 steps (32 to 136 words), the counts and two words of arrival, 170 to 274 words more than
the direct walk, at most 4 x 63 + 136 + 3 = 391 words (0.78 us).

From reset with data present the training takes about 38,200 words: the logic bench
(`bash tests/logic/run.sh`, case normal_prbs7_data_from_reset) trains in 76.4 us with the trim ending
4.2 us after the release, and the centre phase of an even run of 30 (case centre_longest_walk) takes
391 words (run on c6a980f, and unchanged on the branch `lean`).

## Tracking

CTRL bit 3 (track) closes a loop (`rtl/cdr.sv`) that holds the edge sampler on the data's transitions:
a bang-bang phase detector over each word and a second-order loop filter, on wck (architecture,
"Tracking mode"). The data sampler sits DOFF PI steps after the edge sampler, so the data code follows
the tracked edge code, and a far end whose bit rate differs from the receiver's (within the loop's
+-732 ppm) is followed, which the static scan alone cannot do (design review R9-1).

### Edge samples and the phase detector

`e[7:0]` are the edge sampler's decisions, captured with `d`: e[j] is taken between d[j-1] and d[j].
They take the data's path beside it (their own `capture`, the same `deser`), so bit k of the edge word
is the edge sample e_k taken just before data bit d_k, on the wck edge of the data word.

For each transition of a word, d_(k-1) != d_k for k = 0..31 (d_(-1) is the last bit of the word before,
kept whether or not the loop runs), the edge sample e_k between the two bits votes:

- early when e_k = d_(k-1): the edge sampler sat before the transition; move later, code up (a higher
  PI code samples later);
- late when e_k = d_k: move earlier, code down.

The word's vote is the sign of early - late: +1 when the early votes outnumber the late, -1 when the
late outnumber the early, 0 when they are equal (a word with no transition gives 0).

Vote window: a vote counts only while the data code sits 8 to 24 steps (a quarter to three quarters of
a UI) after the edge code as the two PIs stand, (pi_code - ecode) mod 32 in 8..24 (`seq`'s `vote_en`).
Nearer the edge sampler the data samples no longer give the bits either side of a transition; there
the word's vote is 0, and the loop holds its frequency (acc moves by integ alone).

### Loop filter

In 1/4096 of a PI step, on each word while the loop runs:

- integ <= sat(integ + vote x CDR_KI, +-3072) (13 bits, two's complement; a vote of 0 leaves it);
- acc <= acc + vote x CDR_KP + integ, with the new integ.

acc is 6.12 fixed point on the 64-code ring (18 bits, wrapping round the ring); its top six bits are
the loop's edge code, which the edge code register takes on the same wck edge. A word moves acc by at
most CDR_KP + 3072 <= 1023 + 3072 < 4096, under one step, so the loop moves the edge code one step a
word at most (R9-3). The integral is the frequency the loop follows: one ppm of the bit rate is
32 bits x 1e-6 x 32 steps a UI = 1.024e-3 step a word, 4.194 units, so the limit 3072 (0.75 step a
word) is 732 ppm. FREQ reads it as -floor(integ x 61 / 256) ppm, positive when the far end is faster
(the edge code then ramps down).

- Entry: on the word the loop closes, acc takes the live edge code in the middle of its step
  ({code, 0x800}) and integ takes 0; that word applies no vote, and the edge code keeps its value:
  entry moves no code.
- Open: acc and integ hold (FREQ reads the last frequency) and the edge code holds.

### lock_err

While the loop runs, each word whose new integral lies within 256 units (61 ppm) of its limit
(integ >= 2816 or <= -2816: a bang-bang integral at its limit bounces off it) adds one to a count of
such words in a row (16 bits, saturating); any other word clears the count. Such a word with the count
already at LOCK_WORDS or more sets `lock_err`: it sets on the (LOCK_WORDS + 1)th word in a row near
the limit. It is sticky: it holds while the loop runs and after it opens, and only reset and the
loop's next entry clear it (after a restart, the entry at the end of the next wait for data in
tracking mode). `lock_err` is a pin and STATUS bit 3, reset asynchronously as `seq`'s flags (it drives its pin while wck is stopped in reset); it does not end a training and sets neither
`train_err` nor a cause bit.

### One live code

Each PI has one code register in `seq`, never loaded, moved at most one step a word (R9-3): `pi_code`,
the data code, and `ecode`, the edge code; the PI lines of both decode their next values in one bank.
What moves them depends on `seq`'s tracking mode, which a training in tracking mode or tracking entered
after a training turns on, and which only a restart or reset turns off:

| tracking mode | CTRL.track | data code (`pi_code`) | edge code (`ecode`) | the scan and centre set |
|---|---|---|---|---|
| off | either | the scan's and centre's code, one step at a time | one step a word toward pi_code - DOFF | pi_code |
| on | 1 (loop closed) | one step a word toward ecode + DOFF | the loop's code | DOFF |
| on | 0 (loop open) | one step a word toward ecode + DOFF | held | DOFF |

- Closing the loop moves no code (entry above); clearing CTRL.track opens it and both codes hold where
  they are.
- DOFF is no live code: the tracking scan sets it from one point to the next at once (below), and the
  data code walks after it. A DOFF write takes effect one word later (regs hands it to `seq` on the
  next wck edge); then in tracking mode the data code walks to ecode + DOFF, and with tracking mode off
  the edge code walks to pi_code - DOFF, one step a word. In a tracking-mode training's scan or centre
  the write replaces the offset being stepped: write DOFF outside them.
- When the loop and DOFF move the data code's goal the same way on the same word, the data code falls
  behind and catches up one step a word.
- A restart turns tracking mode off and opens the loop: the codes hold where they are through the trim
  and the wait (the edge code is already at pi_code - DOFF), and DOFF keeps the last training's value.

### Training in tracking mode

- CTRL.track is read on the word the wait for data accepts data (so it may be set before a restart,
  or after reset while the trim runs). Set: tracking mode turns on, the sequencer goes to LOCK (13),
  and the loop closes on LOCK's first word; it runs LOCK_WORDS words before the scan (STATUS reads
  LOCK for LOCK_WORDS + 1 words; LOCK has no time-out). DOFF is set to 16 (half a UI, inside the vote window)
  on that word, whatever a restart left or a write put there, and the data code walks to ecode + 16.
- Eye scan: DOFF walks to 8 one step every STEP_WORDS words (S_HOME). Each setting then visits the 32
  offsets in the order 8, 0, 9, 1, .. 15, 7, 16, 25, 17, 26, .. 22, 31, 23, 24 (even s; odd s the
  reverse, so a setting starts where the one before ended): an offset outside the vote window 8..24 is
  never next to another one, so the loop pulls back in at every other point, and a walk between points
  is 9 steps at most. DOFF is set to the next point at once and a point is counted (EYE_SETTLE, then
  EYE_COUNT words) only once the data code has reached ecode + DOFF; the walks add 256 - 31 = 225
  words a setting. The results go to the ring by offset (the ring rule and the tie rule as in
  "Training").
- Centre: as in "Training", DOFF walking one step every STEP_WORDS words; the data code follows ecode
  + DOFF and the loop tracks throughout. RESULT's trained code and TRAINED_RUN's first code are DOFF
  values, and the trained offset stays in DOFF. At DONE or FAIL the loop stays closed while CTRL.track
  stays set.
- Set later, in a training that did not enter tracking mode at its wait (or after a training has
  ended): nothing changes until the training ends; at DONE or FAIL tracking mode turns on and the loop
  closes on the next word, from the live edge code, with no code moved.
- Cleared: the loop opens and the codes hold. A tracking-mode training under way goes on with DOFF
  against the held edge code. Set again, the loop closes again (a new entry, which clears `lock_err`).
- Time at the reset values: LOCK's 1,025 words (2.05 us), DOFF's walk from 16 to 8 (32 words) and the
  scan's walks (3,600 words, 7.2 us) come on top of the static training: a scan of 39,440 words
  (78.9 us) against TO_SCAN's 40,960. With data arriving at the end of TO_WAIT, the worst case of
  TO_WAIT's reason, a tracking-mode training takes 4.2 + 20 + 2.05 + 0.06 + 78.9 + 0.8 = 106.0 us,
  past the 100 us that reason holds the static training to (96.7 us).

## PRBS generator and checker

- `prbs_gen`: PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), 32 bits a word, bit 0 the earliest;
  the loopback source of the checker (CTRL bit 2).
- `prbs_chk`: self-synchronising: each received bit is predicted from the received bits before it, so
  it locks after one word with any latency; a single flipped bit counts three bit errors (itself and
  the two predictions it feeds). A word with no transition counts as errored (DR8): stuck data obeys
  both recurrences. Its counters (ERR_WORDS, ERR_BITS, WORDS) are 32-bit and saturate; CTRL bit 9
  clears them.
