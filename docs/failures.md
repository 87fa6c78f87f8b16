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
