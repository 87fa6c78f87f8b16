* ctle_stage stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* A linear stage with a zero and a pole set by the codes: the differential input drives a lead network
* (series R || C, then 1 kohm to ground) and an ideal gm into 500 ohm || 12 fF loads a side.
* As in the cell (netlist/boost_table.txt): R code (r3..r0, 0..15) bits ON lower the degeneration, so the
* series R = (15 - code) x 100 ohm: code 0 strongest (1.5 kohm, 20log(2.5) = 8 dB a stage), 15 none;
* C code (c3..c0) adds code x 6 fF to a fixed 10 fF across it (the zero). DC gain 1.5 at R code 15;
* output common mode vdd - 0.12 V. The codes are static levels (a bit is 1 above vdd/2); vbn is not used.
.subckt ctle_stage inp inn outp outn r0 r1 r2 r3 c0 c1 c2 c3 vbn vdd vss
* input gate load, a few fF a side
Cip inp vss 5f
Cin inn vss 5f
* differential input, ideal
Bd d 0 V = V(inp)-V(inn)
* series R of the lead network: (15 - code) x 100 ohm, plus 1 ohm (a behavioural resistor; codes static)
Br d a I = (V(d)-V(a))/(1 + 100*(15 - (u(V(r0)-0.5*V(vdd)) + 2*u(V(r1)-0.5*V(vdd)) + 4*u(V(r2)-0.5*V(vdd)) + 8*u(V(r3)-0.5*V(vdd)))))
* C across it: 10 fF always, 6/12/24/48 fF each behind a 1 ohm / 1 Gohm behavioural switch
Cb d a 10f
Cb0 d e0 6f
Bs0 e0 a I = (V(e0)-V(a))*(u(V(c0)-0.5*V(vdd)) + 1e-9)
Cb1 d e1 12f
Bs1 e1 a I = (V(e1)-V(a))*(u(V(c1)-0.5*V(vdd)) + 1e-9)
Cb2 d e2 24f
Bs2 e2 a I = (V(e2)-V(a))*(u(V(c2)-0.5*V(vdd)) + 1e-9)
Cb3 d e3 48f
Bs3 e3 a I = (V(e3)-V(a))*(u(V(c3)-0.5*V(vdd)) + 1e-9)
* shunt leg of the lead network
Ra a 0 1k
* ideal gm: 1.5 mS into 500 ohm a side gives a differential gain of 1.5
Bcm cm vss V = V(vdd)-V(vss)-0.12
Gp cm outp a 0 1.5m
Gn outn cm a 0 1.5m
Rlp outp cm 500
Rln outn cm 500
* output pole: 500 ohm x 12 fF = 26 GHz
Clp outp vss 12f
Cln outn vss 12f
.ends ctle_stage
