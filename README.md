# eurus-span

eurus-span is a 16 Gb/s NRZ receive slice for the ports of a switch or retimer chip, from the pad to a
32-bit word, on ASAP7 predictive low-threshold FinFETs at 0.7 V ±5 % over 0 to 105 °C. One port serves
both a short board trace and a long cable run. The analog lane is built as transistor-level xschem
schematics with hand-written SPICE levels above them, simulated in ngspice 45; the logic is synthesisable
SystemVerilog, and a real-number model in SystemVerilog (Verilator) runs that logic unchanged.

What stands now: every leaf block of the data and clock paths in transistors, with an input isolation
switch for the offset trim; the two channels; the logic (capture, 8:32, PRBS7/PRBS31 generator and
checker, the training sequencer with time-outs, a tracking loop, registers) with its self-checking bench and planted
bugs; a real-number model of every block and channel whose parameters come from short block runs of
the transistor cells at the bench's corner; training from reset on both channels in the model; and the
whole transistor lane carrying PRBS7 through the long channel at tt, ss and ff on the codes that
training left in the registers, every received bit compared with the bit sent. The logic is routed by the stock
OpenROAD flow on ASAP7 cells and timed one corner a session with a 5 % derate (`flow`); one trained code set
per channel is read back from the registers and run in transistors at every corner (`lane`, `afe_short`); the
lane also carries PRBS7 at 20 Gb/s (`make lane20`, outside CI); the datasheet is generated from a whole
sign-off run (`make datasheet`).

## The specification's rows

<!-- spec-rows: written by bench/datasheet.py from the run named in its first line (make datasheet); compared by make datasheet-check -->
The specification's rows, from the sign-off run on 5bde886 (every figure at the corners its row names; the long tables, every project row and the stretch rows are in `docs/datasheet.md`):

| row, unit | what | tt | ss | ff | limit | bench |
|---|---|---|---|---|---|---|
| first_lane_errors, bits | PRBS7 at 16 Gb/s through the long channel at typical, bits received in error | 0 |  |  | <= 0 | `lane` |
| first_lane_bits, bits | bits compared at typical after the checker locked | 532 |  |  | >= 508 | `lane` |
| prbs7_long_errors, bits | PRBS7 at 16 Gb/s through the long channel, bits received in error, transistors | 0 | 0 | 0 | <= 0 | `lane` |
| prbs7_long_bits, bits | bits compared after the checker locked (four PRBS7 periods at least) | 532 | 532 | 532 | >= 508 | `lane` |
| eye_height_long, mV | vertical eye opening at the sampler input, long channel, transistor lane |  | 229.8 |  | >= 60 | `lane` |
| eye_width_long, UI | horizontal eye opening at the sampler input, long channel, transistor lane |  | 0.828 |  | >= 0.4 | `lane` |
| energy_per_bit, pJ/bit | all supply energy of the lane over the PRBS run, clock buffers and dividers included, per bit | 0.3806 |  |  | <= 1.2 | `lane` |
| model_eye_agreement, % | \|model - transistor\| / transistor eye height at the sampler input, long channel | 0.226 | 0.178 | 0.778 | <= 20 | `lane` |
| eye_height_short, mV | vertical eye opening at the sampler input, short channel, CTLE and amplifier bench |  | 279.9 |  | >= 60 | `afe_short` |
| eye_width_short, UI | horizontal eye opening at the sampler input, short channel, CTLE and amplifier bench |  | 0.836 |  | >= 0.4 | `afe_short` |
| return_loss, dB | worst differential return loss at the pad, 0.1 to 8 GHz, transistors | -13.63 | -11.24 | -14.32 | <= -10 | `rx_ac` |
| ctle_boost_min, dB | gain at 8 GHz over DC gain at the weakest of the 16 boost settings |  | 0.3872 |  | <= 2 | `rx_ac` |
| ctle_boost_max, dB | gain at 8 GHz over DC gain at the strongest of the 16 boost settings |  | 14.21 |  | >= 12 | `rx_ac` |
| offset_trimmed, mV | worst input-referred offset after the 6-bit trim, over every sample and both extreme boost settings | 4.378 | 7.663 | 4.14 | <= 12 | `mismatch` |
| mismatch_samples, samples | mismatch samples in the run, each with its own fixed seed | 100 | 100 | 100 | >= 100 | `mismatch` |
| timing_margin, UI | long channel, trained phase to the nearer 1e-12 bathtub wall, 0.5 ps rms RJ and 2 mV rms input noise | 0.2448 | 0.2384 | 0.1808 | >= 0.15 | `model` |
| train_time_long, us | reset to training done on the long channel | 81.95 | 82.43 | 81.97 | <= 100 | `model` |
| train_time_short, us | reset to training done on the short channel | 81.85 | 82.39 | 81.86 | <= 100 | `model` |
| trim_flag_beyond, flag | an input offset beyond the trim range raises the calibration error flag | 1 | 1 | 1 | >= 1 | `model` |
| trim_flag_within, flag | no calibration error flag on either channel with an offset inside the trim range | 0 | 0 | 0 | <= 0 | `model` |
| model_assertions, failures | assertions of the block models and the self-checking bench that failed | 0 | 0 | 0 | <= 0 | `model` |
| channel_long_loss, dB | insertion loss of 0.2 m trace and 1 m twinax at 8 GHz, with 50 ohm ends | 14.24 |  |  | 14.0 to 14.5 | `channel` |
| channel_short_loss, dB | insertion loss of 60 mm trace through two 60 ohm connector steps at 8 GHz | 3.322 |  |  | 3.0 to 3.5 | `channel` |
| channel_long_fit, dB | worst \|S21\| difference, ladder against scikit-rf's line of the same RLGC, 0.05 to 16 GHz | 0.08 |  |  | <= 0.5 | `channel` |
| channel_short_fit, dB | worst \|S21\| difference, ladder against scikit-rf's line of the same RLGC, 0.05 to 16 GHz | 0.031 |  |  | <= 0.5 | `channel` |
| channel_pulse_check, % | worst difference, either channel, between the transient pulse response and the IFFT of its S21, of the pulse peak | 0.013 |  |  | <= 3 | `channel` |
| logic_failures, failures | checks that failed in the logic's self-checking bench | 0 |  |  | <= 0 | `logic` |
| flow_setup_slack, ns | worst setup slack of the routed logic, OpenROAD flow on ASAP7 cells | 0.0041 |  |  | >= 0 | `flow` |
| flow_hold_slack, ns | worst hold slack of the routed logic | 0.0049 |  |  | >= 0 | `flow` |
| flow_drc, violations | routing and DRC violations left in the routed logic | 0 |  |  | <= 0 | `flow` |
<!-- end of spec-rows -->

## Block diagram

```
 far end (bench)          channel               rx_lane (transistors)
 PRBS7 400 mVppd  -> [ long: 0.2 m trace  ] -> rx_term -> rx_iso -> ctle_stage x2 -> la_gain x2 -> la_out --+--> sampler 0 deg  --+
 50 ohm a side,      [  + 1 m twinax      ]    50 ohm     (iso)     R/C codes       ^ os_dac (6 b)         |                     |
 15 ps edges,        [ short: 60 mm, two  ]    150 fF               (16 settings)                          +--> sampler 180 deg --+
 150 fF pad          [  60 ohm steps      ]                                                                                       |
                 bench I/Q 8 GHz, 50 ohm -> ckrx x2 -> pi (64 steps) -> cml_lim -> c2mos -> ck, ckb                              |
                                                                     |                                                            v
                                                      tspc_div2 (4 GHz) -> tspc_div2 (2 GHz) ------------------> retime + demux14 x2
                                                                                                             -> d[7:0] at 2 GHz, ck2g
 rx_logic (rtl/): capture (posedge ck2g) -> deser 8:32 -> word[31:0], wck 500 MHz -> prbs_chk (PRBS7/31)
                  seq: trim 16 settings (iso = 1) -> wait for data -> 16 x 32 eye scan (ring) -> centre -> done
                  regs: trim codes, trained setting and PI code, status, counters, flags -> boost, dac_code, iso
                  pi_lines: seq's next data and edge PI codes decoded to 18 lines each, one bank on wck
                            -> pi_t[15:0], pi_ni, pi_nq; pe_t[15:0], pe_ni, pe_nq
                  cdr (CTRL.track): edge samples e[7:0] -> bang-bang detector, loop filter -> the edge code
 model/ (SystemVerilog, Verilator): far end, channel, front end, LA, os_dac, samplers, PI and clocks, demux
                  around rx_logic unchanged; parameters from block runs of the cells at the corner
```

| where | what |
|---|---|
| `cells/NAME.sch` | the fourteen leaf cells, xschem schematics (a comment beside each device gives the reason for its size); `cells/sym/` the two device symbols |
| `netlist/` | the hand-written levels above: `ctle`, `la`, `afe`, `clkgen`, `slice`, `rx_lane`; `boost_table.txt` (16 boost settings to R and C codes); the one written bit order is in `slice.sp` |
| `rtl/` | the logic, one module a file: `capture`, `deser`, `prbs_gen`, `prbs_chk`, `seq`, `regs`, `pi_lines`, `cdr`, `rx_logic` (the register map, the training sequence, tracking mode, their rules and timing are in `docs/reference.md`) |
| `flow/` | the logic through the stock OpenROAD flow on ASAP7 cells: `config.mk`, `constraint.sdc` (clocks, the d[7:0] input delays from the lane's measured window, the PI lines' 25 ps window after the wck edge at each corner, the 5 % derate), `post_cts.tcl`, and `flow.py`, the bench `flow` (the flow, then its own OpenSTA session at each corner on the routed database, the DRC count, `docs/flow_layout.png`); `place.py`, the bench `place` (the same flow up to placement on one core, then an OpenSTA session a corner on the placed database: the setup slack that the layout's planted fault fails, R7-1); `flowlib.py`, what both share; `make flow` and `make place` run them alone |
| `model/` | the real-number model (`far_end`, `channel`, `frontend`, `la`, `os_dac`, `sampler`, `pi`, `demux`, `lane_model`, `tb_top`, `rnm_pkg`), its runner `rnm.py`, the block runs `blocks.py`, and `run.py`, the one script of the `model`, `lane`, `afe_short`, `wire2x` and `lane20` benches |
| `channel/` | the long and short channels as RLGC ladders (`ladder.py` writes `long.sp` and `short.sp`), and their bench `check.py` |
| `bench/` | block decks (`rx_ac`, `la`, `slice`, `div`, `pi`, `pi_step`, `clkgen`) and their post-processors; `clocks.sp`, the bench clocks written once; `reference.sp`, the bench reference voltage into the bias cell written once (with the operating point's method the bias loop needs); `headroom.py`, the bench `headroom` (the worst Vds - Vdsat of every tail and input pair of the CTLE and the LA at their operating points on the lane's bias, and of the clock path's receivers, PI and limiter over whole clock periods); `benchlib.py`, the benches' shared Python; `cpu_report.py`, the CPU table of `make test`; `sweep.py`, the tt sweep that chose the first lane's codes (a design aid, never the signed-off codes); `boost_sweep.py`, the sweep of the CTLE's 256 (R, C) pairs at three corners that generates `netlist/boost_table.txt` (a design aid); `mismatch.py` and `mismatch_tb.sv`, the bench `mismatch` (100 seeded samples, the RTL's own trim under Verilator); `sampler_sens.py`, each sampler device's threshold shift under mismatch (a design aid that chose the sampler's tail and latch); `crossed.py`, the block benches at the crossed corners, run once outside CI, which writes `docs/crossed-corners.md`; `clocks_10g.sp`, the 10 GHz bench clocks of the 20 Gb/s stretch (`lane20`), the levels of `clocks.sp`; `datasheet.py`, which writes `docs/datasheet.md` from a whole sign-off run (`make datasheet`); `ngspice_cpu.sp`, included last by each block deck so that its run prints its own CPU time (this ngspice prints only elapsed time); `standin/`, the ideal stand-in of each leaf |
| `tests/` | `test_compare.py` (the bit comparison), `test_tables.py` (the hand-written decks `rx_ac.sp` and `la.sp` carry the boost table's codes), `test_regmap.py` (the reference manual's register map against `rtl/regs.sv`'s decode), `logic/` (the logic's self-checking Verilator bench), `faults/` (planted bugs, each a patch that signoff applies to a copy) |
| `signoff/` | the sign-off configuration, the locked limits, and `pending`, the list of what is not met or not built |
| `docs/` | `datasheet.md` (generated by `make datasheet` from a whole sign-off run: ports, supplies, register map, training, the trained code sets of both channels, eyes, return loss, boost, offsets, margin, power by block, the doubled wire loads, 20 Gb/s, the routed logic); `review.md` (the design-review faults and the runs that cover them), `failures.md` (design failures met: cause and fix), `reference.md` (the logic's reference manual: clocks and resets, the register map, the training sequence, its rules and timing), `plan.md`, `crossed-corners.md` (the crossed corners, generated by `bench/crossed.py`), `recorded/` (the outputs of `make lane20` and `make lane-wire2x`, run outside CI), `wire2x.md` (how the doubled wire loads move the eye, the return loss and the margin), plots |

## Results

The datasheet, `docs/datasheet.md`, generated by `make datasheet` from the whole sign-off run of `.ci/run` on a clean
clone of 5bde886 (SIGNOFF PASS: 64 of 64 spec items met; 15 of 15 planted faults caught), holds every figure with its bench,
corner and kind (ports, register map, training, the trained code sets, the clock path, power by block); the
figures of this section are that run's. Each figure here names the bench that made it: `signoff sim signoff/eurus_span.toml BENCH --corner tt,ss,ff`
on this tree (the run `make test` makes repeats them, and prints them; see the last CI output), on the
schematics' netlists (pre-layout transistors in ngspice 45). Limits are the specification's; rows
marked "project" are the architecture's budgets kept as the project's own rows. "model" marks a figure of
the real-number model, every other figure comes from transistors.

The long tables, with every project and stretch row beside the specification's, the trained codes, the
clock path, the logic, the flow and the power by block, are the datasheet's (`docs/datasheet.md`), written
from the same run; the table of the specification's rows at the top of this README is written from it too,
and `make datasheet-check` compares both with the run (R8-1).

No figure misses its limit in the run on 5bde886: every row of the datasheet meets its limit at
the corners the limit names (the 20 fF of input capacitance is the architecture's budget for ss, where it is
16.9 fF, and no row judges the 22.7 fF at ff; the ≥ 300 mVppd is the limiter's, and the PI's own output
beside it has no limit). What is not met or not built yet stands on `signoff/pending` with its reasons.
The rebuilt clock path had left the timing margin at ff at 0.149 UI (the run on 9251de5), training keeping
boost setting 10 after a tie with setting 11 at 23 error-free codes of the eye scan (`docs/failures.md`,
"The clock path rebuilt"). The cause was the CTLE at ff: with on-die R and C 20 % low its zeros sat too
high for the 180 fF C bank, and the long channel's pulse lost height while the noise did not. The C bank
went to 225 fF and `netlist/boost_table.txt` was reselected holding R 3 C 15 (`docs/failures.md`, "The
margin at ff (attempt 2 of the ff margin: the CTLE's C bank)"). The tie then came back with the doubled
wire loads: in the run on 6c7c66b training at ff kept setting 9 (R 3 C 15) at wire = 1 but setting 8 (R 3
C 13) at wire = 2, where the two tied at 23 error-free codes and the tie rule (R6-3) rounded the band {8, 9}
to the weaker boost, and the delta, 0.048 UI, missed its 0.03. The table was reselected with the setting
below R 3 C 15 at least 1.4 dB weaker at ff (`bench/boost_sweep.py`, GUARD_FF; the same section, its last
bullet). In the run on 530ef38 training at ff keeps setting 9 at both wire loads (at wire = 2 it alone
holds the longest error-free run, 23 codes), the margin at ff is 0.198 UI at wire = 1 and 0.190 at wire =
2, and the delta is 0.002 / 0.010 / 0.008 UI at tt / ss / ff, met at every corner; the planted fault
`wire2x_margin_low` is aimed at ff again, and row `wire2x_delta_ff` catches it there (0.058 UI in the
faults stage). Tracking mode was added to the logic (`docs/failures.md`, "Tracking mode in the logic"): in
the run on 530ef38 the logic bench trains and tracks at 0 and ±300 ppm, ends training in `train_err` at
±1500 ppm, and enters, leaves and restarts tracking, with 0 failures in 2592 checks; the reset test samples
112 flip-flops (92 in the run on 6c7c66b), with no x or z bit in 7,642,585 checks; the new planted fault
`logic_cdr_early_late_swapped` fails 14 of the logic bench's checks. The flow routes 10825 standard cells,
against 7728 in the run on 6c7c66b (`budget-logic_cells` on `signoff/pending`), and its one-corner sessions
meet setup and hold (worst WC 0.0041 / 0.0049 ns). The flow's own two-corner session (R5-4; reported, no
limit) now gives a negative worst hold slack, -0.0229 ns (+0.0145 in the run on 6c7c66b), and setup slack
0.0268 ns (0.0444). The
mismatch run stands at tt, ss and ff. The samplers' inputs sit at la_out's output common mode, about vdd
- 0.22 V, which a common-mode resistor in la_out sets: there each StrongARM's input pair integrates before
its latch NMOS conducts, and each sampler's offset sigma at its input is about 4.3 mV at ss
(`docs/failures.md`, "Offset after trim at ss"). The model's cases carry ±18.0 mV sampler offsets, about
twice 3 sigma of the two samplers' half-difference at the worst corner. How the doubled wire loads move the eye, the return
loss and the margin is in `docs/wire2x.md`; the crossed corners (issue 5) in `docs/crossed-corners.md`.

The training trace (the 16 x 32 eye-scan maps of both channels and the trained codes) is
`docs/training_tt.png`, the bathtub at the long channel's trained codes `docs/bathtub_tt.png`, both from
`python3 model/run.py model --corner tt --png-bathtub docs/bathtub_tt.png --png-trace
docs/training_tt.png`; the eye at tt on the trained codes is `docs/eye_tt.png`, from `python3 model/run.py
lane --corner tt --png docs/eye_tt.png`; the short channel's eye at ss on its trained codes is `docs/eye_short_ss.png`, from `python3 model/run.py afe_short --corner ss --png docs/eye_short_ss.png`; each mismatch sample's offsets before and after the trim at ss are `docs/offsets_ss.png`, from `python3 bench/mismatch.py --corner ss --jobs 3 --png docs/offsets_ss.png`; the channels' loss is `docs/channel_loss.png`. The closure of
the first lane, stand-ins first and then one leaf at a time, is recorded in `docs/lane-closure.md`.

The signed-off codes are the ones the model's training left in the RTL's registers at the bench's own
corner (`lane` trains first, then runs the transistors on them). `model/codes_tt.txt`, from the tt sweep
of the first lane, is a design aid that only a by-hand `--codes` run uses. Everything not met or not
built yet, with its reason and best figure, stands in `signoff/pending`, which CI prints.

## Running it

Two commands from a fresh clone, on a machine with ngspice 45, xschem, Verilator 5, Icarus Verilog, OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME` and Yosys, the ASAP7 kit under `$PDK_ROOT`, and `signoff`:

    make lane     # the main job: training in the model at tt, then the whole lane in transistors on
                  # the trained codes: errors, bits, eye, energy, model against transistors; one lane
                  # at tt with a line at each phase, in build/lane_run (19.3 CPU-minutes in
                  # 19.4 minutes by hand with an empty HOME on 81ad9b3)
    make test     # the own tests, then `signoff run signoff/eurus_span.toml`, then signoff/pending

`make test` also builds the cell netlists from the schematics (`make netlists`) and, after the sign-off
run, prints each bench run's CPU and wall time and their sums, the planted faults' reruns included, and
compares the datasheet with the run. The whole CI is meant to stay within 200 CPU-minutes and 30 minutes
on 8 cores. The run of `.ci/run` on a clean clone of 5bde886 (issue "Offset after trim misses 12 mV at the
slow corner": the mismatch run at tt, ss and ff, la_out's common-mode resistor) took 246.7 CPU-minutes of
user and system time (`time`), 245.8 of them in bench runs (the ledger below), and 39.0 minutes on 8 cores
(ci-clone's summary): over both the 200 CPU-minutes and the 30 minutes, and R5-1 stays open on
`signoff/pending`. The mismatch run at ss and ff added 38.9 CPU-minutes, and at ff it is the longest
bench (30.9 minutes of wall); most other benches took 18 to 38 % more CPU than in the run on 530ef38
(163.4 CPU-minutes, 25.9 minutes; `pi_step` 78 % more) with more runs sharing the 8 cores. Every bench starts one process at a
time but the flow, which keeps its threads. `.ci/run` installs the Python packages (`requirements.txt`)
and the Debian packages the build uses, then calls `make test`.

### The ledger of CI's time (R5-1, R6-5)

Every bench run and planted fault's rerun of the run of `.ci/run` on a clean clone of 5bde886 (empty HOME,
8 cores; SIGNOFF PASS, 64 of 64 spec items and 15 of 15 faults; its only failing step the datasheet check
of the datasheet committed before it, which the datasheet regenerated from that run meets), from `python3
bench/cpu_report.py RUN --ledger`: CPU minutes summed over the corners a bench ran at (each run's own CPU:
the command's children, or ngspice's CPU ticks for a block deck), the processes or threads it starts at
once, and the longest single run's wall minutes (signoff runs the benches side by side, so a run's wall
time includes its waits for cores).

| bench, or planted fault: its rerun | runs at | processes or threads at once | CPU min | longest run, wall min |
|---|---|---|---|---|
| afe_short | ff, ss, tt | 1 | 25.7 | 14.0 |
| channel | tt | 1 | 0.0 | 0.0 |
| clkgen | ff, ss, tt | 1 | 0.8 | 0.5 |
| div | ff, ss, tt | 1 | 0.3 | 0.2 |
| flow | tt | 8 | 54.1 | 18.5 |
| headroom | ff, ss, tt | 1 | 0.7 | 0.3 |
| la | ff, ss, tt | 1 | 0.4 | 0.2 |
| lane | ff, ss, ss_wire_2, tt | 1 | 29.0 | 10.5 |
| logic | tt | 1 | 1.1 | 1.1 |
| mismatch | ff, ss, tt | 1 | 51.8 | 30.9 |
| model | ff, ss, tt | 1 | 9.6 | 3.8 |
| pi | ff, ss, tt | 1 | 7.6 | 4.7 |
| pi_step | ff, ss, tt | 1 | 14.4 | 6.9 |
| place | tt | 1 | 3.1 | 4.0 |
| reset | tt | 1 | 0.2 | 0.3 |
| rx_ac | ff, ff_wire_2, ss, ss_wire_2, tt, tt_wire_2 | 1 | 0.9 | 0.3 |
| slice | ff, ss, tt | 1 | 3.3 | 1.5 |
| wire2x | ff, ss, tt | 1 | 15.2 | 7.6 |
| fault bias_la_reference_at_old_density: la | ff, ss, tt | 1 | 0.3 | 0.1 |
| fault ckrx_cap_in_af: pi | ff, ss, tt | 1 | 6.9 | 2.4 |
| fault ctle_band_limit_4f: model | ff | 1 | 3.7 | 3.7 |
| fault flow_rst_max_delay_in_ns: place | tt | 1 | 3.4 | 3.4 |
| fault logic_capture_reversed_order: logic | tt | 1 | 0.8 | 0.8 |
| fault logic_cdr_early_late_swapped: logic | tt | 1 | 0.8 | 0.8 |
| fault logic_centre_rounds_down: logic | tt | 1 | 0.9 | 0.9 |
| fault logic_chk_stuck_passes: logic | tt | 1 | 0.8 | 0.8 |
| fault logic_offnull_one_way_down: logic | tt | 1 | 0.8 | 0.8 |
| fault logic_ring_as_line: logic | tt | 1 | 0.8 | 0.8 |
| fault logic_seq_no_cal_err: logic | tt | 1 | 0.8 | 0.8 |
| fault logic_trim_no_refinement: logic | tt | 1 | 0.8 | 0.8 |
| fault reset_timeout_no_reset: reset | tt | 1 | 0.2 | 0.2 |
| fault tspc_div2_no_clocked_pulldown: div | ff, ss, tt | 1 | 0.2 | 0.1 |
| fault wire2x_margin_low: wire2x | ff | 1 | 6.2 | 6.2 |
| all benches / all fault reruns / whole | | | 218.2 / 27.5 / 245.8 | |

signoff's stages, wall: spec 31.1 min, faults 7.8 min, together 38.9 min; `.ci/run` whole 39.0 minutes
and 246.7 CPU-minutes. The critical path: the spec stage's longest bench, `mismatch` at ff at one worker
(30.9 minutes, of which about 12 CPU-minutes went to 28 operating points that failed under one way of
reaching them before the next way ran clean: each failed attempt ends in ngspice's transient operating
point, about 26 s), then the longest fault rerun, `wire2x_margin_low` (6.2 minutes). On a 2-core machine
the same work would take at least 246.7 / 2 = 123 minutes of wall, over the 120 that a landing allows.

Earlier runs of the same benches: 163.4 CPU-minutes and 25.9 minutes on 530ef38, 156.4 and 22.6 on
ab716f7, 250.6 and 36.5 on ee97002, 274.5 and 40.2 on 13ba5c4, 310.3 and 44.2 on fd93a47 (the cuts that
took CI there are in `docs/failures.md`, "CI within its time", and `docs/review.md`, R6-5).

## Sign-off

The project needs the `signoff` command of this machine: it is the project's sign-off. Its
configuration is `signoff/eurus_span.toml`, which includes the locked limits
`signoff/eurus_span.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failing item is on `signoff/pending`, which is not a sign-off.

### The check

`make test` runs the project's own tests (tests/test_*.py), then `signoff run` whole, then prints each
bench run's CPU and wall time and `signoff/pending`, and ends with `make datasheet-check`: the committed
`docs/datasheet.md` and this README's table of the specification's rows against the ones
`bench/datasheet.py` generates from that run, figure by figure within max(0.2 %, one printed step, 5 ps on
rows in ns); a stale datasheet or table fails `make test`, and `make datasheet` rewrites both from a whole
run.

- **Reset test** (bench `reset`, rows `reset_unknowns` ≤ 0 and `reset_checks`): rx_logic and every module
  of rtl/ under Icarus (`iverilog -g2012`; tests/reset/), from reset's assertion through its release and
  5000 words of training. On every edge of ck2g and wck it samples the outputs, reg_rdata at all 64
  addresses and the asynchronous flip-flops from reset's assertion, and each synchronous flip-flop (yosys
  `opt_dff` tells them apart) from its clock's first edge; any x or z bit counts.
- **Planted faults** (`[[fault]]` in signoff/eurus_span.toml, each a patch in tests/faults/ applied by
  signoff to a copy, its first lines saying it is a deliberate test bug), each aimed at the cheapest row
  that catches it: seven in the logic (caught by `logic_failures`), one in the logic's reset
  (`reset_timeout_no_reset`: seq's time-out counter without reset, caught by `reset_unknowns`), three in
  circuits with the netlists rebuilt by `make netlists` (`tspc_div2_no_clocked_pulldown`: tspc_div2's last
  stage without its clocked pull-down, caught by `divider_10g` at tt, ss and ff;
  `bias_la_reference_at_old_density`, caught by `la_swing`; `ckrx_cap_in_af`: one of the clock receiver's
  coupling capacitors in aF, caught by `pi_inl` at tt, ss and ff, R8-5), the circuit fault that moves a row
  of the model (`ctle_band_limit_4f`, aimed at the margin at ff, `timing_margin_ff`, which the design itself
  now misses at ff: on `signoff/pending` until it is back), one in the layout
  (`flow_rst_max_delay_in_ns`: rst_n's bound in the flow's SDC written in ns, caught by the placed logic's
  `place_setup_slack`), and `wire2x_margin_low` (R3-1, caught by `wire2x_delta_ff`).
- **Test inputs**: those the project writes are in `tests/cases/` (the logic bench's case table
  `logic_cases.txt`, the reset bench's stimulus `reset.toml`); `tests/fixtures/` holds files taken from
  elsewhere, none today (its README).
