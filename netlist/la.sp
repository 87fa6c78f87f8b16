* la: three-stage limiting amplifier (la_gain -> la_gain -> la_out) with the 6-bit offset DAC on its
* input nodes. Hand-written level above the leaf cells; every net between leaves carries {0.15f*wire}.
* Ports: inp inn (the CTLE stage-2 outputs), outp outn (to both samplers), os0..os5 (DAC code, os0 the
* LSB, offset binary, 32 = zero), vbn (tail bias), vdd, vss.
.subckt la inp inn outp outn os0 os1 os2 os3 os4 os5 vbn vdd vss
* offset DAC: sinks its current from the LA input nodes, which the CTLE loads turn into the offset voltage
Xdac inp inn os0 os1 os2 os3 os4 os5 vdd vss os_dac
* stage 1: I.R 0.3 V
Xg1 inp inn a1p a1n vbn vdd vss la_gain
* stage 2: I.R 0.3 V
Xg2 a1p a1n a2p a2n vbn vdd vss la_gain
* stage 3: I.R 0.14 V, drives both samplers
Xo a2p a2n outp outn vbn vdd vss la_out
* wire loads of the nets between leaves
Cw1p a1p vss {0.15f*wire}
Cw1n a1n vss {0.15f*wire}
Cw2p a2p vss {0.15f*wire}
Cw2n a2n vss {0.15f*wire}
.ends la
