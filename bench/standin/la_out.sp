* la_out stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* A tanh-limiting gm stage into R || C: I.R 0.15 V (0.3 Vppd), small-signal gain 2.0; output common mode vdd - 0.15 V - I.R/2, as the cell's common-mode resistor sets it.
* The tail current flows from vdd through the loads, so the supply sees it. vbn is not used.
.subckt la_out inp inn outp outn vbn vdd vss
* input gate load, a few fF a side
Cip inp vss 3f
Cin inn vss 3f
* loads, 500 ohm a side, from a common-mode resistor that drops 0.15 V
Rc vdd top 500
Rlp top outp 500
Rln top outn 500
* split of the 0.3m tail: outp rises when inp > inn
Bip outp vss I = 0.3m*0.5*(1-tanh(2.0*(V(inp)-V(inn))/0.15))
Bin outn vss I = 0.3m*0.5*(1+tanh(2.0*(V(inp)-V(inn))/0.15))
* output pole: 500 ohm x 10 fF = 32 GHz
Clp outp vss 10f
Cln outn vss 10f
.ends la_out
