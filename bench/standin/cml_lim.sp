* cml_lim stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* A limiter: 0.4 Vppd (0.2 V a side) out at full switching, tanh of the input over 50 mV, about a common mode
* of vdd - 0.1 V, behind 250 ohm || 10 fF. vbn is not used.
.subckt cml_lim inp inn outp outn vbn vdd vss
* input gate load, a few fF a side
Cip inp vss 3f
Cin inn vss 3f
Bop opi vss V = V(vdd)-V(vss)-0.1+0.1*tanh((V(inp)-V(inn))/0.05)
Bon oni vss V = V(vdd)-V(vss)-0.1-0.1*tanh((V(inp)-V(inn))/0.05)
Rop opi outp 250
Ron oni outn 250
Cop outp vss 10f
Con outn vss 10f
.ends cml_lim
