# Design failures met, their causes and their fixes

One short note each, in the order met. Runs named are the project's benches (`signoff sim
signoff/eurus_span.toml BENCH --corner C`) or the block decks in `bench/` run standalone while designing.

## Limiting amplifier (bench `la`)

- **Swing out of range at ff with a plain tail at vbn.** la_out gave 245 mVppd at ff, under the 250 mVppd
  budget. Cause: the tail current is fixed by vbn while the load resistors move by +-20 %, and 250-350 mVppd
  is only +-17 %. Fix: split the la_out tail; one third stays at vbn, two thirds mirror a local replica
  current set by a resistor of the same kind as the loads (I proportional to 1/R), so I.R moves about +-4 %.
- **Extra figures in the block deck.** `meas` lines printed their own intermediate results, which sign-off
  reads as figures. Fix: compute the -3 dB point and the 8 GHz loss by interpolation in the control block,
  so only the named figures print.
- **Swing read as about 1e-6 V.** A time mask written `time > 2n` in the control block selected nothing.
  Fix: `time gt 2e-9`.

## Front end (bench `rx_ac`)

- **Operating point failed in the CTLE** (Newton, gmin and source stepping; ngspice fell back to a
  transient operating point). Cause: the capacitor-bank switch nodes have no DC path while a switch is
  off. Fix: a 100 kohm bleeder across each capacitor switch.
- **vcm 0.12 V low at ff in the return-loss deck.** Cause: 100 nF pad coupling capacitors in the deck were
  still charging when the transient operating point ended. Fix: drive the pads with a differential Norton
  source, which needs no coupling capacitor.
- **Singular matrix at ss** in the pad-only reference of the return-loss deck: its centre tap floated.
  Fix: hold it at the bias cell's vcm level (0.686 x vdd) with an ideal source.
- **`ac lin 2` gave one point; vectors vanish when the next analysis starts.** Fix: `ac lin 3`, and carry
  the return-loss result in a string variable across analyses.

## Data slice (bench `slice`)

- **Sampler stuck on one decision.** With a NAND SR latch straight on the StrongARM outputs, a +-5 mV
  input always gave the same decision (at ff the other polarity never resolved). Cause: the NAND's input
  capacitance depends on the latch state, loading the two StrongARM outputs unequally: a state-dependent
  offset above 5 mV. Fix: an inverter on each StrongARM output, and a NOR SR latch behind them.
- **Slice bench would not start** ("timestep too small"; gmin and source stepping failed). Cause: the
  dynamic TSPC and C2MOS nodes have no DC solution. Fix: start the transient with `uic` and leave the
  first 2 ns out of every check.

## Channels (bench `channel`)

- **Physically split ladder unusable.** With the series arm carrying only skin loss and the shunt arm
  only dielectric loss, each lump was badly mismatched (about 1 pF of G-C capacitance and 1 nH of
  internal inductance lumped): return loss up to -1 dB and +-3 dB ripple, failing the 0.5 dB fit.
  Cause: quantities harmless when spread along a line are not when lumped. Fix: fit the series R-L and
  shunt G-C branches and the delay together by least squares to the RLGC line's |S21| and S11; both arms
  now carry part of both losses, R still rising with f in the series arm and G in the shunt arm.
- **Degenerate fitted branches** (a dead branch, corners at their bounds). Fix: bound the corner
  frequencies (50 MHz-300 GHz) and sample the fit every 20 MHz so the long channel's ripple is seen.

## Clock path (benches `pi`, `clkgen`)

- **PI INL 0.5-1.7 steps with I and Q pairs shared by all units.** Cause: a shared pair's output shape
  changes with its current, which bends the phase law. Fix: one I pair and one Q pair for each unit (every
  pair at the same current density), a smaller bench clock swing (0.32 Vppd, so the output stays near a
  sine), and one correction of the sine weights from the tt, ss and ff runs.
- **PI INL still over 0.5 step at ss (0.67) and ff (0.51); DNL 0.76 step at ss. Not fixed.** Cause: the
  pairs run near subthreshold, so their transfer follows kT/q and the phase law differs between ss
  (105 C) and ff (0 C); one set of weights cannot fit both. A ck/ckb skew of 0.3-0.6 ps that changes with
  the quadrant adds about 0.5 step at the 47 -> 48 wrap at ss. Attempts: a 12 fF output filter capacitor
  (spread the law further; removed); a doubled tail current per fin with 240 ohm loads (INL 0.29 tt,
  0.24 ff, but 0.91 step at ss with 285 mV swing and 1.2 ps skew; set aside). Next to try: that version
  with about 300 ohm loads. Stands on `signoff/pending`.
- **c2mos duty 1.52 % from 50 at ss** with 1-fin cross-coupling inverters. Fix: 2-fin cross-coupling,
  0.97 %.
- **clkgen operating point failed.** At DC the self-biased c2mos holds ck at mid-rail, where the TSPC
  dividers have no stable state. Fix in the block bench: start the transient with `uic`.
- **Bench mechanics:** a 0.5 ps step made the 64-code run about 90 minutes (now 1 ps and three periods a
  code); absolute times echoed at 0.1 ps resolution (now relative to each window); `<` and `>` in ngspice
  control lines redirect to files (now `lt`, `gt`).

## Lane (bench `lane`)

- **The bit comparison could hide errors.** Choosing the latency with the lowest error rate let a latency
  127 bits later, with a shorter window, skip a flipped bit; `tests/test_compare.py` caught it. Fix: of the
  latencies with under 5 % errors, take the one that compares the most bits.
- **Operating point failed at full vdd once the transistor clock path was in** (gmin, source stepping and
  the transient op; iref NaN). Cause: the dividers' and latches' dynamic nodes have no DC path, and at DC
  the clock path holds ck at mid-rail where the TSPC loops have no well-posed state. A supply ramp from 0
  converged but left the 100 nF coupling caps and the 20 ns vbn filter far from their state (the eye
  collapsed). First fix: `.option rshunt=1e9`; it converged at tt but not at ss (nor ss with doubled wire
  loads). Fix: `.option rshunt=1e8` (7 nA a node at 0.7 V) and `.ic` on ck, ckb and the dividers' outputs,
  which holds them only while the operating point is found (no `uic`); converged at tt, ss, ss with
  doubled wire loads, and ff in 0.2 ns test runs of the same deck.
- **Step 3 of the block-by-block swap had 3 errors in 531 bits** (rx_term, bias and ctle_stage in
  transistors, the rest stand-ins). Cause: the PI code was chosen for the all-transistor lane; the
  zero-delay stand-ins after the real CTLE put the eye centre 25.4 ps from the sampling edge. Fix: none
  needed in the design; with the PI code re-chosen for that mix the step had 0 errors
  (`docs/lane-closure.md`).
- **Clock levels read from the clkgen comment wrongly** (0.25 V for the common mode). Fix then: the parse
  read 0.55 V and 0.16 V from the comment. Superseded: the bench clocks are now written once, as `.param`
  lines in `bench/clocks.sp`, which every deck includes and the lane's Python reads as parameters.
- **ck2g capture edge chosen wrongly twice** (by the smallest delay after an edge, when d changed at an
  edge; then from a file other than the slice in use). Fix then: read the edge stated in the slice
  netlist's comment. Superseded: the edge is one constant (`CAPTURE_EDGE` in `bench/benchlib.py`, the
  rising edge, as the RTL's capture); the lane fails if the d changes lie nearer it than the other edge.
- **Stand-in divider chatter at start-up shifted the early word count.** Fix: words are read only once
  data has reached the sampler.
- **PI code steps glitched the sampler clock** (second review, case 3; bench `pi_step`, code lines with
  0-15 ps of fixed skew): a 45 ps ck pulse and a 21-23 ps edge jump at 31 -> 32 at every corner, smaller
  hits at 32 -> 31, 0 -> 63 and 63 -> 0; the dividers never miscounted. Cause: the I polarity is
  s5 xor s4; at those steps both flip, so for their skew the I pair is reversed and the PI sees a phase
  half a period away. Fix: a glitch filter on the I-polarity line (2 kohm and 1.5 fF behind the 1-fin
  transmission-gate driver, then two 2-fin inverters that restore the level): shortest pulse 59.5-60.0 ps
  at every corner, PI INL at tt 0.271 step against 0.268. Filtering every decode output also passed the
  step bench but delayed the controls 40-135 ps, which `pi` caught (INL up to 0.71, non-monotonic), and
  capacitors alone on the polarity lines mixed both polarities while they ramped (INL 0.375): both dropped.

## Second review, case 2 (by hand: `bench/noise_jitter.sp` and `bench/noise_jitter.py`)

- **Noise jitter more than twice the plan's allowance.** 2 mV rms at the pad, white to 16 GHz, through
  boost setting 10's whole response is 25.9 mV rms at the sampler input at tt against a crossing slope of
  15.0 mV/ps: 12.65 ps a side at 1e-12 with the 0.5 ps RJ, where the plan allows 5.6 ps. Cause: the plan
  referred the noise as if the CTLE amplified the slope and not the noise. Not fixed in this issue: the
  model, which owns the timing margin, is not built; the rule for it is in `docs/plan.md`.

## The lane's far end and channels (bench `lane`, issue of the logic and the model)

- **The short-channel lane stopped with "timestep too small ... vpi5#branch" at 8.8625 ns** (tt and ss,
  gear too), after the far end's PWL corner of bit 134. Cause: a PWL source makes every corner a
  breakpoint; ngspice keeps time as a running sum of its steps and takes a point as at a breakpoint only
  within 100 ulps; after the 412.5 ps without a corner before bit 134 (PRBS7's run of seven ones) the sum
  lay 129 ulps short, so it forced a 2.1e-22 s step, where the static code lines' ideal sources (no
  current, 1 fF) cannot converge. Reproduced without any channel (far end on the pads through 1 ohm).
  Fix: the far end is a behavioural source `V = pwl(time, ...)`, which sets no breakpoints (times written
  in ps to 1 fs, strictly increasing, with a flat point after the last bit since `pwl()` extends its last
  segment). A first try with a held corner every UI ran through only by luck (-95 ulps at 8.4125 ns).
  No tolerance, step or method was changed.
- **Far-end times written with `%.4e`** rounded to 1 ps beyond 10 ns (24-26 ps edges, centres up to 0.5 ps
  off). Fix: the times above.
- **Flight time reported 22.5 ps long** (measured from t = 0, not from the step's own 50 % point). Fix:
  subtracted.
- **`d_to_ck2g_max_ps` read 496.6 ps on the short channel**: a d change 2 ps before the end of the run,
  whose launching edge lay after it. Fix: only d changes before the run's last ck2g edges count.
- **The pattern idled through the flight time** (about 90 UI of 747). Fix (R3-5): it starts at once from
  zero differential (bit k's edge at k UI, as the model's far end); the pads still see the flight time
  idle, so DR9 holds (`lane_pad_mean`).

## Offset DAC and the idle-versus-data test (benches `model`, `la`)

- **Idle taken for data; a good part flagged `cal_err`** (model at tt, every normal case: cause "data
  during the trim"). Cause: the DAC's step at the LA input was 0.37 mV as the afe runs (the la bench's
  500 ohm source had shown 0.95 mV: the CTLE's stage-2 load is about 190 ohm a side), so the off-null step
  of 20 codes was 7.4 mV against 2.9 mV rms of noise and +-2.5 mV of opposite sampler offsets at the LA
  input: about half the idle words toggled. The same step made the trim range 7.1 mV at the pad at the
  weakest setting, against the 4.5 sigma (about 22 mV) of DR2. Fix: three times the unit current (the
  resistors 192k / 2^k, the switches three times the fins): about 1.1 mV a step at the LA input, 21 mV of
  range at the pad at the weakest setting; `trim_flag_within` 0 and `trim_flag_beyond` 1 at tt. The two
  budgets of DR2 cannot both be met with six bits over this DC-gain swing: the step at the strongest
  setting (DC gain about 0.27) refers to about 4 mV at the pad, at the budget's edge.
- **The os_dac stand-in had the opposite polarity to the cell** (a higher code lowered outp - outn). Fix:
  the stand-in follows the cell (and its 3 uA unit).

- **The strongest boost read 11.9 dB at ss after the boost table changed** (`signoff sim ... rx_ac`,
  against 12). Cause: `bench/rx_ac.sp` is a hand-written deck whose afe copies carry the R and C code
  levels written out, and they still held the old table's codes (settings 0 and 15 as R 13 C 6 and R 0 C
  9). Fix: the copies rewritten from the table (13.6 dB at ss), the same for `bench/la.sp`'s CTLE, and
  `tests/test_tables.py` in `make test`, which fails when either deck and the table differ.

## Input isolation (bench `rx_ac`, second review case 4)

- **NMOS series switches** at the pads' common mode (0.686 x vdd) would be about 110 kohm a fin. Fix: PMOS
  (11 kohm a fin at tt, 17 at ss).
- **Shunts too small**: with 0.1 fF of pad-to-gate coupling (which the models lack) 16 fins gave -47.6 dB
  at ss. Fix: 64 fins (-59.1 dB with that coupling).
- **A failed copy in rx_ac printed a passing feedthrough**: an ngspice `foreach` read `v(xi$k.cop)` as the
  variable `$k.cop`, the loop failed and the figure stayed at its start value. Fix: one line per copy into
  a vector that starts at +1000 dB, so a failed copy fails the row.

## Logic (bench `logic`)

- **Stuck data passed the wait for data** in the bench: the stand-in flipped stuck bits outside the eye.
  Fix (bench): stuck data holds its value at every code.
- **A planted bug went uncaught** (`offnull_one_way_down`): the stand-in's idle noise (0.4 code rms) was
  far below the 15-20 codes of noise and mismatch R3-4 is about. Fix (bench): 2 codes rms and +-2-code
  sampler offsets; the bug now fails the bench.
- **DAC settling one word short** in a trial (DAC_SETTLE 1). Fix: 2 words, so the first counted word holds
  only bits launched 1.25 ns or more after a code change; the bench's late-lane case covers it.
- **The wait for data timed out at ff** (bench `model`) once the CTLE was band-limited: at WAIT_SET 8 the long
  channel's swing at the LA input no longer cleared the DAC's 20-code step off the null, so no word
  toggled. Fix: WAIT_SET 0, the weakest boost and highest DC gain (the largest swing on either channel;
  transitions show without an open eye).
- **The register map's reset value of RESULT was wrong** (issue of the flow and the code sets). The new
  case `set_held_until_reset` read RESULT in reset as 0x00200000, not the 0 the map gave. Cause: RESULT's
  [21:16] is TRIM[setting], whose reset value is 32, so the register reads 0x200000 in reset; the map's
  text was wrong, not the logic. Fix: the map (rtl/regs.sv) says 0x200000, and the case checks it.
- **`word` was unknown from reset's assertion until the first whole word** (issue "The check completed"):
  the reset bench's first run counted 45 samples of `word` with x bits. Cause: deser's word register had
  no reset, and wck rises once after the release before wbuf holds a whole word. Fix: `word` takes the
  wck domain's reset (rtl/deser.sv), which holds it at 0 through the first two wck edges after the
  release; the reset bench then gives 0 unknowns, and the logic bench's log is unchanged (0 / 2235,
  the same training times).
- **A register that loses its reset is invisible at the outputs.** With seq's time-out counter `pcnt`
  left without reset (the planted fault `reset_timeout_no_reset`), Icarus takes the else branch of the
  x time-out test, training runs on, and no output or read-back ever shows an x. Fix (bench): the reset
  bench samples every flip-flop that yosys lists in rx_logic by hierarchical name, but the three data
  registers deliberately without reset (tests/cases/reset.toml); the fault gives 16,701 unknown samples,
  all of `u_seq.pcnt`.
- **Verilator's -Wall stopped on the lean register block** (issue 20, the lean logic): UNUSEDSIGNAL on
  `wdata[31:16]` once SCRATCH, the one 32-bit writable register, had gone. Fix: the port keeps the logic
  top's 32 bits and names the unused half beside it, with the lint pragma around that one port.
- **The reset bench could not name the registers after `opt_dff`** (issue 20): yosys's `opt_dff`, which
  folds a synchronous reset into the flip-flop so that the bench can tell the kinds apart, cuts a register
  whose bits differ in enable into slices named `$auto$ff.cc:...`; the bench stopped ("cannot name the
  flip-flop"). Fix (bench): the names and widths from yosys before `opt_dff`, each register's kind after
  it, read by the register's bits (tests/reset/run.py).
- **`ring_as_line` failed every training once RUN had gone** (issue 20): the logic bench read a setting's
  run from seq at ring position 63, which a run search cut short at 31 never reaches, so every case read a
  run of 0, not only the wrapping windows the fault's header names (341 failures). Fix (bench): the run
  is read as the walk ends, the last edge in S_ANA, as the RUN register was written (89 failures, in the
  cases with windows that wrap).
- **The model did not build on the lean logic** (issue 20, `signoff sim signoff/eurus_span.toml model
  --corner tt`): the far end (model/far_end.sv) instantiates `prbs_gen` by its old reset port and gave its
  asynchronous reset an edge with no clock. Fix: the far end names `srst_n` and clocks the generator once
  while its reset is held; the same first word follows, and every printed figure of the model at tt
  equals the baseline run on c6a980f.

## Model (bench `model`)

- **Verilator compile of 90 CPU-s and 1.2 us simulated a second.** Cause: unrolled, inlined loops, a
  format string built on every assertion, 64-bit loop indices. Fix: class static methods,
  `--unroll-count 4`, formats only on failure, 32-bit indices.
- **The far end sent zeros** (and first runs trained on uninitialised registers): a reset held low from
  t = 0 gives no edge to an asynchronous reset in Verilator. Fix: the bench top makes a reset edge.
- **Composition of the pulses took 6.8 s a case** (direct convolution). Fix: FFT (0.7 s), checked
  against direct sums.
- **The front-end taps overflowed the model's arrays** (15.4k taps at tt against 8192). Fix: 32768.

- **The model's eye at the sampler input 20.2 % above the transistors' at tt** (`python3 model/run.py lane
  --corner tt`, the lane at PI code 12 once the centre's half-code rule moved it from 11; 4.0 % at code
  11). Cause: the 64-fin samplers kick the LA output back by up to 29 mV just after each clock edge
  (16 % of the swing), and with the trained instant now at the eye's centre that dip sits at the centre
  phase where the eye height is read; the model had no kickback. Fix: a block run of the kickback (the
  afe's output with both samplers clocked, `kick` in `model/blocks.py`) whose disturbance, signed by each
  decision, the model adds to its sampler-input waveform after every clock edge: 1.5 % at tt on the same
  lane data (`--analyse-only` on that run).

## Block runs of the model (`model/blocks.py`)

- **The DAC's operating points fell back to gmin stepping** at every point of a DC sweep of a code voltage
  through B sources (70 CPU-s). Fix: one `op` a code (0.15 s each).
- **Singular matrix at rx_iso's gate nodes** in the DAC deck after a code change. Fix: the lane's 100 Mohm
  shunt (`rshunt=1e8`) in that deck only (in the 16-copy front-end deck it caused its own singular matrix
  in gmin stepping, so it stays out there).
- **`.noise` plot names**: plot numbers are shared across analysis types, so `setplot noise1` failed.
  Fix: `setplot previous`.
- **A PI code change on a clock crossing bent that edge**, and the c2mos input coupling carried the error
  for hundreds of ps (up to 1.6 ps); with one period a code the crossing 31 ps after a change still showed
  the old code (up to 2.1 ps early). Fix: 1.5 periods plus T/64 a code, the windows sliding with the phase
  law so every change falls between crossings (within 0.7 ps of a two-periods-a-code run).
- **The PI run without the demultiplexers** (40 % cheaper, the same ck timing to 0.01 ps) met a singular
  matrix at a divider node in the operating point at ff. Fix: the full slice stays as the load.
- **The PI run at ff stopped with "timestep too small"** at 0.33 ns with a 2 ps maximum step. Fix: a retry
  at 1.5 ps, then 1 ps (the lane's own); every attempt's CPU time counts.
- **Front-end taps truncated**: with the band cut at 100 GHz the cut rang (1 % of the taps' sum 30-90 ps
  before t = 0) and a slow tail held several % of the DC gain. Fix: a 160 GHz grid, 62.5 ps of
  pre-ringing kept, taps trimmed by their running sum (within 0.1 %).

- **The sampler aperture decks' operating point with the 64-fin pair** met singular matrices (at the SR
  latch's nodes; at ss with doubled wire loads first, then at every corner once the deck changed): in
  precharge the latch's two states both solve the operating point and Newton's first steps from zero
  pass between them. A held `.ic` on the latch outputs and a clock high at t = 0 met the same. Fix: a
  `.nodeset` (a first guess, not held) at each copy's precharged state (ma, mb, oa, ob at vdd, ia, ib at
  0, the latch holding a 0).
- **The 16-copy front-end deck's operating point** met singular matrices on its first Newton step for some
  groups of 16 (R, C) pairs in the boost sweep (at tt for R code 0, at ss and ff elsewhere), at nodes of
  any block. The sweep (a design aid) runs such a group again in another order; the model's deck, with
  the table's 16 settings, converges as it is at every corner.

## PI code steps (bench `pi_step`, R3-5)

- **A 16-code jump between the wrap regions shortened a ck pulse** (55.34 ps at tt in the first wrap-only
  run). Cause: the jump moves the PI a quarter period at once, which the sequencer never does. Fix: a hold
  after each jump, the jump window left out of the pulse and period figures and printed apart.
- **ngspice rejected a `.func` called inside another `.func`'s ternary** in a B source. Fix: the
  expression written inline.

## Timing margin (bench `model`, row `timing_margin`)

Met at every corner after four attempts, the last in the logic. Each attempt's figures come from
`signoff sim signoff/eurus_span.toml model --corner tt,ss,ff` on the tree of that attempt (scratch run
folders; the committed figures are the CI run's, README).

- **Start: 0.0096 UI at ff against 0.15 UI** (0.192 at tt, 0.190 at ss). At ff the long channel's eye at
  the LA input (setting 10) was 42.2 mV high against 2.67 mV rms of noise there; the samplers' opposite
  offsets of the case (+-21 mV at their inputs, +-2.7 mV at the LA input) and the trim's half-code-low
  bias (the DAC one code, 1.18 mV, below its null) took the rest: the 0-degree sampler's 1e-12 opening
  was 3.1 ps wide. Scratch studies (Python over the model's block-run parameters: PRBS7, the bathtub at
  the best phase of each sampler) sorted the causes: at the best phase, setting 10 gave 0.125 / 0.086 UI
  for the two samplers with exact trim, 0.047 with the trim one code low; 0.203 / 0.172 with the
  sampler offsets halved; a second-order roll-off at 16-20 GHz on the CTLE added 0.04-0.06.
- **Attempt 1 (design): the DAC step tripled** (see "Offset DAC"): made the trim and the idle test
  work; it does not move the noise-limited opening.
- **Attempt 2 (design): samplers' input pair 16 -> 64 fins a side, the trim ends on the nearer code, and
  the noise taken at the decision node.** The pair's offset sigma halves (3.5 mV the pair; the model's
  case offsets +-10.6 mV, +-1.35 mV at the LA input); the slice and LA rows stay met (the slice's timing
  is the retiming latches'; the LA's swing and bandwidth with the larger input capacitance measured on a
  copy of its deck). The sequencer's search now ends with two votes, at c and c + 1, and keeps the code
  nearer the null (the bare search left the trim half a code low on average; planted bug
  `trim_no_refinement`). The model's noise now passes the LA's normalised taps as the signal does (the
  decision node), 2.67 -> 2.55 mV at ff. Result: **0.112 UI at ff** (setting 10, PI 39, DAC 32).
- **Attempt 3 (design): a band-limited CTLE and a new boost table.** The CTLE peaked at 16-26 GHz (its
  load pole above 40 GHz), amplifying the pad noise above Nyquist, most at ff where R and C are 20 % low.
  30 fF from each ctle_stage output to vss puts the load pole near 16 GHz at tt. The boost at 8 GHz fell
  at the top settings (14.0 -> 11.9 dB at ss for the old setting 15), so the table was chosen again from a
  sweep of all 256 pairs at three corners (`bench/boost_sweep.py`, a design aid now committed): setting
  15 reaches 13.6 dB at ss (the specification's 12 met; the architecture's budget of 14 is out of reach
  with the band limit: the strongest pair gives 13.8). The first such table lost the fine steps near the
  long channel's ff optimum (0.106 UI at ff, setting 9 = R 1 C 11); the table now must hold R 2 C 15, the
  best of the pairs tried at ff (0.242 / 0.227 UI at the best phase against 0.172 / 0.156 for R 1 C 11).
  Result: **0.118 UI at ff** (setting 8 = R 2 C 15, PI 41), 0.197 at tt, 0.240 at ss; with doubled wire
  loads 0.152 at ff. A first form of the band limit, 400 fins of NMOS gate capacitance (whose pole would
  move with the load resistor only), was dropped: the operating points of the la and dac decks met
  singular matrices at the new devices' internal nodes at ss and ff.
- **Attempt 4 (logic): the centre's half-code rule.** At ff the 1e-12 openings at the trained code were
  23.2 and 23.1 ps wide (half-widths 0.186 and 0.185 UI), but the trained instant sat 2.6 and 4.3 ps
  before their centres, and the transistor lane showed the same (the sampling instant 2.7 / 2.4 / 3.9 ps
  before the transistor eye's centre at tt / ss / ff, against the project row's 3.9). The winners' runs
  were 24 codes long at every corner, and for an even run the centre, start + (length - 1) / 2, always
  took the lower of the two middle codes. The scan's error-free run is also a draw (0 errors in 2048
  bits a code): from the model's bathtub, code 30 at ff is error-free with probability 0.08 and code 22
  with 0.72, and this run took 30..53 where 31..54 was likelier. Fix (`rtl/seq.sv`, step 4): for an even
  run the sequencer counts the errored words at the run's two outer neighbours and keeps the middle code
  on the cleaner side (equal counts keep the lower); planted bug `centre_rounds_down`. Result: **0.158
  UI at ff** (setting 8, PI 42), 0.229 at tt, 0.253 at ss; with doubled wire loads 0.227 / 0.259 / 0.152;
  training 0.5 us longer (82.4 us).

## Offset trim over mismatch (bench `mismatch`, rows `offset_trimmed` and `timing_margin`)

- **The samplers' offset was 3 x its estimate.** The first full run of `mismatch` (100 seeded samples at
  tt; the sampler's tail 16 fins, latch NMOS 8) gave a trimmed offset of 21.7 mV at worst (setting 15;
  three samples over 12 mV) and each sampler's offset sigma at its input 11.2 / 11.8 mV, against the
  3.5 mV estimated from the 64-fin input pair alone. Cause, from a threshold run with +10 mV on one
  device at a time (tt; `bench/sampler_sens.py`, a design aid): the latch NMOS N3/N4 move the threshold 0.78 mV a mV (7.1 mV sigma each at 8
  fins): the input pair builds little difference on ma/mb before the latch takes over. One DAC for two
  samplers leaves each about half their difference (DR7), and at setting 15 the pad-to-LA-output gain
  is 1.69. Three attempts, each a full `mismatch` run:
  - Attempt 1: latch NMOS 32 fins, latch PMOS 12: 22.05 mV. The latch NMOS's weight rose to 1.43 mV a
    mV as its sigma halved; no gain. Reverted.
  - Attempt 2: tail 8 fins, latch NMOS 16: the input pair integrates longer at the lower current, the
    latch's weight falls to 0.68; each sampler's sigma 8.5 mV; **11.87 mV** (met, 0.13 mV to spare).
    Kept.
  - Attempt 3: tail 6 fins: sigma 7.7 mV, 11.22 mV; but with the model's sampler offsets set from it
    (below), the margin at ff fell to 0.128 UI. Reverted to attempt 2.
- **The model's sampler offsets were an estimate too.** The model's cases took +-10.6 mV at the sampler
  inputs (3 x the 3.5 mV estimate). They now take +-18.0 mV, 3 sigma of the half-difference of two
  samplers of 8.47 mV sigma each (the mismatch run; the worst half-difference there was 19.0 mV). The
  timing margin at ff went from 0.174 (attempt 2's sampler at +-10.6 mV) to **0.150 UI**, 0.149 with
  doubled wire loads (the stretch row misses by 0.001; on `signoff/pending`).
- **Singular matrices in the bench's DC decks.** An operating point from scratch after a code change
  sometimes ended gmin stepping on a "singular matrix" warning (sample 9 at la_out's bias node with gmin
  stepping first; sample 42 at la_out's tail device with a 100 Mohm shunt on every node). Each such deck
  ran clean under another of four ways of reaching the operating point (none touches a tolerance): the
  bench tries them in turn and prints the one that ran clean (`DC_WAYS` in `bench/mismatch.py`).
- **Open (DR2):** the DAC's step at the pad at setting 15 is 5.25 mV (median of the 100 samples) against
  DR2's 4 mV; its range at setting 0 is +-22.7 mV against 4.5 sigma = 15.5 mV of the untrimmed offset
  there. A DAC 1.46 x finer would meet both, at the cost of the idle-versus-data test's off-null step
  (docs/failures.md, "Offset DAC and the idle-versus-data test"); not tried in this issue.

## Benches of the issue "corners closed"

- **A planted bug cannot fail a stretch row.** `wire2x_margin_low` first named the locked stretch row
  `margin_wire2x_delta`; the CI run on 7862c53 failed the faults check ("no item ... went from pass to
  fail": signoff judges no stretch row as an item). Fix: the project row `wire2x_delta`, the same figure
  and limit made binding, which the planted bug fails at tt, ss and ff.
- **Idle BLAS threads billed as CPU.** `wire2x` by hand at tt reported 845 CPU-s for about 370 CPU-s of
  ngspice and Verilator; `afe_short` 1167 against about 515. numpy's eight BLAS threads spun while the
  machine was loaded. Fix: every bench script sets `OPENBLAS_NUM_THREADS=1` before numpy loads (with the smaller PI block run of the same issue, wire2x
  then took 237-334 CPU-s a corner).

## Crossed corners (`bench/crossed.py`, issue of the crossed corners)

- **The CML stages' gain and swing follow the on-die resistors.** At ss devices with R and C 20 % low the
  LA's gain fell to 6.2 dB (budget 12) and its swing to 214 mVppd (250-350), the PI's swing to 266 mV
  (300); at ff devices with R and C 20 % high the LA's swing rose to 411 mVppd and its bandwidth fell to
  19.9 GHz (20); at ff devices, 105 C and 0.665 V the LA's gain was 11.5 dB. Cause: every tail mirrors
  the one ideal bench reference current (the architecture's bias), so I x R and gm x R move with R;
  hot, low-supply devices have less gm. The model at the crossings (bench `model`): at ff devices,
  105 C and 0.665 V the margin is 0 (training ends done, the best BER of the bathtub 7.2e-12: the LA's
  gain halved doubles the samplers' offset at the decision node); at ss with R 20 % low the model
  refuses to run (the LA never limits); at ff with R 20 % high the LA's input leaves the range of the la
  block run's table (+-89 mV) after training, 30356 assertions. Not mended in this issue: the mend is a bias whose tail currents track the on-die resistors
  (a constant-swing replica loop), which moves every CML block at the locked corners too. Each miss
  stands on `signoff/pending` with its figure; docs/crossed-corners.md has the table.

## Rows left on `signoff/pending` (issue of the flow, the code sets and the datasheet)

What stays open at the end of that issue, a row each, under its `signoff/pending` key: the best figure,
the analysis, the attempts on record, and why it is not yet marked out of reach. Figures are the CI run's
named in the README at that issue's end unless a run is named. The issue "Bias and headroom" (its section
below) moved them: `pi_inl` to 0.517 at ss (0.44 at ff, met), DR2 met (3.549 mV), the boost budget met
(14.28 dB), the crossed corners rerun; its own misses (`headroom_min`, `pi_step_divider`, `wire2x_delta`)
are written there.

### `eurus_span:spec:pi_inl`

- **Best figure:** 0.672 step at ss and 0.506 at ff (0.271 at tt) against 0.5 (`pi`).
- **Analysis:** the design review of the corners (R4-2) probed the PI at ss, code 0, with the clocks held
  at the I peak. The on pair has Vds 0.134 V against a Vdsat of 0.184 V, so its gm/gds is 1.5. The balanced
  output common mode sits 95 mV below the 0.55 V clock common mode. The PI's pairs and tails are in
  triode at ss: the law bends with headroom, not with the weights.
- **Attempts on record ("Clock path" above):**
  1. One pair for each unit, a smaller bench clock swing and one weight correction: 0.5-1.7 steps
     fell to 0.27 / 0.67 / 0.51.
  2. A 12 fF output filter: the law spread further. Removed.
  3. Doubled tail current per fin with 240 ohm loads: 0.29 at tt and 0.24 at ff, but 0.91 at ss. More
     current deepens the triode.
- **Not out of reach:** the cause is named, and its mend is the "Bias and headroom" issue (R4-2): half
  the current density, tails on their own branch, loads sized for the clock common mode.

### `stretch-timing_margin_wire2x`

- **Best figure:** 0.1488 UI at ff with doubled wire loads, 0.1504 at wire = 1 (the lock's row now reads
  the `wire2x` bench's wire = 2 run).
- **Analysis:** the margin at ff is set by the samplers' offsets. The model carries +-18.0 mV, 3 sigma of
  the mismatch run's half-difference. At ff the LA's gain refers them to the decision node as about
  2.3 mV, beside 2.55 mV rms of noise there.
- **Attempts:** the four on the nominal margin ("Timing margin") and the sampler's three ("Offset trim
  over mismatch"). The doubled wire loads move it by 0.002 UI; nothing was tried on the wire loads alone.
- **Not out of reach:** the bias issue's aim of 0.18 UI at ff with room would carry the doubled loads too.

### The crossed corners (`crossed-X2-la`, `crossed-X3-la`, `crossed-X3-pi`, `crossed-X4-la`, `crossed-X2-model`, `crossed-X3-model`, `crossed-X4-model`)

- **Best figures:** the table in `docs/crossed-corners.md`.
- **Analysis:** every CML tail mirrors one fixed reference current while its load follows on-die R (R4-4),
  and hot, low-supply devices lose gm ("Crossed corners" above).
- **Attempts:** none yet. The mend is a reference over an on-die resistor, which moves every CML block at
  the locked corners too; it is the "Bias and headroom" issue's. Three attempts are not on record, so
  none is marked out of reach.

### `DR2` (in part): the DAC step at the pad at setting 15

- **Best figure:** 5.25 mV (median of 100 samples, `mismatch`) against the fix's 4 mV. The trimmed offset
  row is met (11.90 mV worst).
- **Analysis:** the step at the pad is the LA-input step over the front end's DC gain. The strongest
  settings' DC gain is cut by the CTLE's triode tails (R4-1), so the step grows there.
- **Attempts:** the DAC step was tripled once for the idle-versus-data test ("Offset DAC"). A DAC
  1.46 x finer was not tried.
- **Not out of reach:** the bias issue resizes os_dac with the CTLE's new DC gain (its item 3).

### `DR5` (in part): PI INL and the boost budget

- **Best figures:** PI INL as `pi_inl` above. The strongest boost at ss is 13.61 dB against the budget's
  14; the specification's 12 dB is met.
- **Analysis:** the boost falls short because the CTLE's tails are in triode at ss. They act as about
  450 ohm beside the degeneration (R4-1; with ideal tails the boost is 21.4 dB).
- **Attempts on record:** the band-limited CTLE and its 256-pair table sweep ("Timing margin", attempt 3).
- **Not out of reach:** the bias issue's CTLE redesign.

### `DR7` (in part): the samplers' offset referred to the pad

- **Best figure:** about 5.0 mV sigma at setting 15 against the fix's 3 mV. Each sampler's residual after
  trim is 11.90 / 11.58 mV worst, which meets the row.
- **Analysis:** the latch NMOS weighs 0.68 mV a mV in the threshold (`bench/sampler_sens.py`), and the
  pad-to-sampler gain at setting 15 is 1.69.
- **Attempts on record ("Offset trim over mismatch"):**
  1. Latch NMOS at 32 fins: 22.05 mV.
  2. Tail 8 fins and latch NMOS 16: 11.87 mV. Kept.
  3. Tail 6 fins: 11.22 mV, but the ff margin fell to 0.128 UI.
- **Not marked out of reach:** the fix's other branch, a small trim in each sampler, is untried, and the
  bias issue raises the setting-15 gain (R4-1), which lowers the pad-referred figure.

### `R3-6` (in part): the samplers' own noise

- **Analysis:** the model refers the pad's, the CTLE's and the LA's noise to the decision node. No block
  run gives the StrongARM's own input-referred noise. It is a time-varying circuit that `.noise` cannot
  take, and ngspice's transient noise cannot be seeded.
- **Attempts:** none. The plan is a seeded-PWL noise source at the sampler input: sweep its rms and
  compare the decision error rate with a threshold run, or take its figure from the transient lane's
  decision spread.

### `R5-x`, `R4-x` and the parts of "The check" not built

These belong to the two filed issues that follow, "The check completed" and "Bias and headroom". Each
stands on `signoff/pending` as not built yet.

## Bias and headroom (issue "Bias and headroom": benches `headroom`, `rx_ac`, `la`, `model`)

Figures from `signoff sim signoff/eurus_span.toml BENCH --corner C --out DIR` on the tree of each step
(scratch run folders), or from the named helper script; the committed figures are the CI run's (README).

- **The headroom bench on the circuits before this issue** (cells of ba4ef15, the bench's first version,
  with the PI at the quadrants' centres only): worst Vds - Vdsat -16.3 mV at tt, -68.8 at ss, +35.6 at ff
  against 50. At ss the CTLE's stage-1 tails sat at Vds 0.129 V against Vdsat 0.198 V (516 uA), the LA's
  first tail at +3.5 mV, the PI's tails at -41.3 mV; a scratch run at code 0, clocks at the I peak, gave
  the review's PI pair (Vds 0.134 V, Vdsat 0.184 V, -50.7 mV). Cause: one ideal 100 uA mirrored at
  10 uA a fin into every tail, whatever its Vds (R4-1, R4-2). Fix: the bias below. The PI's first codes
  (0, 16, 32, 48) sit lower than the quadrants' centres, so the bench runs code 0 beside the centres.
- **The bias.** The tails now follow a 0.2 V bench reference over an on-die 2 kohm (an OTA loop, three
  PMOS copies), each branch's reference device under a replica of its block's input device, at the
  tails' new density of 5 uA a fin. With the currents going as 1/R, I x R holds over the R spread, but
  gm x R does not in moderate inversion: the LA's gain at ss fell to 12.36 dB (row 12; ss has R 20 % high,
  so its currents are 1/1.2 of tt's). Fix: la_gain at 1.2 mA (I x R 0.3 V) on 240-fin tails and la_out's
  loads 175 ohm: 14.2 dB at ss, swing 297-345 mVppd from ss to ff with R 20 % high (a first try with
  290 ohm loads gave 15.3 dB but 17.9 GHz and 358 mVppd at ff with R 20 % high).
- **The CTLE's tails.** 120-fin tails (5 uA a fin) with vcm raised to 0.8 x vdd gave 69 / 78 mV (stages 1
  / 2) at ss but 23 / 40 mV at ss with R 20 % low. Fix: the input pair 128 -> 224 fins (its Vgs falls,
  lifting both stages' sources): 105 / 112 mV at ss, 64 / 78 at that crossing. Cost: 17.0 fF beyond the
  pad at ss, 22.6 at ff, where the architecture's budget says 20 fF a side (set for the ss return loss;
  return loss -11.2 dB at ss, -14.3 at ff, rows met).
- **The bias cell's reference voltage was left floating in the model's block decks** (model/blocks.py's
  power_lines, the first commit of the bias): the first ss boost sweep gave -0.7 dB DC gain and 3.6 dB
  of strongest boost, and was discarded. Fix: power_lines feeds vref.
- **Singular matrices on the way to the operating point.** With the bias loop, ngspice's dynamic gmin
  stepping met a singular matrix (a warning, the run then converging, which the benches count as a
  failed run) at a divider node in the model's PI block run at ss, and, after a start value was set for
  the loop, at ff; then at a DAC switch in the 16-copy front-end block run at ff. More gmin steps passed
  by falling back to source stepping. Fix: bench/reference.sp turns gmin stepping off (source stepping)
  in every deck with a bias cell (the headroom bench at ff took 19 CPU-s so, 66 with gmin stepping, both on a
  loaded machine).
- **The boost table and the timing margin at ff** (model at ff; each table chosen by
  `bench/boost_sweep.py select` from that design's sweeps):
  1. Table without the fixed pair R 2 C 15 (steps <= 1.42 dB): 0 UI at ff, trained at R 1 C 10 (DC gain
     -11 dB); the best BER of the bathtub 1.5e-12 against 1e-12.
  2. Same design, a table reaching 14 dB at ff too: 0 UI (trained at R 1 C 10).
  3. Same design, R 2 C 15 held: 0.131 UI (trained at R 2 C 13).
  4. Input pair back at 128 fins: 0.027 UI (its table held one R 2 pair).
  5. Band limit 30 -> 40 fF, table without R 2 C 15: 0.056 UI (trained at R 1 C 10).
  6. 40 fF with R 2 C 15 held: **0.155 UI** (trained at R 2 C 13). Kept.
  7. 50 fF with R 2 C 15 held: 0.150 UI, and its table needed R 0 settings (DC gain -16.5 dB, a DAC step
     at the pad near 7 mV against DR2's 4). Not kept.
  Cause: at ff the long channel's margin is noise-limited (pad noise through the CTLE, 2.7 mV rms at the
  trained setting, against a 1e-12 eye), and the R 1 pairs' heavier degeneration trains worse than the
  R 2 pairs. The fixed pair R 2 C 15 makes a 1.72 dB step at ss, above the architecture's 1.5 dB target;
  the issue's aim of 0.18 UI at ff was not reached.

- **The PI on the new bias** (`signoff sim ... pi --corner tt,ss,ff`, run folders of each attempt;
  INL tt / ss / ff against 0.5 step):
  1. Tails and pairs at twice their fins (5 uA a fin), loads 410 ohm: 0.387 / 0.572 / 0.765; the on pair
     at ss 25.6 mV below its Vdsat (Vds 0.115 V).
  2. Pairs back at half their tail's fins (10 uA a fin: at a given load drop the pairs' Vgs - Vdsat
     grows with density, and their Vds is set by the drop), switches 2 x their tail, loads 335 ohm
     (I x R 0.30 V, output common mode vdd - 0.15 V), weights redrawn: 0.405 / 0.891 / 0.494. At ss the
     1-fin code decode settled 98 ps after a code step, where the pi bench reads some codes after 126 ps
     (codes 40-47: the clock-to-edge skew reached 1.5 ps).
  3. Switches 1.5 x, the decode's gates 2-4 fins (settled in 69 ps), weights again: 0.332 / 0.559 / 0.433.
  4. The clock swaps' PMOS 7 fins, weights 18 14 12 10 10 8 8 8 8 8 10 10 12 14 18, fixed units 6:
     **0.291 / 0.517 / 0.44**. Kept; every other pi row met.
  Cause of the ss residue: the c2mos delay grows about 1.8 ps as its input falls from 395 to 307 mVppd
  across a quadrant at ss, the same in both halves of a quadrant, so no symmetric weight set cancels it
  (the best over the 64 codes is about 0.47 step with continuous weights, 0.49-0.51 in whole fins). The
  load cannot grow to raise the swing: the swing is 307 mVppd at ss against pi_swing's 300, and the pairs'
  headroom falls. Not mended: a c2mos less sensitive to its input amplitude, or weights that differ
  between a quadrant's halves.
- **The PI's headroom at a quadrant's first code** (bench `headroom`): 43.5 / 5.6 / 75.5 mV at tt / ss /
  ff against 50, the on pair at code 0 with the clocks at the I peak (ss: Vds 0.176 V, Vdsat 0.170 V,
  30 uA), where the quadrants' centres give 52.7 mV at ss (the PI attempts' own op deck). At a first
  code every steered unit is in one pair, whose drain sits a full I x R (0.30 V) below vdd while its
  source follows the clock's peak (0.63 V) down by one Vgs: the tail, the switch and the pair share
  vdd - I x R (0.365 V at ss), against the two Vdsat (about 0.13 + 0.17 V) and 100 mV of headroom. With
  pi_swing's 300 mVppd at ss needing I x R near 0.3 V, the PI cannot hold both at ss with the bench
  clocks' 0.55 V common mode; a lower drop with a swing-restoring c2mos, or a clock common mode chosen
  for the pairs, are the mends, neither tried.
- **The LA's table at its fully limited end.** With la_gain at 1.2 mA the model's LA block run at tt
  (its DC sweep of the pad differential over +-0.4 V) fell 0.4 uV over the first step, where the LA is
  fully limited, and the block run refused the non-monotonic table. Fix: the sweep over +-0.3 V (three
  times the far end's largest pad signal; the LA input spans +-0.125 V at tt). The same fold-back still
  stops the model at the crossing of ss devices at 0 C (docs/crossed-corners.md); not mended there.
- **Source stepping's notes cut into echoed figures.** The mismatch bench's repeated operating points each
  print a source-stepping note on ngspice's standard error, and written into one file with its standard
  output a note landed inside an echoed figure ("viso 0 3Note: ..."), so the run's own check refused it.
  Fix: benchlib's runner keeps the two streams in two files and checks both.
- **pi_step's divider count at a bench jump.** With the new PI, a 4 ps runt ck pulse follows the bench's
  16-code jump between regions (13 -> 29) at tt, and the ck4 divider counted it: `pi_step_divider` 1 at
  tt (0 at ss and ff). The sequencer never jumps so; the pulse row leaves the jump windows out by design,
  the divider count does not, and it is left so (on `signoff/pending`).
- **The crossed corners on the new bias** (`python3 bench/crossed.py -j 2 --no-locked`, docs/crossed-corners.md):
  met now where the old bias missed: the LA at ff devices 105 C 0.665 V (14.3 dB), the LA at ff with R
  20 % high (20.6 GHz, 345 mVppd), the model there (no assertion). Missed: the model's margin at ff devices
  105 C 0.665 V, 0.133 UI (0 before); the LA's gain at ss with R 20 % low, 8.4 dB (6.2 before), where gm x
  R falls with R; the PI there (INL 0.70, swing 250 mVppd) and at ff with R 20 % high (INL 0.502); the model
  did not run at ss 0 C (the LA table above) nor at ss with R 20 % low (a singular matrix in the front
  end's block run under source stepping).
- **clkgen and pi_step on the bias cell:** both started with `uic`, and the bias cell's loop and its
  20 kohm x 1 pF filter then left vbn at 27 mV after 4.9 ns: no clocks (`clkgen_divides` not measured,
  pi_step "clock missing"). Fix: both start from the operating point with the clock nets held, as the
  lane does.

## Flow (bench `flow`, rows `flow_setup_slack`, `flow_hold_slack`, `flow_drc`)

Met, in the bench's own one-corner OpenSTA sessions with the 5 % derate: setup 0.1393 ns (WC),
hold 0.0185 ns (BC), 0 routing and 0 antenna violations, 9273 cells (`signoff sim
signoff/eurus_span.toml flow`, and the same figures by hand in build/flow). After deser's `word` took the
wck domain's reset (issue "The check completed"), the CI run on 65049ba: setup 0.1304 ns (WC), hold
0.0167 ns (BC), 0 violations, 9460 cells, 97.3 CPU-minutes at NUM_CORES 8. Met after these failures:

- **The word clock got no tree (CTS-0105).** The flow's buffer on the wck output port sat on the clock
  net and could not be removed (RSZ-0097). Fix: port buffers on the inputs only (`BUFFER_PORTS_ARGS`).
- **Setup -1.1 to -1.3 ns on the word clock** (seq's error count through to dac_code). Cause: the platform's
  adder map makes every adder a ripple chain of FAx1 cells. Fix: no adder map; ABC maps the adders, and
  the estimate after synthesis went from -1304 to -59 ps.
- **RVT cells missed by 20-50 ps after every repair**, which ran for half an hour. Fix: the LVT library,
  the lane's own device flavour.
- **Hold at the word handover (wbuf to word), 32 paths:** -335 ps in the flow, -148 ps (BC) and
  -286 ps (WC) one corner at a time. Cause: the timer takes wbuf as changing on every ck2g edge. It
  changes only where k = 3 ends, three ck2g cycles after the wck edge that takes it (rtl/deser.sv).
  Fix: a multicycle hold of 3 ck2g cycles from ck2g to the word register, with that reasoning beside it
  in the SDC. The other way was about 300 ps of hold buffering on each of 32 paths at WC, which the
  two-corner flow could not insert.
- **The register bus's hold against the whole wck tree** (about 500 ps of clock delay at WC). Cause: the
  budgets counted from the ideal wck edge. Fix: they count from the mean wck arrival at the registers
  (`at_mean_arrival`, `signoff help timing`). d[7:0] stays against ck2g at the port (second review,
  case 5). The budgets are unchanged: 600 ps and 0.
- **The bench's parsing:** the flow's final report has no "worst slack min" line, and its antenna report
  is empty when clean. Fix: hold comes from the report's min-path section and antennas from the router's
  log, each checked against the metrics file.
- **CPU: about 95 CPU-minutes against the issue's 15. Not mended.**
  - Where it goes: detailed routing about 60 (its first two passes about 20 each), pin access about 10,
    the clock tree about 5, placement about 4.
  - Attempt 1, RVT at 40 % utilisation: aborted after over 25 CPU-minutes of repair.
  - Attempt 2, LVT at 30 %: the signed figure.
  - A trial with cell padding (2 sites in global placement, 1 in detailed) on attempt 2's settings, run by
    hand in a scratch folder with a copy of flow/config.mk (not committed; the two lines are named here): the
    router's first pass still took 21 CPU-minutes with 1887 violations. Stopped.
  - Analysis: the time is the detailed router's on ASAP7's second metal. Most violations in its first
    pass are end-of-line keep-outs, spacing and shorts on M2. Utilisation moves it little. 964 of the
    1060 flops are the asynchronous set/reset DFFASRHQNx1, which every wck-domain register uses for its
    reset value, so the mend lies in the logic's size (the register map and RUN table), not the flow's
    settings.
  - Consequence: the whole CI is over its 200 CPU-minutes (R5-1, on `signoff/pending`), and lane20 left
    CI (`make lane20`, recorded).
  - The lean logic (issue 20, R6-5): synchronous reset on DFFHQNx1 in the word domain (asynchronous only on
    the synchronisers, the divider and the registers that drive pins), the RUN table and SCRATCH gone,
    16-bit time-outs. Both by hand, `python3 flow/flow.py --cores 3`: on c6a980f (before) 9927 cells,
    1126 flops after synthesis (1062 DFFASRHQNx1, 64 DFFHQx4) with 1064 TIEHIx1, the detailed router's
    first pass 2379 violations, 101.5 CPU-minutes (detailed routing 71.1); on b9a377b (after) 7628
    cells, 834 flops after synthesis (59 DFFASRHQNx1, 775 DFFHQNx1) with 61 TIEHIx1, first pass 1761,
    75.8 CPU-minutes (detailed routing 54.2). Slacks (WC setup / hold, BC setup / hold) 0.1261 / 0.0437,
    0.2503 / 0.0187 ns before and 0.1318 / 0.0408, 0.2540 / 0.0167 ns after; 0 violations both. The
    router still costs about 0.43 CPU-s an instance: the cut follows the cells.
  - Calibration (issue "The check completed"): the platform's own example design gcd, run by hand with
    the stock flow and its own config (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=.../asap7/gcd/config.mk`,
    NUM_CORES=2, in a scratch folder): 430 instances, detailed routing 1.6 CPU-minutes, about 0.23 CPU-s
    an instance, against about 0.36 here (66 CPU-minutes, about 11,000 instances with taps). The router's
    cost is no quirk of this block's settings: it scales with the cells, so only a smaller logic lowers it.
- **The layout's planted slip, first choice, absorbed** (issue "The check completed", R5-2). The flow given
  the slow corner only (`CORNERS = slow` in flow/config.mk, so the fast corner's hold is never repaired),
  run whole by hand on a copy of 9d8f011 with that one line changed (`python3 flow/flow.py --cores 3`):
  BC hold slack +0.0046 ns, WC +0.0198, setup 0.1485 / 0.2506 ns, 0 violations, 9057 cells, 79.6
  CPU-minutes. The slow corner's hold repair, with its 20 ps margin and the 5 % derate, covers the fast
  corner here, so the slip fails no row; it was not kept as a fault. Fix: the layout fault is a slip no
  repair can absorb, rst_n's max-delay bound written in nanoseconds (0.5) in the picosecond SDC
  (`flow_rst_max_delay_in_ns`): the same by-hand run on a copy of d492919 with the patch applied gave
  setup slack -0.0054 ns (WC) and -0.0025 ns (BC) on rst_n's path to its synchronisers (the flow's repair
  left 4 endpoints unrepaired after the tree and after global routing), 0 violations, 9414 cells, 87.8
  CPU-minutes in 25.9 minutes at NUM_CORES 6. The figure is small because the path is only the input
  buffer and a wire, about 6 ps; no repair shortens it below its cells' own delay.
- **The lane's transient at a 2 ps largest step** (issue "The check completed", a trial for R5-1, not
  adopted). The lane's deck steps at its 1 ps largest step throughout (40,812 points over 40.8 ns). With
  2 ps, run by hand on a copy of d492919 (`signoff sim ... lane --corner tt`, tt and tt_wire_2), the
  transient took 870-878 CPU-s against 1324 at 1 ps (tt_wire_2, the same machine), and the figures moved
  (1 ps: tt from the CI run on 65049ba, tt_wire_2 from the by-hand run beside the trial):
  eye height 270.4 -> 271.6 mV (tt) and 272.6 -> 276.3 mV (tt_wire_2), sample centre error 1.27 -> 1.36 ps
  and 1.60 -> 1.66 ps, the model's clock and data path errors by up to 0.25 ps, 0 errors either way. Not
  adopted: ss and ff were not run at 2 ps, and a 1.4 % move of the eye is more than a numerical setting
  should make without a study at every corner.

## CI within its time (issue "CI within its time": benches `wire2x`, `afe_short`, `lane`)

- **`wire2x_delta` failed at ff on a training tie** (R6-3). At ff with doubled wire loads, settings 8 and
  10-13 tied at 22 error-free codes and the old rule (a run replaces the best only if strictly longer)
  kept setting 8: margin 0.1088 UI against 0.1616 at wire = 1 (setting 11), delta 0.0528 UI. The noise
  was the same as at tt; a count over 64 words ranks settings near 5e-4, not at the 1e-12 the row is
  judged at. Fix (rtl/seq.sv, c6a980f): of the settings tied at the longest run, the middle of the
  widest band of adjacent ones, an even band rounded to the weaker boost (8 and 10-13 give 11). On
  c6a980f, `signoff sim signoff/eurus_span.toml wire2x --corner tt,ss,ff`: at ff wire = 2 trains setting
  11, PI 40, margin 0.1568 UI, delta 0.0048 UI (0.0064 at tt, 0.0064 at ss); the long and short channels'
  trained codes at wire = 1 and every printed figure of `lane`, `afe_short` and `model` at tt, ss and ff
  came out as in the datasheet before it (`signoff sim ... BENCH --corner tt,ss,ff` on c6a980f).
- **afe_short's clocks without breakpoints moved its eye** (issue item 4b, not landed). The sampler clocks
  as behavioural pwl(time) sources of the same points as the PWL voltage sources cut the transient about
  four times (705 / 643 / 782 -> 183 / 188 / 180 CPU-s at tt / ss / ff), but the printed eye moved beyond
  the datasheet check's tolerance: height 274.7 -> 278.5 mV at tt and 269.8 -> 273.0 mV at ff, width
  0.912 -> 0.904 and 0.888 -> 0.884 UI (ss within tolerance; errors, bits and codes unchanged). Cause: the
  eye at the sampler input depends on the time grid by up to 1.5 % in height; its worst bit lies at the
  samplers' kickback, and the alignment takes the best of a 0.5 ps grid. At a 0.25 ps largest step tt and
  ff matched but ss moved to 272.3 mV, at about 78 % of the old cost. Not landed: a speed change must move
  no figure; the PWL sources with their breakpoints stay (model/run.py, sampler_clock).
- **The lane timed out at signoff's 60 minutes under load** (the baseline runs of this issue). With about
  fifteen jobs on 8 cores, `signoff sim ... lane --corner tt,ss,ff` (which also ran tt and ff at wire = 2)
  gave each ngspice a third of a core, and tt, ss and ff passed signoff's 60-minute bound; only ss at
  wire = 2 finished (1427.7 CPU-s in 3590.9 s). The run was repeated with patience 3 on three jobs (a
  derived configuration in the run folder, not the project's). Consequence: the lane's bound holds only
  while the load stays at the machine's cores, which is why every bench now starts one process at a
  time (item 4a).
- **The CPU report stopped the CI run on 2747c6d** (`make test` red after sign-off OPEN and 13 of 13
  faults caught). The lane's run at wire = 2, refused under signoff since the doubled wire loads' lane left
  CI, printed no `cpu_s` and `wall_s` lines, and bench/cpu_report.py rightly refuses a run whose time it
  cannot read. Fix (model/run.py, 01d84b6): the refusal prints its own wall and CPU time (0.3 CPU-s)
  before it exits non-zero; on a copy of that run's logs with those lines, the report and
  `make datasheet-check` passed (0 differences). The whole CI was not rerun after the fix.
- **`mismatch` could not be cut to 10 CPU-minutes without moving a figure** (item 4; the CI run on
  2747c6d gave it 27.8 CPU-minutes and 35.3 minutes of wall under load, near signoff's 40). By hand at tt
  on 4555f8f, one worker, a load near 3 on 8 cores: 1398 CPU-s, of which the transients of run S (the two
  samplers' coarse loop and fine staircase) 1013, runs A and B 160 and 141, the Verilator build 46.
  Cause: S is 46 BSIM-CMG devices evaluated at every step of at most 1 ps (four fifths of ngspice's time
  in the model and its libm calls); starting ngspice costs 0.05 s a run, so fewer processes would save
  about 20 s. Fix, as far as it goes (bench/mismatch.py, DC_WAYS): the DC decks go to source stepping at
  once instead of after a direct Newton that failed at every operating point: B 141 -> 114-117 CPU-s,
  A 160 -> 151-155, about 40 s in all; every row figure, trim and decision count the same, samples.csv
  but for one step of one gain's last digit. Not tried: a cheaper S, which would change its time grid
  and could move a sampler's decision near a staircase step (afe_short's clocks moved its eye so).
- **The CI run on 4555f8f stopped at the CPU report again** (after 3169 s, exit 2). What CI kept of its
  output was the tail only: the pending list, then "the CPU or wall time of a bench could not be read";
  the report's own line naming the run came before the pending list and was cut off, and so was
  sign-off's last line. The run that lacked its time is not known. What was checked by hand on 4555f8f:
  the refused lane at wire = 2 prints its time (a copy of the run folder of 2747c6d under the same
  environment), and the seven logic faults' patched copies each print `cpu_s` and `wall_s`. Two ways a
  run could still lack its time were found: (1) a command bench that failed printed none (model/run.py on
  any error but the refusal, headroom, channel, reset, and the flow's and place's failure, which printed
  `cpu_s` without `wall_s`); (2) a bench killed at signoff's time-out prints nothing, and `mismatch`,
  whose bound is 40 minutes, took 35.3 minutes of wall in the run on 2747c6d and its CI ran 4.5 minutes
  longer. Fix: every command bench prints its times on its failure paths too (b9c7191); `make signoff`
  repeats the report's misses and sign-off's last line at its end, where CI's tail shows them; the
  mismatch bench's time-out raised to the lane's 60 minutes, since its work could not be cut (below). The
  flow at 4 threads (a14bbc5), meant to leave the cores to the one-process benches, was reverted (below).
- **The flow at 4 threads lengthened CI** (a14bbc5, reverted in 644fdb7). By hand on b9c7191 at 4 threads
  the router left the same violations at each iteration as at 8 (1761, 199, 94, 1, 1, 0) and every printed
  figure came out the same, in 70.0 CPU-minutes and 24.0 minutes on an idle machine, so the flow was held
  to 4 threads to leave the cores to the one-process benches. In the run of `.ci/run` on a clean clone of
  bb601bd it took 37.5 minutes of wall and 82.9 CPU-minutes, against 27.7 and 78.0 at 8 threads in the run
  on 2747c6d; the spec stage took 45.0 minutes against 40.5, and the whole run 51.8 against 48.3. Likely cause
  (not measured apart): signoff keeps every core busy either way, so the flow's share of cores, not the
  load, sets its wall time. The other benches did not get cheaper for it: the same work cost 8 to 19 % more CPU than in the
  run on 2747c6d (the lanes 65.7 -> 77.0, `afe_short` 44.9 -> 52.4); why is not known, and whole runs'
  CPU per bench agree only to about that spread. Fix: the flow back at the machine's cores; the run of
  `.ci/run` on a clean clone of fd93a47 then took 44.2 minutes and 310.3 CPU-minutes (the flow 27.7
  minutes at 8 threads, the spec stage 38.3, the lanes 61.9 CPU-minutes).
- **The CI run on d9facac failed sign-off's spec stage** (after 2737 s, exit 2: "SIGNOFF FAIL ...
  failed: spec"). CI kept only the tail: the pending list and sign-off's last line; the failing item's
  line came earlier and was cut off, so the item is not known. The CPU report passed, so every bench run
  printed its times: no bench was killed at its time-out. The tree equals fd93a47 but for docs, and the
  run of `.ci/run` on a clean clone of fd93a47 was green, as was the one on ee97002 (36.5 minutes; all 68
  of sign-off's figures equal to fd93a47's). Ruled out by runs: the older Verilator 5.032 in /usr/bin
  (the logic bench under a PATH that puts /usr/bin first fails its build on -fno-inline-funcs-eager, and
  the RTL of 16b230c, which landed, fails 576 checks under it, so CI's PATH gives 5.046); figures that
  vary between runs (none of the 68 did across three whole runs). Not found: what differed in CI's run.
  Fix, as far as it goes: `make signoff` now repeats sign-off's failing lines that are not on
  `signoff/pending` at its end, where CI's tail shows them (ee97002).
- **The CI run of the parked stop failed the flow's BC session** (after 2171 s, exit 2; `make signoff`'s
  repeat of the failing lines named it: `flow_setup_slack`, `flow_hold_slack` and `flow_drc` gave no
  value, "the bc session failed (exit -11)", a segmentation fault of openroad in the BC OpenSTA session).
  Cause: a use-after-free in the session's own Tcl (flow/flowlib.py, the derate check). The loop over the
  worst paths read each path end's pins after `data_delay` had made its own `find_timing_paths` query,
  and every query frees the path ends of the one before (OpenSTA deletes its path groups in
  `searchPreamble`). The loop goes on past its first path only where that path's data delay is 1 ps or
  less, which on the routed design happens at BC's hold side alone (the first path,
  `u_deser.k[1]` QN to `u_deser.wck_q` D, 0.40 ps); whether the freed memory was reused decided whether
  the session crashed, which is why the same commit passed in some runs and failed in others (likely
  also the red run on d9facac, whose failing item was not kept). Shown by `valgrind` on the BC session of
  a routed run of the flow: 20 invalid reads in `sta::Properties::getProperty(PathEnd*)` of memory freed by
  `PathGroups::~PathGroups` from `Sta::searchPreamble`, and none with the fix. Fix: the pins' names are
  taken from the path ends first, and `data_delay` is called on the names afterwards; the same paths are
  chosen in the same order (`flow` by hand on the fixed tree: every printed figure as in the datasheet,
  both derate paths the same).

## The clock path rebuilt (issue "The clock path rebuilt": cells `ckrx`, `pi`, `cml_lim`; benches `pi`, `pi_step`, `clkgen`, `headroom`, `flow`)

Attempts on the way to the cells as committed; each figure from `signoff sim signoff/eurus_span.toml BENCH
--corner C` (X4: `--corner ff --at rscale=1.2 --at cscale=1.2`) or `python3 bench/headroom.py --corner C` on
the cells of that attempt, before this issue's commit.

- **The PI's tails carried 520 uA, not 400** (first PI, code 8, tt). Cause: the DAC's reference device and
  its PMOS diode sat at another Vds than the bias cell's reference and the units (20 nm devices' DIBL, about
  +30 % in all). Fix: the PMOS diode 41 -> 53 fins.
- **The axis steps were short** (DNL -0.83 step at 0 -> 1, 16 -> 17, ...; INL 0.81 at tt). Cause: a side
  with no DAC current (Q at code 0) let its diode and tail gate fall to 0 V, and its first unit then slewed
  the smoothing filter and the tail gate: the Q tail reached 9 of 41 uA 750 ps after the step. Fix: the
  mirror ratio 8 -> 4, a keep-alive current into each diode and a third diode dK, to which the off sign's
  tail is switched (its mirror of dK cancels the on sign's keep-alive in the output); the filter 15 fF /
  25 kohm -> 3 fF / 15 kohm. Every step then settles alike (time constant near 220 ps at tt).
- **A smaller clock bent the phase law** (clock amplitude 0.06 and 0.045 V against 0.09, tt: INL 0.70 and
  1.06 against 0.48). Cause: in their linear range the pairs' gm goes as I^0.7 (moderate inversion), not I,
  so sine-weighted currents give an S in each quadrant. Kept 0.09 V.
- **The corners bent the law different ways** (INL 0.48 / 0.72 / 0.30 at tt / ss / ff, 1.51 at X4; swing
  after the limiter 283 mVppd at ss). Cause: at ss the pairs are nearly linear, at X4 (pins 10 % more signal,
  the clock receiver more gain) hard switched, and the PI's output carried both shapes to the limiter. Fix:
  an output filter on the PI (20 fF, then 41 fF with 410 ohm loads: a 17 ps pole), so the zero crossings
  follow the fundamental, whose phase is the current-weighted sum of I and Q whatever the pairs' switching;
  the units' weights corrected by a minimax fit of the measured per-step errors, first over tt, ss and ff
  (X4 0.717), then over all four (INL 0.163 / 0.377 / 0.244, X4 0.372).
- **The limiter's pairs had no headroom when fully switched** (`headroom` 42.2 / 43.1 / 38.9 mV, the second
  stage's pair). Cause: DC-coupled, a stage's pair sees the previous stage's full swing, its gate at vdd and
  its drain at vdd - I x R, so its headroom and its gain trade directly; three DC-coupled stages gave 45 mV
  at tt and a chain gain of 2.05 at ss. Fix: each stage AC-coupled (50 fF, 20 kohm) onto a common mode
  0.17 V under vdd.
- **The limiter's gain budget was missed** (R7-4: two stages gave the PI's smallest output at ss times the
  chain's gain at 8 GHz 1.13 times the last stage's full-switching input, against 2). Cause: a stage at
  I x R 0.2 V gains about 1.9 at ss, and I x R cannot grow without taking the next pair's headroom. Fix:
  three stages (150 uA, 150 uA, 270 uA): gain 5.78 at ss, 0.141 Vppd x 5.78 = 2.39 times 0.341 Vppd.
- **A keep-alive-level PI pair at ff had 22 mV** (code 0, its gate at a clock peak while the I pairs pull
  the drains low). Fix: the PI's loads 500 -> 410 ohm (I x R 0.165 V), the drains' trough lifted.
- **The planted fault stopped failing `pi_swing`** (one coupling capacitor in aF: 384.7 / 275.3 / 400.8
  mVppd). Cause: the limiter now restores full swing from the fault's smaller clock, which R7-4 asks of it.
  The fault is caught by `pi_inl` at every corner (1.054 / 1.026 / 1.161 step) and is aimed there.
- **Exploratory variants' operating points failed in the headroom deck** ("timestep too small" at the bias
  cell's OTA tail, or a singular matrix at a divider's node at ff, in 5 variants); the committed cells
  converge at tt, ss and ff. Not mended: the clock path's transient deck starts from source stepping with
  the clock nets held, as the lane's does.
- **The PI lines' flip-flop for nq was merged with seq's pi_code[5]** (same D, clock and reset; yosys's
  opt_merge across the flattened hierarchy), leaving 17 flip-flops in the bank. A `keep` on the variable
  does not reach the cell through read_slang, and the flow's SYNTH_KEEP_MODULES names no module slang
  elaborates (`pi_lines$rx_logic.u_pil`). Fix: `(* keep_hierarchy *)` on the module.
- **One SDC window could not hold both corners** (the lines arrive 78.5 to 103.1 ps after the wck edge at
  WC and 41.7 to 51.2 at BC behind an inverter, 61 ps in all; one line's rise and fall alone 20 ps apart
  at WC). Fix: the bank stores each line's complement, so the flip-flop's QN drives the line (12.6 ps spread
  at WC, 7.0 at BC), and the window is the corner's, 25 ps wide. Timed against the span of both windows in
  the flow's two-corner repair, the repair put a buffer after each line and widened the spread to 17.8 ps;
  so a two-corner session times the lines as the other wck outputs, and the one-corner sessions of
  `flow` and `place` time the windows.
- **The logic bench's check "lines low in reset" failed before the first release** under Verilator (all
  ones): the bank's reset value is now 1 and Verilator starts its reset net at 0 with no edge. Icarus has the
  edge and the reset test passed. Fix: that check stays after a release only; the model's PI holds code 0
  until the lines first form a code and checks it is code 0.
- **The timing margin at ff fell under 0.15 UI** (the run of `.ci/run` on a clean clone of 5804f72:
  `timing_margin` 0.1488 UI at ff, 0.1616 on the clock path before; tt and ss 0.2336 and 0.2352). Cause, read
  from that run's model at ff: training now keeps boost setting 10, where it kept 11. With the new PI's
  phase law setting 11's longest error-free run of the eye scan is 23 codes, not 24, and ties setting 10's;
  the tie rule (R6-3) takes the middle of the band {10, 11}, an even band rounded to the weaker boost. At
  1e-12 setting 10's eye is 20.4 ps wide for both samplers (setting 11's was 21.7 and 22.6), and the 180 deg
  sampler's instant sits 1.0 ps before its eye's centre (the samplers' offsets in the model's cases split
  the two eyes' centres by 1.4 ps; the trained code falls 0.3 ps early of their midpoint). Training ranks
  settings near 5e-4 where the row judges 1e-12. Attempt 1, a diagnostic on a copy of the tree with the tie
  rounded to the stronger boost (`signoff sim signoff/eurus_span.toml model --corner ff`): training keeps
  setting 11 at PI 35 and the margin is 0.136 UI: setting 11's eye is wider at 1e-12 (21.7 and 22.6 ps) but
  the trained instant falls 2.45 and 1.60 ps late of the two eyes' centres. So the tie rule is not the lever:
  where the centre of the scan's longest run falls against the eyes' 1e-12 centres (a 1.95 ps grid, eyes
  asymmetric at ff) decides it, and the rebuilt PI's phase offset moved that grid. Not mended in this issue
  (design review R9-2 names more static margin at ff or a finer PI step): the row and the fault aimed at it
  (`ctle_band_limit_4f`, which cannot catch while the design misses its row) stand on `signoff/pending`.

### The margin at ff (attempt 2 of the ff margin: the CTLE's C bank)

- **Cause, found with the model at ff** (`signoff sim signoff/eurus_span.toml model --corner ff` on copies of
  the tree, reading its front-end block run): at setting 10 the long channel's pulse at the LA's input
  peaks at 29.9 mV at ff against 39.8 mV at tt, while the pad noise at the decision node is about the same
  (2.70 and 2.78 mV rms). With on-die R and C both 20 % low at ff, the CTLE's zeros sit 1.56 times higher,
  and the 180 fF C bank could not bring them back down: the strongest C code left the boost's peak above
  Nyquist, so the pulse lost height and the noise did not.
- **Fix.** `cells/ctle_stage.sch`: the C bank goes from 180 to 225 fF (half-branch caps 7.5 / 15 / 30 /
  60 fF), its switches scaled with their C (15 / 30 / 60 / 120 fins, the same pole near 50 GHz). The 256
  pairs were swept again at ss, tt and ff (`python3 bench/boost_sweep.py sweep --corner ss|tt|ff`) and
  `netlist/boost_table.txt` reselected (`select --write`) holding the pair R 3 C 15.
- **The tables tried, each on its own copy, model at ff** (the pair the selection was made to hold):
  R 3 C 15 0.198 UI (tt 0.229, ss 0.229; committed); R 2 C 15 0.149 (tt 0.232, ss 0.246); R 3 C 14 0.130;
  no pair held 0.058 (and at ss the front end's block run met a singular operating point). A first try
  with the old table, the C bank scaled but its switches not, gave 0.181 at ff.
- **Left:** the largest boost step of the committed table is 1.73 dB at ss, above the architecture's 1.5
  (DR5's budget; it was 1.72 before). Figures of the whole run are those of the clean-clone run named in the
  README.
- **The doubled wire loads' delta at ff went past its row** (the run of `.ci/run` on a clean clone of
  2a0edf7: `wire2x_delta` 0.048 UI at ff against 0.03; tt 0.0224, ss 0.0176). At wire = 2 at ff the eye
  scan found 23 error-free codes at both setting 8 (R 3 C 13, 0.97 dB below setting 9 at ff) and setting 9
  (R 3 C 15), and the tie rule (R6-3) rounded the band {8, 9} to the weaker boost: margin 0.1504 UI against
  0.1984 at wire = 1 (setting 9, 24 codes); the tie this change took out of wire = 1 came back at wire = 2.
  Fix: `bench/boost_sweep.py` keeps the setting below R 3 C 15 at least 1.4 dB weaker at ff (GUARD_FF);
  the selection then puts R 3 C 12 there (1.52 dB below) and reshapes settings 5 to 8 (largest steps 1.73 /
  1.29 / 1.52 dB at ss / tt / ff). `signoff sim signoff/eurus_span.toml wire2x --corner C` on a copy of
  the tree: margins at wire = 1 / wire = 2 0.2544 / 0.2528 UI at tt (setting 7), 0.2256 / 0.2352 at ss
  (settings 5 / 6), 0.1984 / 0.1904 at ff (setting 9 both), deltas 0.0016 / 0.0096 / 0.008 UI, met.

## Tracking mode in the logic (issue "Tracking mode in the logic": rtl/cdr.sv, rtl/seq.sv, bench `logic`)

- **The loop ran to its limit during the tracking scan** (first run of the logic bench's tracking cases,
  `bash tests/logic/run.sh`: at 0, +300 and -300 ppm the integral sat at -3072 units, FREQ read 732 ppm,
  training ended in `train_err` (at -300 ppm a best run of 7 codes), and 255,701 errored bits in 20,000 words
  after). Cause: the scan steps the data offset 0..31 from the edge code, and near offsets 0 and 32 the
  data sampler decides at the edge sampler's instant, so every edge sample equals the data bit after it
  and the Alexander detector votes "late" word after word; the loop then drags the edge code with the
  data code and the integral runs to its rail. Fix: the loop votes only while the data sampler sits 8 to
  24 steps after the edge sampler (`vote_en` in rtl/seq.sv; outside it, acc moves by the integral alone,
  which holds the frequency), and the tracking scan visits its offsets in an order that puts an offset
  inside that window between any two outside it (8, 0, 9, 1, .., 15, 7, 16, 25, .., 31, 23, 24; walks of
  9 steps at most), counting a point only once the data code has reached it. Afterwards (same command):
  0 errored bits in 20,000 words at 0, +300 and -300 ppm, phase error 1.00 / 2.28 / 2.22 steps peak to
  peak (before the next fix).
- **lock_err never rose with the integral at its rail** (same first run): a bang-bang integral at its
  limit steps off it on the next contrary vote, so "held at +-IMAX" was never true for more than a word
  or two. Fix: the saturation counter counts words within 256 units (61 ppm) of the limit.
- **The loop's path to the PI lines missed setup by 371.8 ps at the slow corner** (the flow's synthesis
  alone, `make ... synth` of the stock flow on flow/config.mk, and the flow bench's one-corner OpenSTA
  session on its unplaced database: 46 failing endpoints, every one from `u_deser.word` to the data PI's
  line flip-flops or `pi_code`; +865.5 ps on that path before). Cause: one word-clock cycle held the
  detector's two 32-bit counts, the filter's two adders, the edge code's choice, the data code's step
  toward edge code + DOFF and the lines' decode. Fix: the loop's edge code is acc's registered top bits
  (a code change waits one word behind acc; rtl/cdr.sv): the same session then found no failing path
  (acc's own input 217.9 ps to spare), and the logic bench's phase error became 1.00 / 2.47 / 2.55 steps
  peak to peak at 0 / +300 / -300 ppm (`bash tests/logic/run.sh`).
- **The bank's 36 lines missed the PI lines' window** (`signoff sim signoff/eurus_span.toml flow` on this
  issue's RTL: worst setup slack -3.9 ps at WC and -0.2 ps at BC, the lines arriving 87.9 to 103.9 ps after
  the wck edge at WC against the window 75-100, and 44.3 to 55.2 at BC against 30-55). Cause: the edge
  PI's 18 flip-flops in the bank load the word clock's tree, and every line arrives later; the spread is
  16.0 ps at WC, inside the window's 25. Fix: both windows moved 8 ps later (83-108, 38-63 ps in
  flow/constraint.sdc), their width unchanged; the same run then met every check (setup 4.1 / 7.8 ps,
  hold 4.9 / 6.3 ps at WC / BC).

## Offset after trim at ss (issue "Offset after trim misses 12 mV at the slow corner": bench `mismatch` at every corner, cells `la_out`, `sampler`)

- **The bench stopped at ff** (by hand, `python3 bench/mismatch.py --corner ff` on 3135d15): sample 4's run
  B ended on "Timestep too small" at the pad node under noopiter, the first point of a pad sweep. Cause: a
  DC deck went on to the next of its four ways of reaching an operating point only after a singular
  matrix. Fix: a failed operating point now goes on to the next way too (`DC_RETRY` in
  `bench/mismatch.py`); that deck ran clean under each of the other three ways, and the whole run at ff
  gave 6.84 mV.
- **The trimmed offset missed 12 mV at ss** (by hand at ss on 3135d15, the rows now at every corner): 20.55
  mV worst (sample 39, the 0-degree sampler, setting 15), 5 of 400 sampler-settings over 12 mV. Cause:
  one DAC nulls only the two samplers' mean, and each sampler's threshold had 8.4 / 8.1 mV sigma at its
  input, referred to the pad through a gain of 0.85 to 2.25 at setting 15 (median 1.43: the CTLE's DC gain
  0.28 and the LA's 14.2 dB, of which la_out gave 0.3 dB). Between the two thresholds one sampler votes
  all ones and the other all zeros, so the search could stop anywhere in a band of up to 26.7 mV at the
  pad. Each sampler's threshold run with +10 mV on one device at a time (`bench/sampler_sens.py --corner
  ss`) put the latch NMOS first, 1.03 mV a mV (5.1 mV of the 8.2 mV sigma): with the input pair's gates at
  la_out's output common mode, vdd - 0.07 V, the pair ran in strong inversion and built little difference
  on ma, mb before the latch NMOS conducted. The same run for other sizes, at that common mode: input
  pair 128 fins 6.9 mV; tail 6 fins 7.6; tail 4 with a 128-fin pair 5.6 (tail 3 gave no threshold in the
  tool's window); latch NMOS 32 fins 10.0. With the common mode moved down instead, sizes as drawn:
  4.9 mV at 0.50 V, 4.2 at 0.45 V, 4.1 at 0.40 V; the latch NMOS then counts 0.28 to 0.33 mV a mV and the
  input pair's own 2.4 mV a device leads. Fix: la_out's loads hang from a 180 ohm common-mode resistor,
  which carries the whole tail current and sets the output common mode 0.15 V lower at every corner
  (bench `la`: 0.484 / 0.457 / 0.507 V at tt / ss / ff); the sampler is unchanged. By hand at ss: 7.66 mV
  worst, each sampler's sigma 4.3 / 4.2 mV, 3.08 mV referred to the pad at setting 15's median gain, and
  no sample's band wider than 12.0 mV; at tt 4.38 mV. The LA lost 0.2 to 0.3 dB (la_out's pair has less
  Vds) and swings 285 to 314 mVppd; the slice bench at ss keeps its 0 errors and 63.0 / 51.8 ps demux
  margins with its input at vdd - 0.22 V. The run of `.ci/run` on a clean clone of 5bde886 gives 4.38 /
  7.66 / 4.14 mV at tt / ss / ff. What it cost: the model's timing margin is 0.2448 / 0.2384 / 0.1808 UI
  (0.2544 / 0.2256 / 0.1984 before), the samplers' aperture in the model's block run having widened (4.35
  ps at ff, 3.25 before), and at X2 (ff devices, 105 C, 0.665 V) the margin fell from 0.1632 to 0.104 UI
  (`make crossed` on 76d7a29; crossed-X2-model on `signoff/pending`). A 120 ohm common-mode resistor
  left X2 at 0.114 UI, and 1 pF on the loads' top node left ff at 0.1808, so neither was kept.
- **The model's LA table refused its own block run at tt and ff** (`signoff sim ... model` with the new
  la_out): the LA's DC transfer fell 37 nV over the sweep's first step, fully limited, where it rises
  0.7 uV a step. Cause: the sweep's first point is an operating point from scratch, solved at ngspice's
  default reltol of 1e-3. Fix: the sweep runs at reltol 1e-4 (`run_la` in `model/blocks.py`), the noise
  runs after it at the default; the transfer then rises at every step at tt, ss, ff and the four
  crossings. At 1e-5 the same first point found no operating point at X1 ("Timestep too small" at the
  pad node), and with a 120 ohm common-mode resistor at ff too.
