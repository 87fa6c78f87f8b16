* ckrx stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* A 100 ohm differential termination (50 ohm a side to a centre tap decoupled to vss), the input's DC
* blocked, and a linear gain of 2 about a common mode of vdd - 0.1 V, behind 250 ohm || 10 fF.
* vbn is not used.
.subckt ckrx inp inn outp outn vbn vdd vss
Rtp inp ct 50
Rtn inn ct 50
Cct ct vss 2p
* the differential input through a 1 ns high-pass (DC blocked)
Cap inp ap 1p
Rap ap vss 1k
Can inn an 1p
Ran an vss 1k
Bop opi vss V = V(vdd)-V(vss)-0.1+(V(ap)-V(an))
Bon oni vss V = V(vdd)-V(vss)-0.1-(V(ap)-V(an))
Rop opi outp 250
Ron oni outn 250
Cop outp vss 10f
Con outn vss 10f
.ends ckrx
