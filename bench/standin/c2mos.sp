* c2mos stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* A comparator of inp - inn to full CMOS levels: ck high when inp > inn, ckb its complement (180 deg),
* 50 % duty, behind 1 kohm || 8 fF (about 8 ps edges).
.subckt c2mos inp inn ck ckb vdd vss
* input gate load, a few fF a side
Cip inp vss 3f
Cin inn vss 3f
Bck cki vss V = (V(vdd)-V(vss))*0.5*(1+tanh((V(inp)-V(inn))/0.01))
Bckb ckbi vss V = (V(vdd)-V(vss))*0.5*(1-tanh((V(inp)-V(inn))/0.01))
Rck cki ck 1k
Rckb ckbi ckb 1k
Cck ck vss 8f
Cckb ckb vss 8f
.ends c2mos
