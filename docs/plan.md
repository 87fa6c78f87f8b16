# Parts not built yet, and the rules they are to follow

The architecture fixes the blocks, ports, training and model of eurus-span. This page holds the rules
that the second review of the plan added for parts that do not exist yet, so that they are built in
from the start. Each rule's case stands on `signoff/pending` until a run or test shows it handled
(see `docs/review.md`).

## Training sequencer (RTL `seq`, and the model's copy of it)

- **Idle is not data (second review, case 1).** After the offset trim the input is nulled to about half
  an LSB; with 2 mV rms noise and two samplers of different offset, an idle input toggles. The
  stuck-data detector must therefore accept data only if transitions persist with the offset DAC moved
  off its null by more than the noise plus the samplers' mismatch, the way with room (one way suffices:
  idle stops toggling, data does not; R3-4). Built in `rtl/seq.sv` (OFFNULL, 20 codes by default). The trim's own
  "data transitions seen" test (which sets `cal_err`) uses the same rule, so noise near the null during
  the search does not flag a good part. The model trains with 2 mV rms noise and with opposite offsets
  in the two samplers.
- **A receiver reset while the far end transmits (second review, case 4).** The trim must not rely on the
  far end going idle after the receiver's reset: the requirements promise no idle period. Built: the
  sequencer isolates the CTLE input during the trim: the leaf `rx_iso` (PMOS series switches between
  the pads and the CTLE gates, shunts from the gates to vcm), `iso` from `rtl/seq.sv`. Its effect:
  `rx_ac` (return loss, boost, the capacitance beyond the pad, the feedthrough with iso = 1) and the
  lane, which runs with iso = 0. The model runs with data present from reset (cases b and d) and ends
  training within 100 us.
- **Code lines from one register edge (second review, case 3).** The six PI code lines leave registers
  clocked by one edge, so their skew stays within the 15 ps that `bench/pi_step.sp` tests; the PI's
  I-polarity line carries a glitch filter (cells/pi.sch) that covers the s5/s4 flash at the quadrant
  wraps within that skew.

## The model

- **Noise referred through each setting's full response (second review, case 2).** The 2 mV rms input
  noise is defined at the pad, white over a stated bandwidth, and passed through each boost setting's
  whole frequency response to the sampler input, never scaled by the DC gain. The jitter it causes is
  that noise over the local slope of the received waveform at the sampling phase. The timing budget is
  recomputed with it (`bench/noise_jitter.sp` gives the transistor front end's figures).

## The logic's flow and the capture interface

- **The demultiplexer-to-capture interface (second review, case 5).** The capture edge is the rising
  edge of ck2g (written once, as `CAPTURE_EDGE` in `bench/benchlib.py`; the lane bench fails if the d
  changes lie nearer it than the launching edge); d[7:0] are launched by its falling edge. The lane
  bench prints the minimum and maximum d-to-ck2g delay at the port at every corner
  (`d_to_ck2g_min_ps`, `d_to_ck2g_max_ps`, from the launching edge). The logic's flow takes those
  figures, widened by their spread over the corners, as its input delays against ck2g with a propagated
  clock, so that the routed clock tree's delay is timed against them.

## Port lists that differ from the architecture

- **os_dac: `outp outn d0 d1 d2 d3 d4 d5 vdd vss`**, the architecture's list without `vbn`. The DAC as
  built is ideal resistors to the LA input nodes, each grounded by an NMOS switch (a unit of about 3 uA
  since the issue of the logic and the model, 1 uA before; such a unit mirrored from `vbn` would need a
  fraction of a fin): it has no current source, so `vbn`
  reached nothing inside the cell. The `la` level and the bench stand-in take the same list. `la` at tt
  (`signoff sim signoff/eurus_span.toml la --corner tt`) prints the same figures before and after the
  port went: la_gain_db 16.186, la_bw_ghz 29.172, la_swing_mvppd 301.03, dac_lsb_mv 0.94563,
  dac_zero_mv 6.05e-05 (the la bench then drove the LA through 500 ohm at vdd - 0.12 V; it is now driven
  by the CTLE itself).
- **rx_iso: `inp inn outp outn vcm iso vdd vss`**, a leaf the architecture does not list: the input
  isolation of the second review's case 4, between the pads (`inp inn`) and the CTLE's first stage
  (`outp outn`), with shunts to the termination's centre tap `vcm`; `iso` = 1 isolates.
- **afe: `padp padn iref outp outn r0 r1 r2 r3 c0 c1 c2 c3 os0 os1 os2 os3 os4 os5 iso vbn vdd vss`** and
  **rx_lane: `padp padn iref ip in qp qn r0..r3 c0..c3 os0..os5 pi0..pi5 iso d0..d7 ck2g vdd vss`**: the
  architecture's lists with `iso` added (after os5 and after pi5), driven by the sequencer's `iso`.

## Settings and budgets that differ from the architecture

- **Training, step 1 (trim)**: the binary search ends with two more votes, at the found code c and at
  c + 1, and keeps the code nearer the null (the search alone leaves the trim half a code low on
  average). A setting takes 131 words at the reset values: the trim of 16 settings is 4.2 us (`logic` bench) from
  reset, not the 2.3 us of the architecture's training budget. Written in `docs/reference.md`, "Training".
- **WAIT_SET = 0** at reset (`docs/reference.md`, "Registers"), not a middle setting: the wait for data needs the largest
  swing at the LA input, which the weakest boost (highest DC gain) gives on either channel; at ff, with
  the band-limited CTLE, setting 8 left the long channel's swing short of the 20-code off-null step
  (docs/failures.md, "Logic").
- **The strongest boost at ss is 13.6 dB** (`rx_ac` boost_max_db), against the 14 dB of DR5's fix: the
  CTLE's outputs carry 30 fF each, which limits its bandwidth near 16 GHz at tt (the pad noise above
  Nyquist was the larger part of the noise at the decision node), and the strongest pair gives 13.8 dB
  at ss. The specification's 12 dB is met. The table is generated by `bench/boost_sweep.py`.
- **Samplers' offset (DR7)**: the first branch of the fix, a larger input pair (64 fins a side, 3.5 mV
  sigma the pair), with no trim in each sampler; the mismatch run is to show the residual per sampler.
- **The sampler's tail is 8 fins and its latch NMOS 16, its inputs at about vdd - 0.22 V** (the
  architecture gives no sizes, the plan's budget was "samplers 0.2 mW"): la_out's common-mode resistor
  sets that input common mode, where the input pair integrates before the latch NMOS conducts. Each
  sampler's offset sigma at its input is 4.0 mV at tt and 4.3 mV at ss over the mismatch run, so one trim
  leaves each about half the two samplers' difference: at the strongest boost 1.6 mV sigma at the pad at
  tt and 3.1 at ss, against the 3 mV of DR7's fix; the specification's 12 mV after trim is met at every
  corner. The model's cases carry +-18.0 mV opposite offsets at the sampler inputs, about twice 3 sigma
  of that half-difference at ss (docs/failures.md, "Offset after trim at ss").
