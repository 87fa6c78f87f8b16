* bench/reference.sp - the bench reference voltage (architecture, "The bench world": one ideal reference
* voltage, a bandgap's, into bias), written once. Every deck with a bias cell includes this file (bench/la.sp,
* bench/rx_ac.sp, bench/noise_jitter.sp, bench/pi.sp, bench/pi_step.sp, bench/clkgen.sp), and the command
* benches' decks do too (bench/benchlib.py, reference_source()); several bias cells in one deck share it
* (the bias cell's vref is a gate: it draws no current).
*
*   vref_v   0.2 V: over the bias cell's 2 kohm of on-die R, 100 uA at R nominal; low enough that the bias
*            OTA's PMOS input pair keeps its tail resistor 0.2 V at ss and 0.665 V
.param vref_v=0.2
Vref vref 0 {vref_v}
*
* The operating point by source stepping (gmin stepping off): the bias cell's loop (an OTA driving the
* PMOS copies of every branch) sends ngspice's dynamic gmin stepping through states where a matrix went
* singular on the way (a divider's node in the PI block run at ss in one build and at ff in another; a
* DAC switch's node in the 16-copy front-end block run at ff), though each run then converged. Source
* stepping, which ramps every source up with the loop following, met none in those decks.
.option gminsteps=0
