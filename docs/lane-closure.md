# Closing the lane: stand-ins first, then transistors block by block

The lane at tt (`python3 model/run.py lane`, far end, long channel, rx_lane, PRBS7 at 16 Gb/s, codes of
`model/codes_tt.txt`) was first closed with every leaf as its ideal stand-in (`bench/standin/NAME.sp`,
same ports), then rerun with the leaves swapped to their transistor schematics in signal-path order,
each step keeping the earlier swaps. Every step is one run of the same bench with
`--standin <the leaves not yet swapped>`, the tt header and the cells of `make netlists`, run folders
under a scratch directory (the figures below are from those runs' printed output).

| step | leaves in transistors | stand-ins | errors / bits | eye height, width at the sampler input |
|---|---|---|---|---|
| 0 | none | 11 | 0 / 530 | – |
| 1 | rx_term | 10 | 0 / 530 | – |
| 2 | + bias | 9 | 0 / 530 | – |
| 3 | + ctle_stage | 8 | **3 / 531** | 285.7 mV, 0.852 UI |
| 3, PI code 57 | as step 3 | 8 | 0 / 532 | 285.7 mV, 0.852 UI |
| 4 | + la_gain | 7 | 0 / 531 | – |
| 5 | + la_out | 6 | 0 / 531 | – |
| 6 | + os_dac | 5 | 0 / 531 | – |
| 7 | + sampler | 4 | 0 / 531 | – |
| 8 | + demux14 | 3 | 0 / 531 | – |
| 9 | + tspc_div2 | 2 | 0 / 533 | – |
| 10 | + c2mos | 1 | 0 / 533 | – |
| 11 | + pi: all eleven | 0 | 0 / 533 | 310.3 mV, 0.856 UI |

Step 0 ran with the real levels (`netlist/*.sp`) over stand-in leaves. Step 11 is the `lane` bench as
signed off (`signoff sim signoff/eurus_span.toml lane --corner tt`). Step 3 missed: with the real CTLE
ahead of the zero-delay stand-in amplifier, the eye centre lay 25.4 ps (0.41 UI) from the sampling
clock edge, at the edge of a 0.85 UI eye, because the PI code of `model/codes_tt.txt` was chosen for the
all-transistor lane, whose data and clock paths carry their real delays. Rerun with the PI code moved
(57 in place of 6, the only change) it gave 0 errors in 532 bits; step 4 onwards used code 6 again and
gave none. The miss is in `docs/failures.md`.
