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
- **Clock levels read from the clkgen comment wrongly** (0.25 V for the common mode). Fix: the parse now
  reads 0.55 V common mode and 0.16 V peak to peak from `netlist/clkgen.sp`.
- **ck2g capture edge chosen wrongly twice** (by the smallest delay after an edge, when d changed at an
  edge; then from a file other than the slice in use). Fix: read the edge stated in the slice netlist in
  use, and check that no d bit changes within 240 ps of it.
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
