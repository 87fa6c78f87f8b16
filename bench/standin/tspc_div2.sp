* tspc_div2 stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* A toggle: q takes qb's value at each rising edge of ck (master tracks qb while ck is low, slave copies
* while ck is high), regenerated to full CMOS levels behind 1 kohm || 5 fF. Starts with q low.
.subckt tspc_div2 ck q qb vdd vss
* input gate load
Cck ck vss 2f
Bm 0 m I = 5m*(V(qb)-V(vss)-V(m))*0.5*(1-tanh((V(ck)-0.5*V(vdd)-0.5*V(vss))/0.02))
Cm m 0 10f
Rm m 0 1e9
Bs 0 s I = 5m*(V(m)-V(s))*0.5*(1+tanh((V(ck)-0.5*V(vdd)-0.5*V(vss))/0.02))
Cs s 0 10f
Rs s 0 1e9
Bq qi vss V = (V(vdd)-V(vss))*0.5*(1+tanh((V(s)-0.5*(V(vdd)-V(vss)))/0.02))
Bqb qbi vss V = (V(vdd)-V(vss))*0.5*(1-tanh((V(s)-0.5*(V(vdd)-V(vss)))/0.02))
Rq qi q 1k
Rqb qbi qb 1k
Cq q vss 5f
Cqb qb vss 5f
.ends tspc_div2
