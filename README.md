# eurus-span

eurus-span is a 16 Gb/s NRZ receive slice for the ports of a switch or retimer chip, from the pad to a
32-bit word, on ASAP7 predictive low-threshold FinFETs at 0.7 V ±5 % over 0 to 105 °C. One port serves
both a short board trace and a long cable run. The analog lane is built as transistor-level xschem
schematics with hand-written SPICE levels above them, simulated in ngspice 45; the logic and the
real-number model (SystemVerilog) come next.

What stands now: every leaf block of the data and clock paths in transistors, the two channels, and
the whole lane carrying PRBS7 through the long channel at the typical corner with every received bit
compared with the bit sent (the specification's first milestone).

## Block diagram

```
 far end (bench)          channel               rx_lane (transistors)
 PRBS7 400 mVppd  -> [ long: 0.2 m trace  ] -> rx_term -> ctle_stage x2 -> la_gain x2 -> la_out --+--> sampler 0 deg  --+
 50 ohm a side,      [  + 1 m twinax      ]    50 ohm a side  R/C codes       ^ os_dac (6 b)      |                     |
 15 ps edges,        [ short: 60 mm, two  ]    150 fF a side  (16 settings)                       +--> sampler 180 deg --+
 150 fF pad          [  60 ohm steps      ]                                                                              |
                                                          bench I/Q 8 GHz -> pi (64 steps) -> c2mos -> ck, ckb            |
                                                                              |                                          v
                                                               tspc_div2 (4 GHz) -> tspc_div2 (2 GHz) --> retime + demux14 x2
                                                                                                         -> d[7:0] at 2 GHz, ck2g
 next: capture (2 GHz) -> deser 8:32 -> word[31:0] at 500 MHz; prbs, training sequencer, registers; model
```

| where | what |
|---|---|
| `cells/NAME.sch` | the eleven leaf cells, xschem schematics (a comment beside each device gives the reason for its size); `cells/sym/` the two device symbols |
| `netlist/` | the hand-written levels above: `ctle`, `la`, `afe`, `clkgen`, `slice`, `rx_lane`; `boost_table.txt` (16 boost settings to R and C codes); the one written bit order is in `slice.sp` |
| `channel/` | the long and short channels as RLGC ladders (`ladder.py` writes `long.sp` and `short.sp`), and their bench `check.py` |
| `bench/` | block decks (`rx_ac`, `la`, `slice`, `div`, `pi`, `pi_step`, `clkgen`) and their post-processors; `standin/`, the ideal stand-in of each leaf used to close the lane before the transistors |
| `model/run.py` | the `lane` bench (and, later, the model); `model/sweep.py` the tt sweep that chose the lane's codes, written to `model/codes_tt.txt` |
| `signoff/` | the sign-off configuration, the locked limits, and `pending`, the list of what is not met or not built |
| `docs/` | `review.md` (the design-review faults and the runs that cover them), `failures.md` (design failures met: cause and fix), plots |

## Results

Each figure names the bench that made it. All of them come from one run of
`signoff run signoff/eurus_span.toml` (the run `make test` makes) on commit f4c17ab, on the
schematics' netlists (pre-layout transistors in ngspice 45), except where the run column says
otherwise. Limits are the specification's; rows marked "project" are the architecture's budgets kept
as the project's own rows.

| row | figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|---|
| PRBS7, long channel, 16 Gb/s | bits in error / bits compared | 0 / 533 | 0 / 533 | 0 / 533 | 0; ≥ 508 | `lane` |
| eye at the sampler input, long | height, width | 310.1 mV, 0.856 UI | 286.5 mV, 0.772 UI | 270 mV, 0.88 UI | ≥ 60 mV, ≥ 0.40 UI (ss) | `lane` |
| the same, every wire load doubled | height, width | – | 289.9 mV, 0.872 UI | – | stretch: as above (ss) | `lane` at wire = 2 |
| energy | pJ/bit, all supplies and bench clock sources | 0.321 | 0.269 | 0.371 | ≤ 1.2 (tt) | `lane` |
| leaf blocks run as stand-ins (project) | blocks | 0 | 0 | 0 | 0 | `lane` |
| d[7:0] change around the launching edge of ck2g | ps, min / max | −3.6 / −0.1 | −5.4 / +0.1 | −2.9 / −0.4 | – (second review, case 5) | `lane` |
| far-end coupling (DR9, project) | pad mean error over the compared bits, mV | 0.11 | 0.07 | 0.16 | ≤ 5 | `lane` |
| return loss 0.1-8 GHz | worst dB | −14.31 | −11.62 | −14.99 | ≤ −10 | `rx_ac` |
| CTLE boost at 8 GHz over DC | setting 0 / setting 15, dB | 0.45 / 16.25 | 0.78 / 14.01 | 0.18 / 15.29 | ≤ 2; ≥ 12 (ss) | `rx_ac` |
| input capacitance beyond the pad (DR11) | fF a side | 6.1 | 5.6 | 6.6 | budget ≤ 20 | `rx_ac` |
| channel loss at 8 GHz | long / short, dB | 14.237 / 3.322 | | | 14.0-14.5; 3.0-3.5 | `channel` |
| channel against scikit-rf | worst \|S21\| error, long / short, dB | 0.080 / 0.031 | | | ≤ 0.5 | `channel` |
| channel pulse against IFFT of S21 | worst peak error, % | 0.013 | | | ≤ 3 | `channel` |
| LA gain (project, DR6) | dB | 16.19 | 13.50 | 15.30 | ≥ 12 | `la` |
| LA bandwidth (project) | GHz | 29.2 | 26.9 | 34.5 | ≥ 20 | `la` |
| LA swing (project) | mVppd | 301 | 308 | 287 | 250-350 | `la` |
| offset DAC step at the LA input | mV | 0.946 | 0.886 | 1.003 | – | `la` |
| slice alone, PRBS7 (project) | errors / bits | 0 / 152 | 0 / 152 | 0 / 152 | 0 | `slice` |
| demux setup / hold (project) | ps | 63.8 / 54.3 | 63.0 / 51.8 | 64.2 / 55.7 | ≥ 20 | `slice` |
| PI INL over 64 codes (project, DR5) | steps | 0.271 | 0.672 | 0.506 | ≤ 0.5 | `pi` |
| PI monotonic (project) | | yes | yes | yes | yes | `pi` |
| sampler clock duty, skew (project, DR5) | % from 50, ps | 0.39, 0.36 | 0.98, 0.62 | 0.46, 0.35 | ≤ 1.2, ≤ 1.5 | `pi` |
| PI code stepped with skewed lines (project, second review case 3) | shortest ck pulse, ps; divider miscounts | 59.86; 0 | 59.54; 0 | 60.03; 0 | ≥ 57; 0 | `pi_step` |

The closure of the lane, stand-ins first and then one leaf at a time, is recorded in
`docs/lane-closure.md`; the eye at tt is `docs/eye_tt.png`, the channels' loss `docs/channel_loss.png`.
The noise-to-jitter check of the second review (case 2) is in `docs/review.md`.

The codes of the lane at tt (boost setting 10, PI code 6, DAC code 32) were chosen by a written sweep
of short runs at tt (`python3 model/run.py sweep`, recorded in `model/codes_tt.txt`), not by training,
which is not built yet. Everything not met or not built yet, with its reason and best figure, stands in
`signoff/pending`, which CI prints.

## Running it

Two commands from a fresh clone, on a machine with ngspice 45, xschem, the ASAP7 kit under `$PDK_ROOT`
and `signoff`:

    make lane     # the main job: the whole lane in transistors at tt: errors, bits, eye, energy
    make test     # the own tests, then `signoff run signoff/eurus_span.toml`, then signoff/pending

`make test` also builds the cell netlists from the schematics (`make netlists`). `.ci/run` installs the
Python packages (`requirements.txt`) and the Debian packages the build uses, then calls `make test`.

## Sign-off

The project needs the `signoff` command of this machine: it is the project's sign-off. Its
configuration is `signoff/eurus_span.toml`, which includes the locked limits
`signoff/eurus_span.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failing item is on `signoff/pending`, which is not a sign-off.
