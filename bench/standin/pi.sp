* pi stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* Ideal phase: the output is cos(theta) x I + sin(theta) x Q with theta = 2 pi code / 64, the code read back
* from the thermometer and polarity lines (architecture, the pi row; the logic's decode): quadrant
* q1 = nq, q0 = ni xor nq, step = the number of lines t_j with t_j xor q0 high. Each code step delays the
* output by 1/64 of the 8 GHz period (1.95 ps), 2 UI in all.
* Output: common mode vdd - 0.1 V, 0.8 x the input differential amplitude, behind 250 ohm || 10 fF.
* vbn is not used.
.subckt pi ip in qp qn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ni nq outp outn vbn vdd vss
* input gate load, a few fF a side
Cip ip vss 3f
Cin in vss 3f
Cqp qp vss 3f
Cqn qn vss 3f
* the quadrant bits and the step, from the static code levels
Bq1 q1 0 V = u(V(nq)-0.5*V(vdd))
Bq0 q0 0 V = abs(u(V(ni)-0.5*V(vdd)) - V(q1))
Bk k 0 V = abs(u(V(t0)-0.5*V(vdd))-V(q0)) + abs(u(V(t1)-0.5*V(vdd))-V(q0)) + abs(u(V(t2)-0.5*V(vdd))-V(q0))
+ + abs(u(V(t3)-0.5*V(vdd))-V(q0)) + abs(u(V(t4)-0.5*V(vdd))-V(q0)) + abs(u(V(t5)-0.5*V(vdd))-V(q0))
+ + abs(u(V(t6)-0.5*V(vdd))-V(q0)) + abs(u(V(t7)-0.5*V(vdd))-V(q0)) + abs(u(V(t8)-0.5*V(vdd))-V(q0))
+ + abs(u(V(t9)-0.5*V(vdd))-V(q0)) + abs(u(V(t10)-0.5*V(vdd))-V(q0)) + abs(u(V(t11)-0.5*V(vdd))-V(q0))
+ + abs(u(V(t12)-0.5*V(vdd))-V(q0)) + abs(u(V(t13)-0.5*V(vdd))-V(q0)) + abs(u(V(t14)-0.5*V(vdd))-V(q0))
+ + abs(u(V(t15)-0.5*V(vdd))-V(q0))
Bc c 0 V = 32*V(q1) + 16*V(q0) + V(k)
* the weighted sum of I and Q
Bo o 0 V = 0.8*(cos(6.283185307*V(c)/64)*(V(ip)-V(in)) + sin(6.283185307*V(c)/64)*(V(qp)-V(qn)))
Bop opi vss V = V(vdd)-V(vss)-0.1+0.5*V(o)
Bon oni vss V = V(vdd)-V(vss)-0.1-0.5*V(o)
Rop opi outp 250
Ron oni outn 250
Cop outp vss 10f
Con outn vss 10f
.ends pi
