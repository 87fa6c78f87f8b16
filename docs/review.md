# eurus-span review table

The faults found in the plan by the design review of the architecture (DR1-DR11), by the second review
of the plan (R2-1 to R2-5) and by the review of the plan for the logic, the model and the corners (R3-1
to R3-6), each with the run or test that shows it handled, and its state. "Open" means a part it
concerns is not built yet or a figure is not met; each open fault stands on `signoff/pending`.
Runs named `signoff sim ... BENCH` are `signoff sim signoff/eurus_span.toml BENCH --corner tt,ss,ff`
on the last commit of the issue "the logic and the model at every corner" (the CI run named in the README);
figures are given tt / ss / ff.

## Design review of the architecture

| fault | what it is | run or test that covers it | state |
|---|---|---|---|
| DR1 | offset re-trim on live data walks the threshold to the eye's edge | `logic` bench: data sent during the trim window raises `cal_err`; `model` bench: trim once a setting, with the input isolated, during the far end's idle or with data present (cases a-d), PRBS7 and PRBS31 on both channels (cases e), `trim_flag_within` and the PRBS31 trim codes against PRBS7's | handled: `trim_flag_within` = 0 at tt, ss, ff; the PRBS31 trim codes within 1 LSB of the idle ones (0 LSB apart at each corner) |
| DR2 | one trim for 16 boost settings; DAC range and LSB over a 13 dB DC-gain swing | a code for each setting in `regs` (`logic`); `model` block runs print the DAC step (1.07 / 0.97 / 1.17 mV at the LA input); `mismatch` bench at settings 0 and 15 | open: the mismatch bench is not built yet (next issue). The DAC's unit current was tripled in this issue (the 0.37 mV step left a 7 mV range at the pad; docs/failures.md) |
| DR3 | the eye scan treats one UI as a line, but the PI phase is a ring | `logic` bench: the eye at each of the 32 ring offsets, windows that wrap 31 -> 0, centre within 1 code; planted bug `ring_as_line` | handled: failures = 0 of 2124 checks; the planted bug fails 89 checks |
| DR4 | the model's phase axis is relative; `afe_short` at a hand-picked code | `model`: absolute time from block runs on real loads (the clock path per PI code to the samplers' pins, the aperture, each setting's data-path delay); `lane`: the transistor sampling instant against the transistor eye centre (`lane_sample_centre`, <= 2 PI steps), the model's clock-path and data-path errors printed apart | handled for the long channel: `sample_centre_error_ps` 0.86 / 1.38 / 2.55; the model's clock path within 0.17 ps and its data path 0.50-0.75 ps early of the transistors'. Open for the short channel: `afe_short` is not built yet (next issue) |
| DR5 | the timing budget did not add up to 0.15 UI | `model` timing margin at every corner; `pi` block run (INL, duty, skew) | handled for the margin: `timing_margin_ui` 0.229 / 0.253 / 0.158 UI after four attempts (docs/failures.md "Timing margin": 64-fin samplers, the trim ending on the nearer code, a band-limited CTLE, the centre's half-code rule); 0.227 / 0.259 / 0.152 with doubled wire loads. Open: PI INL misses 0.5 step at ss and ff (`pi_inl`); the strongest boost at ss is 13.6 dB against this fix's 14 (the specification's 12 met) |
| DR6 | three identical 0.15 V LA stages cannot give 20 dB at 0.665 V | `la` block run at every corner, the LA driven by the CTLE itself at its real output common mode | handled: 18.4 / 15.1 / 17.9 dB, 27.8 / 25.8 / 32.7 GHz, 337 / 345 / 322 mVppd (`signoff sim ... la`, the CTLE at setting 8, 9 fF a side for the 64-fin samplers) |
| DR7 | one offset DAC cannot trim two samplers | `mismatch` reports each sampler's residual | open: the mismatch bench is not built yet (next issue). The fix's first branch is built: the samplers' input pair is 64 fins a side (3.5 mV sigma the pair); the RTL has one code a setting and states its tie rule |
| DR8 | a failed training reports done with no flag | `logic`: PRBS31 into a PRBS7 checker and the reverse, inverted data, stuck 0 and 1, data going stuck, no error-free phase, a whole ring error-free, every time-out; planted bugs `seq_no_cal_err`, `chk_stuck_passes`; `model`: every case ends `done` or flags | handled: each failed case ends in `train_err` (or `cal_err`), never `done`; the planted bugs fail 4 and 3 checks |
| DR9 | far-end coupling caps freeze the first bit's level into the run | `lane`: far end starting at zero differential (the pads see the flight time idle); `pad_mean_error_mv` (`lane_pad_mean`, within 5 mV) | handled: 0.04 / 0.07 / 0.07 mV with the pattern starting at once |
| DR10 | bit order and the capture path exercised end to end by no bench | `logic`: the written order matches the sent PRBS7 end to end, the reversed order fails and training with it ends in `train_err`; planted bug `capture_reversed_order`; `lane` compares in the one written order | handled: 0 of 3200 bits differ in the written order, over 800 in the reversed one; the planted bug fails 551 checks; the lane 0 errors in 531 / 531 / 532 bits on trained codes |
| DR11 | the return-loss target was out of reach at ss | `rx_ac` at every corner prints `rl_worst_db` and `cin_extra_ff` | handled: -13.84 / -11.36 / -14.54 dB with 15.1 / 13.1 / 17.5 fF a side beyond the pad (budget 20 fF), the isolation switches and the CTLE's band-limit capacitors included |

## Second review of the plan

| case | what it is | run or test that covers it | state |
|---|---|---|---|
| R2-1 | a trimmed idle input toggles, so the sequencer takes idle for data (and noise near the null sets `cal_err`) | `logic`: an idle input toggling near its null is not taken for data (and with the off-null step at 0 it is, which shows the test matters); `model` cases a and c: far end idle for 10 us, 2 mV rms noise, opposite sampler offsets of +-10.6 mV at the sampler inputs (3 sigma of the 64-fin pair) | handled: no `cal_err` and training waits for data at every corner; with the DAC's first step of 0.37 mV it failed (docs/failures.md) |
| R2-2 | noise jitter budgeted at under half its value; the gain that refers it undefined | the model's bathtub: 2 mV rms white at the pad over 0-16 GHz through each setting's whole response and the LA's normalised response to the decision node, never the DC gain | handled as a definition; the margin it gives is DR5's |
| R2-3 | one PI step changes several code lines and can glitch the clock that runs the sequencer | `pi_step` bench: the quadrant wraps both ways and two codes around them with 0-15 ps skew between the lines; the RTL drives the six lines from one register bank on one edge (`logic`: moves of exactly one step on word-clock edges) | fixed: 59.86 / 59.53 / 60.03 ps shortest pulse, no miscount |
| R2-4 | a receiver reset while the far end transmits cannot train | rx_iso isolates the CTLE input during the trim (`rx_ac`: `iso_feedthrough_db`, project row `iso_feedthrough`); `model` cases b and d (data from reset); `logic` case 4 | handled: training ends `done` without `cal_err` in 76.5 / 76.5 / 76.6 us with data from reset; feedthrough -152.1 / -105.8 / -176.6 dB |
| R2-5 | no timing agreed between the demultiplexer outputs and the routed capture stage | `lane` prints `d_to_ck2g_min_ps` and `d_to_ck2g_max_ps` at every corner; the capture edge is `CAPTURE_EDGE` in `bench/benchlib.py` (the RTL's posedge), and the lane fails if the d changes lie nearer it | open: the flow that takes them as input delays is not built yet |

## Review of the plan for the logic, the model and the corners

| case | what it is | run or test that covers it | state |
|---|---|---|---|
| R3-1 | a signed difference meets a lone max by going the wrong way | `lane` prints `model_eye_error_pct` and `ctle_eye_error_pct` as absolute values, each with its signed value beside it | handled for the lane (1.5 / 4.9 / 8.0 % and 1.23 / 0.99 / 0.40 % at the CTLE output, signed +1.5 / -4.9 / -8.0 and +1.23 / +0.99 / +0.40); the `wire2x` bench and its planted bug are the next issue's |
| R3-2 | the DR4 check compared the transistor eye with the model's own instant | `lane`: each sampler's transistor clock crossing at its pin plus the aperture from the sampler's block run, against the transistor eye centre (project row `lane_sample_centre`) | handled: -0.56 / -0.98 / -2.26 ps (0 deg) and -0.86 / -1.38 / -2.55 ps (180 deg) |
| R3-3 | a noise-free majority vote of two samplers ties, and the trim lands on one sampler's threshold | the RTL's written tie rule; the model's vote carries the seeded 2 mV rms noise; `mismatch` measures each sampler's residual | open: the mismatch bench is not built yet. The trim now ends on the nearer of the two codes about the null (two refinement votes, planted bug `trim_no_refinement`), which removes the half-code bias the tie rule left |
| R3-4 | a trim near a range end leaves no room for the idle-versus-data test | `logic`: nulls at codes 1-2 and 61-62 trim without `cal_err`; planted bug `offnull_one_way_down`; `model`: offsets at 95 % (`trim_flag_within`) and 105 % (`trim_flag_beyond`) of the weakest setting's range, with noise and opposite sampler offsets | handled: `trim_flag_within` 0 and `trim_flag_beyond` 1 at every corner; the planted bug fails 2 checks |
| R3-5 | CI cannot fit 120 minutes on a 2-core machine | `make test` prints each bench's CPU time and the sum; the far end starts its pattern at once (653 UI against 747); `pi_step` steps the wraps only (5.6 against 11.4 CPU-min at tt) | see the CPU table of the last `make test` (139.9 CPU-min in all); the model's block runs cost 2.7-3.9 CPU-min a corner against the 3 planned (the PI's 64-code run on the real load is 2.0-3.0 of it) |
| R3-6 | noise added after the limiting amplifier gives a false error floor | the model's decisions and its bathtub use each bit's value at the LA input (CTLE output plus the DAC's threshold), the LA's linear response composed in, noise and RJ slope at that node | handled: the bathtub falls to 1e-20 and below at tt; the noise (pad, CTLE, LA) is taken at the decision node, through the LA's normalised taps as the signal is; the model's eye at the CTLE output agrees with the transistors' within 1.23 / 0.99 / 0.40 %. Open in part: the samplers' own noise is not modelled |
