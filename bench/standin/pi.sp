* pi stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* Ideal phase: the output is cos(theta) x I + sin(theta) x Q with theta = 2 pi code / 64 (code = s5..s0,
* binary), so each code step delays the output by 1/64 of the 8 GHz period (1.95 ps), 2 UI in all.
* Output: common mode vdd - 0.15 V, 0.8 x the input differential amplitude, behind 500 ohm || 10 fF.
* vbn is not used.
.subckt pi ip in qp qn s0 s1 s2 s3 s4 s5 outp outn vbn vdd vss
* input gate load, a few fF a side
Cip ip vss 3f
Cin in vss 3f
Cqp qp vss 3f
Cqn qn vss 3f
* the code, 0..63, from the static code levels
Bk k 0 V = u(V(s0)-0.5*V(vdd)) + 2*u(V(s1)-0.5*V(vdd)) + 4*u(V(s2)-0.5*V(vdd)) + 8*u(V(s3)-0.5*V(vdd)) + 16*u(V(s4)-0.5*V(vdd)) + 32*u(V(s5)-0.5*V(vdd))
* the weighted sum of I and Q
Bo o 0 V = 0.8*(cos(6.283185307*V(k)/64)*(V(ip)-V(in)) + sin(6.283185307*V(k)/64)*(V(qp)-V(qn)))
Bop opi vss V = V(vdd)-V(vss)-0.15+0.5*V(o)
Bon oni vss V = V(vdd)-V(vss)-0.15-0.5*V(o)
Rop opi outp 500
Ron oni outn 500
Cop outp vss 10f
Con outn vss 10f
.ends pi
