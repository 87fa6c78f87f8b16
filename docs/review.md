# eurus-span review table

The faults found in the plan by the design review of the architecture (DR1-DR11) and by the second
review of the plan (R2-1 to R2-5), each with the run or test that shows it handled, and its state.
"Open" means the part it concerns is not built yet; each open fault stands on `signoff/pending`.

## Design review of the architecture

| fault | what it is | run or test that covers it | state |
|---|---|---|---|
| DR1 | offset re-trim on live data walks the threshold to the eye's edge | model bench with PRBS7 and PRBS31 on both channels (`trim_flag_within`), logic case with data in the trim window | open: training, model and logic not built yet |
| DR2 | one trim for 16 boost settings; DAC range and LSB over a 13 dB DC-gain swing | `mismatch` bench at settings 0 and 15; `la` block run prints the DAC LSB | open: the mismatch bench is not built yet |
| DR3 | the eye scan treats one UI as a line, but the PI phase is a ring | logic bench, eye at each of the 32 offsets | open: logic not built yet |
| DR4 | the model's phase axis is relative; `afe_short` at a hand-picked code | `lane` and `afe_short` at every corner, eye centre against the model's instant | open: model and `afe_short` not built yet |
| DR5 | the timing budget did not add up to 0.15 UI | `model` timing margin; `pi` block run (INL, DNL, duty, skew) at every corner | open: the model is not built; `pi` meets duty (0.98 % worst, ss) and skew (0.62 ps worst, ss) but misses INL at ss (0.672 step) and ff (0.506) against 0.5 |
| DR6 | three identical 0.15 V LA stages cannot give 20 dB at 0.665 V | `la` block run at every corner, kept as project rows (`la_gain`, `la_bandwidth`, `la_swing`) | handled: la_gain x2 (I.R 0.25 V) and la_out (0.15 V): 13.50 dB, 26.9 GHz, 308 mVppd at ss |
| DR7 | one offset DAC cannot trim two samplers | `mismatch` reports each sampler's residual | open: the mismatch bench is not built yet |
| DR8 | a failed training reports done with no flag | logic and model cases: both polynomials, polarities, stuck data, time-outs | open: logic and model not built yet |
| DR9 | far-end coupling caps freeze the first bit's level into the run | `lane`: far end idle at zero differential through the flight time; `pad_mean_error_mv` (project row `lane_pad_mean`, within 5 mV) | handled: 0.11 mV at tt, 0.07 at ss, 0.16 at ff |
| DR10 | bit order and the capture path exercised end to end by no bench | `lane` reads d[7:0] on the safe (rising) edge of ck2g and compares them in the one written order (`netlist/slice.sp`), searching latency only; `slice` does the same alone; `tests/test_compare.py` (a flipped bit counted, reversed words and swapped pairs fail, a latency shift alone passes) | handled for the transistor lane: 0 errors in 533 bits at tt, ss and ff; open for the logic case with the order reversed (not built yet) |
| DR11 | the return-loss target was out of reach at ss | `rx_ac` at every corner prints `rl_worst_db` and `cin_extra_ff` | handled: -14.31 / -11.62 / -14.99 dB at tt / ss / ff with 6.1 / 5.6 / 6.6 fF a side beyond the pad (budget 20 fF) |

## Second review of the plan

| case | what it is | run or test that covers it | state |
|---|---|---|---|
| R2-1 | a trimmed idle input toggles, so the sequencer takes idle for data (and noise near the null sets `cal_err`) | the model trained with 2 mV rms noise and opposite sampler offsets; a logic case | not built yet: rule in `docs/plan.md`; on `signoff/pending` |
| R2-2 | noise jitter budgeted at under half its value; the gain that refers it undefined | `bench/noise_jitter.sp` (AC of the transistor afe at settings 0, 10, 15) and `bench/noise_jitter.py` on the lane's sampler-input waveform, run by hand at tt and ss | the case holds: 2 mV rms at the pad (white, 0-16 GHz) through setting 10's whole response gives 25.9 mV rms at the sampler input against a slope of 15.0 mV/ps: 1.73 ps rms, 12.65 ps a side at 1e-12 with RJ at tt (11.15 at ss), against 5.6 ps budgeted; referred by the DC gain it would read 5.2 ps and hide the miss. The noise-free eye needed is 0.824 UI at tt and 0.776 UI at ss; the transistor lane gives 0.856 and 0.772 UI. Open until the model's margin is built with this definition (`docs/plan.md`) |
| R2-3 | one PI step changes several code lines and can glitch the clock that runs the sequencer | `pi_step` bench: clkgen stepped 0..63..0 and back with 0-15 ps fixed skew between the lines; project rows `pi_step_min_pulse` (>= 57 ps) and `pi_step_divider` (0 miscounts) | fixed: before, a 45 ps ck pulse and a 21-23 ps edge jump at 31 -> 32 at every corner (s5 and s4 flip together, reversing the I pair for their skew); a glitch filter on the I-polarity line in `cells/pi.sch` gives 59.9 / 59.5 / 60.0 ps and no miscount at tt / ss / ff (bench run of the fix before it was applied); the rule that all six lines leave one register edge is in `docs/plan.md` |
| R2-4 | a receiver reset while the far end transmits cannot train | a model run with data present from reset | not built yet: rule in `docs/plan.md`; on `signoff/pending` |
| R2-5 | no timing agreed between the demultiplexer outputs and the routed capture stage | `lane` prints `d_to_ck2g_min_ps` and `d_to_ck2g_max_ps` at every corner; capture edge written in `netlist/slice.sp` | partly handled: d[7:0] change -5.4 to +0.1 ps around the launching (falling) edge of ck2g at ss, -2.9 to -0.4 at ff, -3.5 to -0.1 at tt, and no d bit changes within 240 ps of the capture edge; the flow that must take them as input delays is not built yet: on `signoff/pending` |
