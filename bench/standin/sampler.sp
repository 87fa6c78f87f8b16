* sampler stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* Samples the input difference on the rising edge of clk (at mid-swing) and holds it for the whole clock
* period, like a StrongARM evaluating while clk is high with an SR latch holding through the precharge:
* a master track/hold (tracks while clk is low), a slave (copies while clk is high), and a regenerating
* output to full CMOS levels behind 1 kohm || 8 fF (about 8 ps edges). No offset, no noise.
.subckt sampler inp inn clk qp qn vdd vss
* input gate load, a few fF a side
Cip inp vss 2f
Cin inn vss 2f
* master: 5 mS into 10 fF (2 ps) while clk is low, frozen from the rising edge
Bm 0 m I = 5m*((V(inp)-V(inn))-V(m))*0.5*(1-tanh((V(clk)-0.5*V(vdd)-0.5*V(vss))/0.02))
Cm m 0 10f
Rm m 0 1e9
* slave: copies the master while clk is high, holds while clk is low
Bs 0 s I = 5m*(V(m)-V(s))*0.5*(1+tanh((V(clk)-0.5*V(vdd)-0.5*V(vss))/0.02))
Cs s 0 10f
Rs s 0 1e9
* decision to full CMOS levels (1 mV regeneration scale)
Bqp qpi vss V = (V(vdd)-V(vss))*0.5*(1+tanh(V(s)/1m))
Bqn qni vss V = (V(vdd)-V(vss))*0.5*(1-tanh(V(s)/1m))
Rqp qpi qp 1k
Rqn qni qn 1k
Cqp qp vss 8f
Cqn qn vss 8f
.ends sampler
