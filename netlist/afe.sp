* afe: analog front end, pad to LA output (hand-written level above the leaf cells, eurus-span).
* rx_term (50 ohm a side to the centre tap vcm, 150 fF pad a side) -> rx_iso (series switches; iso = 1
* holds the CTLE gates gp/gn at vcm with no signal from the pads, for the offset trim) -> ctle (2 stages, R/C codes)
* -> la (la_gain x2, la_out, os_dac at its input) -> outp outn (to both samplers).
* bias turns the bench reference voltage vref (0.2 V) over its on-die resistor into the tail gate biases
* vbnc (the CTLE's), vbnl (the LA's) and vbnp (the PI's, exported), each branch's current going as 1/R, and
* makes vcm (0.8 x vdd), the termination centre tap and so the CTLE input common mode.
* Needs the subcircuits ctle (netlist/ctle.sp) and la (netlist/la.sp); the including deck includes them.
* Every net between the leaves here carries a wire load of 0.15 fF x wire to vss.
.subckt afe padp padn vref outp outn r0 r1 r2 r3 c0 c1 c2 c3 os0 os1 os2 os3 os4 os5 iso vbnp vdd vss
* termination and pads
Xterm padp padn vcm vdd vss rx_term
* reference loop, the three tail-bias branches and the centre-tap voltage
Xbias vref vbnc vbnl vbnp vcm vdd vss bias
* input isolation: iso = 0 (static CMOS level) passes the pads to gp/gn, iso = 1 isolates them
Xiso padp padn gp gn vcm iso vdd vss rx_iso
* two-stage CTLE, its outputs cop/con are the LA inputs (os_dac sinks its current there)
Xctle gp gn cop con r0 r1 r2 r3 c0 c1 c2 c3 vbnc vdd vss ctle
* limiting amplifier with the offset DAC
Xla cop con outp outn os0 os1 os2 os3 os4 os5 vbnl vdd vss la
* wire loads of the nets between the leaves: pads (rx_term to rx_iso), CTLE gates (rx_iso to CTLE),
* centre tap, CTLE outputs, tail biases
Cwpadp padp vss {0.15f*wire}
Cwpadn padn vss {0.15f*wire}
Cwgp gp vss {0.15f*wire}
Cwgn gn vss {0.15f*wire}
Cwvcm vcm vss {0.15f*wire}
Cwcop cop vss {0.15f*wire}
Cwcon con vss {0.15f*wire}
Cwvbnc vbnc vss {0.15f*wire}
Cwvbnl vbnl vss {0.15f*wire}
Cwvbnp vbnp vss {0.15f*wire}
.ends afe
