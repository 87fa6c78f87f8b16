# eurus-span review table

The faults found in the plan by the design review of the architecture (DR1-DR11), by the second review
of the plan (R2-1 to R2-5), by the review of the plan for the logic, the model and the corners (R3-1
to R3-6), by the review of the corners (R4-1 to R4-5), by the review of the plan for the flow, the
check and the bias (R5-1 to R5-5), by the review after the bias redesign (R6-1 to R6-7), by the review
of the plan for CI's time and the clock path (R7-1 to R7-5), by the review after three refused landings
(R8-1 to R8-5) and by the review of the tracking-mode plan (R9-1 to R9-5), each with the run or test that
shows it handled, and its state. "Open" means a part it concerns is not built yet or a figure is not met; each open fault stands on `signoff/pending`.
Runs named `signoff sim ... BENCH` are `signoff sim signoff/eurus_span.toml BENCH --corner tt,ss,ff`
on the last commit of the issue "corners closed" (the CI run named in the README);
figures are given tt / ss / ff.

## Design review of the architecture

| fault | what it is | run or test that covers it | state |
|---|---|---|---|
| DR1 | offset re-trim on live data walks the threshold to the eye's edge | `logic` bench: data sent during the trim window raises `cal_err`; `model` bench: trim once a setting, with the input isolated, during the far end's idle or with data present (cases a-d), PRBS7 and PRBS31 on both channels (cases e), `trim_flag_within` and the PRBS31 trim codes against PRBS7's | handled: `trim_flag_within` = 0 at tt, ss, ff; the PRBS31 trim codes within 1 LSB of the idle ones (0 LSB apart at each corner) |
| DR2 | one trim for 16 boost settings; DAC range and LSB over a 13 dB DC-gain swing | a code for each setting in `regs` (`logic`); `mismatch` (100 seeded samples at tt): each sampler's offset at the pad before and after the RTL's own trim at settings 0 and 15, the DAC's step at the pad at both, the searches that ended at a range end | handled: in the CI run on 0f128aa (issue "Bias and headroom"), the DAC's step at the pad at setting 15 is 3.549 mV (median; 4.500 worst) against the fix's 4 mV, with os_dac unchanged (the new CTLE's strongest DC gain, -11 dB, against the triode tails' lower one before: 5.25 mV); trimmed offset 8.74 mV worst (settings 0 / 15: 1.44 / 8.74 mV), no search at a range end and no `cal_err` in 100 samples |
| DR3 | the eye scan treats one UI as a line, but the PI phase is a ring | `logic` bench: the eye at each of the 32 ring offsets, windows that wrap 31 -> 0, centre within 1 code; planted bug `ring_as_line` | handled: failures = 0 of 2124 checks; the planted bug fails 89 checks |
| DR4 | the model's phase axis is relative; `afe_short` at a hand-picked code | `model`: absolute time from block runs on real loads; `lane`: the transistor sampling instant against the transistor eye centre (`lane_sample_centre`, <= 2 PI steps); `afe_short` (ss): the model's training on the short channel, then the front end and both samplers in transistors at its codes, the samplers clocked at the trained PI code's instants from the PI block run | handled: `sample_centre_error_ps` 1.27 / 2.10 / 0.73; `afe_short` at ss: setting 0, PI 22, eye 318.4 mV, 0.872 UI, 0 errors in 542 bits, model within 1.68 % |
| DR5 | the timing budget did not add up to 0.15 UI | `model` timing margin at every corner; `pi` (INL, duty, skew) | handled: on the CTLE's 225 fF C bank and its boost table (holding R 3 C 15, the setting below it at least 1.4 dB weaker at ff), `timing_margin_ui` 0.2544 / 0.2256 / 0.1984 UI in the run of `.ci/run` on a clean clone of 530ef38 (trained setting 7 / 5 / 9, PI 36 / 35 / 36); before it, on 5804f72, 0.1488 UI at ff (docs/failures.md, "The margin at ff (attempt 2 of the ff margin: the CTLE's C bank)"); PI INL 0.163 / 0.377 / 0.244 step, duty 0.29 / 0.38 / 0.46 %, skew 0.12 / 0.07 / 0.21 ps, met; the boost at setting 15 at ss is 14.22 dB (>= 14); the table's largest steps are 1.73 / 1.29 / 1.52 dB at ss / tt / ff, above the architecture's 1.5 at ss and ff |
| DR6 | three identical 0.15 V LA stages cannot give 20 dB at 0.665 V | `la` block run at every corner, the LA driven by the CTLE itself at its real output common mode | handled: 18.4 / 15.1 / 17.9 dB, 27.8 / 25.8 / 32.7 GHz, 337 / 345 / 322 mVppd (`signoff sim ... la`, the CTLE at setting 8, 9 fF a side for the 64-fin samplers) |
| DR7 | one offset DAC cannot trim two samplers | `mismatch` at every corner, each sampler apart | row met: 7.66 mV worst, ss (CI run on 5bde886); open in part: 3.08 mV sigma at the pad, ss, against 3 |
| DR8 | a failed training reports done with no flag | `logic`: PRBS31 into a PRBS7 checker and the reverse, inverted data, stuck 0 and 1, data going stuck, no error-free phase, a whole ring error-free, every time-out; planted bugs `seq_no_cal_err`, `chk_stuck_passes`; `model`: every case ends `done` or flags | handled: each failed case ends in `train_err` (or `cal_err`), never `done`; the planted bugs fail 4 and 3 checks |
| DR9 | far-end coupling caps freeze the first bit's level into the run | `lane`: far end starting at zero differential (the pads see the flight time idle); `pad_mean_error_mv` (`lane_pad_mean`, within 5 mV) | handled: 0.04 / 0.0003 / 0.07 mV with the pattern starting at once |
| DR10 | bit order and the capture path exercised end to end by no bench | `logic`: the written order matches the sent PRBS7 end to end, the reversed order fails and training with it ends in `train_err`; planted bug `capture_reversed_order`; `lane` compares in the one written order | handled: 0 of 3200 bits differ in the written order, over 800 in the reversed one; the planted bug fails 551 checks; the lane 0 errors in 531 / 532 / 532 bits on trained codes |
| DR11 | the return-loss target was out of reach at ss | `rx_ac` at every corner prints `rl_worst_db` and `cin_extra_ff` | handled: -13.84 / -11.36 / -14.54 dB with 15.1 / 13.1 / 17.5 fF a side beyond the pad (budget 20 fF), the isolation switches and the CTLE's band-limit capacitors included |

## Second review of the plan

| case | what it is | run or test that covers it | state |
|---|---|---|---|
| R2-1 | a trimmed idle input toggles, so the sequencer takes idle for data (and noise near the null sets `cal_err`) | `logic`: an idle input toggling near its null is not taken for data (and with the off-null step at 0 it is, which shows the test matters); `model` cases a and c: far end idle for 10 us, 2 mV rms noise, opposite sampler offsets of +-18.0 mV at the sampler inputs (3 sigma of the two samplers' half-difference in the mismatch run); `mismatch`: the RTL's trim, idle-versus-data test included, on each of 100 samples' transistor thresholds | handled: no `cal_err` and training waits for data at every corner; no `cal_err` in the 100 mismatch samples; with the DAC's first step of 0.37 mV it failed (docs/failures.md) |
| R2-2 | noise jitter budgeted at under half its value; the gain that refers it undefined | the model's bathtub: 2 mV rms white at the pad over 0-16 GHz through each setting's whole response and the LA's normalised response to the decision node, never the DC gain | handled as a definition; the margin it gives is DR5's |
| R2-3 | one PI step changes several code lines and can glitch the clock that runs the sequencer | `pi_step` bench: the quadrant wraps both ways and two codes around them with 0-15 ps skew between the lines; the RTL drives the six lines from one register bank on one edge (`logic`: moves of exactly one step on word-clock edges) | fixed: 59.86 / 59.53 / 60.03 ps shortest pulse, no miscount |
| R2-4 | a receiver reset while the far end transmits cannot train | rx_iso isolates the CTLE input during the trim (`rx_ac`: `iso_feedthrough_db`, project row `iso_feedthrough`); `model` cases b and d (data from reset); `logic` case 4 | handled: training ends `done` without `cal_err` in 76.5 / 76.1 / 76.6 us (long channel; short 76.1 / 76.1 / 76.6) with data from reset; feedthrough -152.1 / -105.8 / -176.6 dB |
| R2-5 | no timing agreed between the demultiplexer outputs and the routed capture stage | `lane` prints `d_to_ck2g_min_ps` and `d_to_ck2g_max_ps` at every corner; the capture edge is `CAPTURE_EDGE` in `bench/benchlib.py` (the RTL's posedge), and the lane fails if the d changes lie nearer it | handled: the flow's SDC takes the lane's window over the corners (-5.4 to +0.1 ps from the launching edge, the CI run on 6913171), widened by its spread, as d[7:0]'s input delays against ck2g at the port with propagated clocks, so the routed tree's insertion delay is timed against it: d[7:0] setup / hold slack 0.252 / 0.175 ns (WC), 0.249 / 0.197 ns (BC) with the 5 % derate (`signoff sim ... flow`). That the window stays true under later changes is R5-5's |

## Review of the plan for the logic, the model and the corners

| case | what it is | run or test that covers it | state |
|---|---|---|---|
| R3-1 | a signed difference meets a lone max by going the wrong way | `lane` prints `model_eye_error_pct` and `ctle_eye_error_pct` as absolute values with the signed ones beside; `wire2x` prints `margin_delta_ui` = \|margin at wire = 2 - margin at wire = 1\| with `margin_delta_signed_ui` beside; planted bug `wire2x_margin_low` takes 0.05 UI off the margin at wire = 2 | handled: `margin_delta_ui` 0.019 / 0.024 / 0.002 UI, signed +0.019 / -0.024 / -0.002 (project row `wire2x_delta` and stretch row `margin_wire2x_delta`, <= 0.03); the planted bug fails `wire2x_delta` (the stretch row gates nothing, so no planted bug can fail it: signoff judges no stretch row as an item) |
| R3-2 | the DR4 check compared the transistor eye with the model's own instant | `lane`: each sampler's transistor clock crossing at its pin plus the aperture from the sampler's block run, against the transistor eye centre (project row `lane_sample_centre`) | handled: -0.96 / -1.65 / -0.43 ps (0 deg) and -1.27 / -2.10 / -0.73 ps (180 deg) |
| R3-3 | a noise-free majority vote of two samplers ties, and the trim lands on one sampler's threshold | the RTL's written tie rule; `mismatch`: every decision of the RTL's trim carries a fresh draw of the 2 mV rms pad noise (through the sample's own pad-to-LA-output gain), and each sampler's residual is measured in transistors at the chosen code | handled: each sampler keeps its half of the two thresholds' difference plus at most 3.0 mV at setting 15 (half a DAC step and the vote's spread) over the 100 samples |
| R3-4 | a trim near a range end leaves no room for the idle-versus-data test | `logic`: nulls at codes 1-2 and 61-62 trim without `cal_err`; planted bug `offnull_one_way_down`; `model`: offsets at 95 % (`trim_flag_within`) and 105 % (`trim_flag_beyond`) of the weakest setting's range, with noise and opposite sampler offsets | handled: `trim_flag_within` 0 and `trim_flag_beyond` 1 at every corner; the planted bug fails 2 checks |
| R3-5 | CI cannot fit 120 minutes on a 2-core machine | `make test` prints each bench's CPU time and the sum; the far end starts its pattern at once; `pi_step` steps the wraps only; the PI block run on a deck without what hangs on ck4 and ck2 alone (0.55 of its CPU time, its law within 0.0014 ps); numpy's BLAS on one thread | handled: the model's block runs cost 109-146 CPU-s a run (1.8-2.4 CPU-min) in CI; the whole CI 144.4-170.7 CPU-min (the CPU tables of `make test` in the CI runs on 6913171, d86bb88 and 8da4e83) |
| R3-6 | noise added after the limiting amplifier gives a false error floor | the model's decisions and its bathtub use each bit's value at the LA input (CTLE output plus the DAC's threshold), the LA's linear response composed in, noise and RJ slope at that node | handled: the bathtub falls to 1e-20 and below at tt; the noise (pad, CTLE, LA) is taken at the decision node, through the LA's normalised taps as the signal is; the model's eye at the CTLE output agrees with the transistors' within 1.23 / 0.86 / 0.40 %. Open in part: the samplers' own noise is not modelled |

## Review of the corners

| case | what it is | run or test that covers it | state |
|---|---|---|---|
| R4-1 | the CTLE's tails are in triode at ss, so the tail sets the boost | bench `headroom` (one op of two front ends at settings 0 and 15 and ten PIs on the lane's bias cell; the worst Vds - Vdsat of every tail and input pair); `rx_ac` boost at ss; the crossed corners (issue "Bias and headroom") | handled for the CTLE: the bias cell's CTLE branch at 5 uA a fin under a replica of the input device, tails 120 fins, pair 224 fins, vcm 0.8 x vdd: the CTLE's worst headroom 144 / 108.7 / 176.2 mV at tt / ss / ff (`signoff sim ... headroom` by hand on this issue's tree; 64.5 mV at ss with R 20 % low), against -16.3 / -68.8 / +35.6 before (the bench's first version on ba4ef15); the strongest boost at ss 14.28 dB (`rx_ac`, by hand), 13.6 before. The bench's row `headroom_min` is missed by the PI (R4-2) |
| R4-2 | the PI's pairs and tails have no headroom at ss | bench `headroom`; `pi` INL at every corner | handled by the rebuilt clock path (R6-1): in the run of `.ci/run` on a clean clone of 5804f72, the PI's worst 106.8 / 85.6 / 58.6 mV and `pi_inl` 0.163 / 0.377 / 0.244 step |
| R4-3 | the PI benches bias the PI with a diode the lane does not have | `pi`, `pi_step`, `clkgen` on the bias cell (issue "Bias and headroom") | handled: the three decks take the bench reference voltage (bench/reference.sp) into the bias cell and bias the PI from its PI branch, as the lane does; `clkgen` and `pi_step` now start from the operating point (with `uic` the bias loop left the PI unbiased: docs/failures.md); `clkgen_divides` met at tt and ss by hand |
| R4-4 | one fixed reference current feeds every tail, so swing follows on-die R | `make crossed` with no miss at the four crossings (issue "Bias and headroom") | open in part: the bias cell now makes every branch's current from 0.2 V over an on-die 2 kohm (rscale), so I x R holds over the R spread (branch currents 100 / 83 / 126 uA at tt / ss / ff, I x R within 0.5 %, by hand on the cell alone); the LA's swing at ff with R 20 % high 345 mVppd (411 before). The crossed corners are rerun by `make crossed` (docs/crossed-corners.md); the misses stand on `signoff/pending` |
| R4-5 | the check's own parts were missing from the specification copy | the reset bench, the four planted faults, the flow's derated slack (issues "The check completed", "Bias and headroom") | handled: the reset bench, the block-bench circuit fault (`tspc_div2_no_clocked_pulldown`), seven logic faults, the layout fault (`flow_rst_max_delay_in_ns`), the flow's derated slack (issue "The check completed"); the circuit fault that moves a row of the model, `ctle_band_limit_4f` (R5-3), and a slip in the new bias, `bias_la_reference_at_old_density` (la_swing 444 / 421 / 464 mVppd at tt / ss / ff by hand), both with `build = "make netlists"` |

## Review of the plan for the flow, the check and the bias

| case | what it is | run or test that covers it | state |
|---|---|---|---|
| R5-1 | CI will not fit once the flow, `lane20`, the new faults and the bias loop land | a ledger of every bench and fault rerun in the README from a whole CI run (issues "The check completed", "Bias and headroom") | open in part: the ledger (README, "The ledger of CI's time", `python3 bench/cpu_report.py RUN --ledger`) of the run of `.ci/run` on a clean clone of ab716f7: 156.4 CPU-minutes (`time`; 155.5 in bench runs) in 22.6 minutes on 8 cores, within 200 and 30; the same benches took 250.6 in 36.5 on ee97002, 274.5 in 40.2 on 13ba5c4 and 310.3 in 44.2 on fd93a47; before the cuts 361.8 in 51.8 (bb601bd, the flow at 4 threads), 338.0 in 48.3 (2747c6d), 410 in 65.7 (16b230c), 540.0 of bench runs in 91 (0f128aa). Open in part on `signoff/pending` for the spread between runs of the same work, whose cause was not measured |
| R5-2 | planted faults that cannot fail their rows | a layout slip the repair cannot absorb; the reset bench sampling from the first edge after reset (issue "The check completed") | handled: the layout fault is rst_n's max-delay bound written in ns in the ps SDC, which no repair can absorb: setup slack −0.0054 ns (WC), −0.0025 ns (BC), 87.8 CPU-minutes (by hand on d492919 with the patch, `python3 flow/flow.py --cores 6`); the first choice, the flow given the slow corner only, was absorbed: BC hold +0.0046 ns, 79.6 CPU-minutes (by hand on 9d8f011; docs/failures.md, Flow). The reset bench samples from the first edge after reset is asserted, and every flip-flop yosys lists besides outputs and read-backs, since Icarus's x-optimism hides a counter without reset: its fault (`pcnt` without reset) gives 16,701 unknown samples (`signoff sim ... reset` on a patched copy) |
| R5-3 | circuit-fault patches on cells that the bias redesign rewrites | the block-bench fault on a cell the redesign leaves alone; the model-caught fault after the redesign (issues "The check completed" and "Bias and headroom") | handled: the block-bench fault is on tspc_div2, which the redesign left alone. The model-caught fault, `ctle_band_limit_4f`, is on the redesigned CTLE: its band-limit caps written 4 fF for 40 fF. It travels so, in the CI run on 0f128aa (the design's `model` against the fault's rerun): the front end's block run `fe_ac` passes the wider band into the model's per-setting noise `fe_noise` (3.675 mV rms at setting 11, the long channel's trained setting at ff, against 3.004) and response, and the model's `timing_margin` at ff falls to 0.016 UI against 0.162 on the design (limit 0.15: past it by 0.134 UI, eleven times the design's 0.012 distance); tt and ss keep 0.208 and 0.259. Caught (signoff's faults check), as is the bias slip `bias_la_reference_at_old_density` (la_swing 443.7 / 420.5 / 463.9 mVppd at tt / ss / ff) |
| R5-4 | the flow's slack from a multi-corner session misjudges the divided word clock | `flow`: its own OpenSTA sessions on the routed database, one corner's Liberty a session, the SDC's 5 % derate, the word clock generated on a gate after its register | handled: the flow bench times the routed database in its own OpenSTA sessions, WC then BC, each with the SDC's derates (checked in force: 1.05 late, 0.95 early) and the flow's SPEF; the word clock is generated on a buffer cell after deser's divider register. The flow's own two-corner figure shows the case: in the CI run on 65049ba its hold slack is -0.0204 ns where one corner a session gives +0.0358 (WC) and +0.0167 ns (BC); the bench's rows read the one-corner sessions (setup 0.1304 ns, hold 0.0167 ns, 0 violations, 9460 cells; before `word` took its reset, on issue 9's `signoff sim ... flow`: -0.0087 against +0.0426 / +0.0185 ns) |
| R5-5 | the datasheet and the SDC go stale under later changes with nothing failing | `make datasheet` generates the datasheet from a whole sign-off run (`bench/datasheet.py`); the comparison in `make test` and the d-to-ck2g rows (issue "The check completed") | handled: `make test` ends with `make datasheet-check` on the run (bench/datasheet.py --check: every figure of docs/datasheet.md against the one generated from the run, within max(0.2 %, one printed step, 5 ps on ns rows); 0 differences of 531 figures on the CI run of 8353133; tests/test_datasheet_check.py); project rows `d_ck2g_min` / `d_ck2g_max` hold the lane's d-to-ck2g times in the SDC's window (−10.9 / +5.6 ps) at every corner, and tests/test_sdc_rows.py holds the rows equal to the SDC |

## Review after the bias redesign

Runs named "on c6a980f" are `signoff sim signoff/eurus_span.toml BENCH --corner tt,ss,ff` on that commit
(training's tie rule alone, the issue "CI within its time"); "the CI run" is the run of `.ci/run` on a
clean clone named in the README's ledger.

| case | what it is | run or test that covers it | state |
|---|---|---|---|
| R6-1 | the PI's stack does not fit under its swing | the PI rebuilt (`cells/pi.sch`): four fixed pairs, each tail a mirror output, no switch in a stack, I x R 0.165 V; `ckrx` AC-couples the clocks onto a replica-set common mode; `headroom` over the clock path in a transient on the bench clocks (every tail and pair of `ckrx`, `pi`, `cml_lim` at PI codes 0, 8, 24, 40, 56, judged at every time point of whole clock periods) at tt, ss, ff, and at X1-X4 in `make crossed` | handled: in the run of `.ci/run` on a clean clone of 5804f72, `headroom_min` 65.4 / 60.5 / 58.6 mV (clock path: receivers 92.9 / 60.5 / 122.0, PI 106.8 / 85.6 / 58.6, limiter 65.4 / 63.9 / 63.2); the crossings in docs/crossed-corners.md |
| R6-2 | c2mos turns the PI's amplitude into delay | `cml_lim` between the PI and c2mos (three AC-coupled CML stages); `pi` (the swing after the limiter, the PI's own swing, INL) at tt, ss, ff and X4; `pi_step` at tt, ss, ff | handled: in the run of `.ci/run` on a clean clone of 5804f72, `pi_inl` 0.163 / 0.377 / 0.244 step with c2mos fed 404.3 / 400.4 / 411.4 mVppd from a PI whose own output is 191.6 / 141.2 / 235.3 mVppd; X4 in docs/crossed-corners.md |
| R6-3 | the ff margin drop with doubled wire loads is a training tie, not noise | the tie rule in rtl/seq.sv (of the settings tied at the longest run, the middle of the widest band of adjacent ones, an even band rounded to the weaker boost, of equally wide bands the first); `logic` cases `tie_band_middle` (8 and 10-13 tied give 11) and `tie_equal_bands_first`; `wire2x` at tt, ss, ff on c6a980f; `model` at X2 | handled for the doubled wire loads: at ff `wire2x_delta` 0.0048 UI in the run of `.ci/run` on a clean clone of 9251de5 (margin 0.1488 at wire = 1, 0.1536 at wire = 2; tt 0.000, ss 0.011), `wire2x_margin_low` caught. On the rebuilt clock path (that run) the tie itself recurs at ff at wire = 1: settings 10 and 11 tie at 23 error-free codes and the rule keeps 10 (margin 0.1488 UI, on `signoff/pending` as `timing_margin`); a diagnostic copy with the tie rounded to 11 gives 0.136 UI, its instant 2 ps late of the eyes' 1e-12 centres, so ranking near 5e-4 and the scan's 1.95 ps grid remain (DR5, R9-2). Before it, on c6a980f: at ff, wire = 2 now trains setting 11 (PI 40), margin 0.1568 UI against 0.1616 at wire = 1, `wire2x_delta` 0.0048 UI (0.0064 / 0.0064 at tt / ss), the stretch margin at wire = 2 met; `wire2x_margin_low` now catches (the CI run). X2's model margin stays 0.1328 UI (setting 11, PI 39: no tie there; `signoff sim ... model --corner ff --at temp=105 --at vdd=0.665` on c6a980f), then on `signoff/pending`; on the 225 fF C bank `make crossed` on 8c76d51 gives 0.1632 UI at X2 (setting 9, PI 35), met. On the 225 fF C bank (the run of `.ci/run` on a clean clone of 2a0edf7) the tie came back at wire = 2 at ff (settings 8 and 9 at 23 codes, `wire2x_delta` 0.048 UI); with the setting below R 3 C 15 kept 1.4 dB weaker at ff the run on 530ef38 gives `wire2x_delta` 0.0016 / 0.0096 / 0.008 UI at tt / ss / ff (margins at wire = 2 0.2528 / 0.2352 / 0.1904), and `wire2x_margin_low` is caught |
| R6-4 | with on-die loads and a 1/R bias, X3 loses gain | a resistor calibration (later work) | open: not built; `crossed-X3-*` on `signoff/pending` |
| R6-5 | CI is 2 to 3 times its time and cannot land on a 2-core machine | the lean logic, faults at their cheapest rows, benches at one process each, the CI ledger (README) | handled: the run of `.ci/run` on a clean clone of ab716f7 (README, "The ledger of CI's time"): green, 156.4 CPU-minutes (`time`) and 22.6 minutes on 8 cores, within the issue's 250 and 40 and the aim's 200 and 30 (runs of the same work on ee97002, 13ba5c4 and fd93a47 took 250.6 to 310.3 and 36.5 to 44.2: R5-1). Cut, every figure the same: the layout fault's rerun 91.4 -> 4.1 CPU-minutes (R7-1); the flow 101.7 -> 78.0 (the lean logic: 9460 -> 7628 cells); `wire2x_margin_low` 21.5 -> 6.6 and `ctle_band_limit_4f` 12.7 -> 3.7 (one corner); the lane at wire = 2 outside CI (`make lane-wire2x`); one process a bench but the flow; the eight logic runs 22.1 -> 8.9 (its checks compiled once; every printed line the same on the design and under the seven logic faults); `mismatch`'s DC decks (about 40 CPU-s). Not cut: `afe_short`'s clocks without breakpoints moved its eye; `mismatch`'s sampler transients, three quarters of it; the flow at 4 threads lengthened the spec stage (run on bb601bd) and was reverted. A bench's CPU agrees between whole CI runs only to about 20 %. What was left in the run on fd93a47 was the transistor transients (three lanes 61.9, `afe_short` 43.3, the PI's benches 28.7 and its block run in every model run) and the flow 79.5: issue "The clock path rebuilt" takes the PI's 293 of the lane's 703 transistors |
| R6-6 | `pi_step_divider` fails on a stimulus the sequencer never makes | the PI's tails follow the code lines through a filter (about 220 ps at tt), so a code change moves the phase over one to four clock periods; `pi_step` at tt, ss, ff with the 16-code jumps up (13 -> 29, 29 -> 45, 45 -> 61) and the lines skewed by the SDC's 25 ps | handled in part: in the run of `.ci/run` on a clean clone of 5804f72, `pi_step_divider` 0 / 0 / 0 and `pi_step_min_pulse` 61.61 / 61.22 / 61.15 ps with the jumps' windows included; a jump down is not in the bench (a first-order estimate from the filter's time constant: its first ck pulse near 55 ps), on `signoff/pending` |
| R6-7 | the bench clocks are ideal voltage sources on the PI's gates | `bench/clocks.sp`: each sine behind 50 ohm into `ckrx` (terminated on die, AC-coupled, one CML stage), the clock receivers in the clock path's supply and the sources' delivered power in the lane's energy; `pi` at tt, ss, ff | handled: in the run of `.ci/run` on a clean clone of 5804f72, the lane's energy at tt 0.3809 pJ/bit (clock path 0.0796, of it the clock receivers; bench clock sources 0.0101), within the issue's 0.40; `pi` met at tt, ss, ff |

## Review of the plan for CI's time and the clock path

| case | what it is | run or test that covers it | state |
|---|---|---|---|
| R7-1 | the flow stands twice in series on the critical path | bench `place` (flow/place.py: the stock flow to placement on one core, then an OpenSTA session a corner with the SDC and its derate), project row `place_setup_slack`; `flow_rst_max_delay_in_ns` aimed at it | handled: in the CI run on 2747c6d `place_setup_slack` is 0.1329 ns (WC; BC 0.2169) on the design, 4.2 CPU-minutes, and the fault's rerun gives -0.0138 ns in 4.1 CPU-minutes, where the whole flow's rerun took 91.4 (26.5 minutes of wall); the flow runs once, 27.7 minutes of wall at its 8 threads |
| R7-2 | the lean logic takes the reset test under its own bound | `reset` on the lean logic | handled without a longer run: the bench samples 162 signals a sample (the outputs, 64 read-backs, 17 asynchronous flip-flops from reset's assertion and 72 synchronous ones from their clock's first edge; seq's 16 run starts, which the tie rule added, among them), 6,482,196 checks at 5000 words against 6,000,000 (`python3 tests/reset/run.py` on b9a377b, and 6,482,196 in the CI run on 2747c6d); the fault `reset_timeout_no_reset` gives 16,664 unknown samples |
| R7-3 | the tie rule moves trained codes, so "every figure unmoved" cannot hold across it | the tie rule landed first, alone (c6a980f); `lane`, `afe_short`, `model`, `wire2x` at tt, ss, ff on it against the datasheet before it; the speed cuts held against those runs | handled: on c6a980f every trained code and printed figure of `lane` (tt, ss, ff and ss at wire = 2), `afe_short` and `model` at tt, ss, ff equals the datasheet's before it; the tie rule moved `wire2x` at ff alone (wire = 2: setting 8 -> 11, PI 40, margin 0.1088 -> 0.1568 UI, delta 0.0528 -> 0.0048). In the CI run on 2747c6d, after the speed cuts, every printed figure of `lane` (tt, ss, ff), `afe_short`, `model` and `wire2x` (tt, ss, ff) equals these runs' within the datasheet check's tolerance, errors, bits and codes exactly (the model adds its self-check's four figures); the one cut that moved a figure, `afe_short`'s clocks without breakpoints, did not land (docs/failures.md, "CI within its time") |
| R7-4 | one CML stage is no limiter at ss or X3, and X3 needs the resistor calibration | the limiter's gain budget (`cells/cml_lim.sch`: three stages); its chain gain at 8 GHz (AC, c2mos as load) and the last stage's full-switching input (DC) by hand; `pi` at tt, ss, ff and X4 | handled for tt, ss, ff and X4: gain 8.60 / 5.78 / 9.82 (tt / ss / ff), full-switching input 0.290 / 0.341 / 0.277 Vppd, the PI's smallest output at ss 0.141 Vppd x 5.78 = 2.39 times 0.341 (2 asked); `pi_swing` 404.3 / 400.4 / 411.4 mVppd in the run of `.ci/run` on a clean clone of 5804f72. X3 waits for the resistor calibration (R6-4) |
| R7-5 | with the decode in the logic, a code jump's runt is set by the lines' skew | `rtl/pi_lines.sv`: the decode of seq's next code in one bank of 18 flip-flops on wck, each line its flip-flop's QN; `flow/constraint.sdc`: every line inside a 25 ps window after the wck edge at each corner, timed by `flow`'s and `place`'s one-corner sessions; `pi_step` applies 25 ps; `logic` checks the lines against the decode at every wck edge | handled: in the run of `.ci/run` on a clean clone of 5804f72, the routed lines arrive 80.76-93.32 ps after the edge at WC and 39.12-46.11 ps at BC (spread 12.6 and 7.0 ps), `flow` setup / hold slack WC 0.0067 / 0.0058 ns and BC 0.0089 / 0.0091 ns (the lines' windows the worst checks), 7728 cells (7628 before); `logic` 0 failures of 2528 checks; `pi_step` met with the polarity lines 25 ps after the thermometer |

## Review after three refused landings

| fault | what it is | run or test that covers it | state |
|---|---|---|---|
| R8-1 | the README's results table is written by hand and has gone stale | a short table of the specification's rows written by the datasheet's generator and compared by `datasheet-check` (issue "Tracking mode in the model", item 5) | handled: `make datasheet` writes the README's table of the specification's 30 locked rows (stretch rows aside) between its spec-rows markers from the same run as `docs/datasheet.md`, and `make datasheet-check` compares it figure by figure with the datasheet's tolerance; the README's long hand-written table is gone (the long tables are the datasheet's); `tests/test_datasheet_check.py` case (f) shows a figure of the block moved beyond the tolerance caught; the committed block agrees with the run of `.ci/run` on a clean clone of 530ef38 (`python3 bench/datasheet.py --run <that run> --check docs/datasheet.md`: 0 differences in 808 figures) |
| R8-2 | the datasheet's generator reads documentation out of RTL comments | the register map as a table of the reference manual, read by `bench/datasheet.py` and checked against `rtl/regs.sv`'s decode by `tests/test_regmap.py` (address, access, reset value; five planted mismatches, each caught); fixed design text read from the sources | handled: own-tests of the run of `.ci/run` on a clean clone of 530ef38 pass `tests/test_regmap.py` (201 checks); the clock pins' levels are read from `bench/clocks.sp` and the PI's transistor count from `cells/pi.sch` (`bench/datasheet.py`) |
| R8-3 | a planted bug's patch breaks on an unrelated edit | every patch dry-run after an RTL change; patches with short context away from comments | handled: after this issue's RTL change the six patches of `rtl/seq.sv` were rewritten with one line of context, none of it a comment (`centre_rounds_down.patch`'s line lost its comment in `rtl/seq.sv`, which now stands two lines above it), and the new `cdr_early_late_swapped.patch` is written so; every patch applies with `patch -p1 --dry-run --forward -F0`, and each is caught in the faults stage of the run of `.ci/run` on a clean clone of 530ef38 |
| R8-4 | "CI within its time" item 5 cannot be done as written | none in the lock: the lane at wire = 2 stays in CI; a missed budget stays on `signoff/pending` as R5-1 | handled: the item is dropped, as the fix says; R5-1 stands on `signoff/pending` with its figures |
| R8-5 | a planted clock fault that stops the clock crashes its bench instead of failing its row | `pi` and `clkgen` count edges in their post-processors (no `.meas` a missing clock voids); the planted fault `ckrx_cap_in_af` (one of ckrx's coupling capacitors in aF) at every corner | handled: in the faults stage of the run of `.ci/run` on a clean clone of 5804f72, `ckrx_cap_in_af` fails `pi_inl` at tt, ss and ff (1.054 / 1.026 / 1.161 step by hand on the same cells); with both coupling capacitors in aF (a stopped clock, by hand on the first cells of this issue at tt) `pi` printed `pi_swing` 18.8 mVppd, `pi_inl` 32 and `pi_monotonic` 0, and `clkgen` `clk_div_ok` 0, each with its reason, no run voided |

## Review of the tracking-mode plan

| fault | what it is | run or test that covers it | state |
|---|---|---|---|
| R9-1 | off frequency, the static eye scan never trains | training in tracking mode: the loop locks after the wait for data, the scan steps the data offset from the tracked edge code (`rtl/seq.sv`, `rtl/cdr.sv`); `logic` cases `track_0ppm`, `track_plus_300ppm`, `track_minus_300ppm` (trained from reset, then 20,000 words) and `track_plus_1500ppm`, `track_minus_1500ppm` (beyond the loop's range) | open in part: in the logic bench (the run of `.ci/run` on a clean clone of 530ef38) each case at 0 and +-300 ppm trains and runs 20,000 words with 0 errored bits and `lock_err` clear, and at +-1500 ppm training ends in `train_err` with `lock_err` set; the model at +-300 ppm (issue "Tracking mode in the model") is not built. A tracking-mode training takes 85.6 us from reset in the bench, and by the reference manual's count 106 us with data arriving at the end of TO_WAIT, past the 100 us the static training keeps |
| R9-2 | the wander and margin rows as first written could not be met or read | phase error against the far end's unwrapped bit centres; the margin from the tracked run's own instants | open in part: the logic bench's timed stand-in measures the data decisions' phase error against the far end's bit centres with the codes unwrapped: 1.00 steps peak to peak at 0 ppm, 2.47 / 2.55 at +300 / -300 ppm (proportional step 1/8; the run of `.ci/run` on a clean clone of 530ef38); the model's rows (issue "Tracking mode in the model") are not built; the static margin at ff is 0.1984 UI on the 225 fF C bank (DR5) |
| R9-3 | entering and leaving tracking make the code jump | one live code a PI, moved one step a word: `pi_code` toward ecode + DOFF with the loop closed, `ecode` the loop's (whose word's move is under one step) or toward pi_code - DOFF; the accumulator loads from the live edge code on entry; `logic` case `track_entry_exit_restart` at +300 ppm (entry, exit, re-entry and a restart while tracking) with the monitors on both PIs' lines | handled in the logic: in the run of `.ci/run` on a clean clone of 530ef38 no line of either PI moved more than one step or off a wck edge in any case, and after re-entry and after the restart 2000 words each ran with 0 errored bits |
| R9-4 | the energy target left no room for the edge path | the edge path's own budget above the rebuilt clock path's 0.40 pJ/bit | open: not built; the rebuilt clock path leaves the lane at 0.3809 pJ/bit at tt in the run of `.ci/run` on a clean clone of 5804f72 |
| R9-5 | the edge path would raise the lane's CPU by 83 % | the lane's CPU a UI before and after in the ledger | open: not built; the rebuilt clock path took the lane from 703 to 510 transistors and its transient from 0.80 / 0.75 / 0.80 to 0.55 / 0.50 / 0.55 CPU-s a UI at tt / ss / ff (520 / 487 / 524 -> 358 / 325 / 361 CPU-s for 653 UI; the clean-clone runs of 45c39b9 and 5804f72) |
