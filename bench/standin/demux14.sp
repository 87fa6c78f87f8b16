* demux14 stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* 1:4 demultiplexer, 8 Gb/s in, 2 Gb/s out, built from ideal master/slave track-holds (2 ps) with
* regenerating outputs. Timing it assumes: d changes midway between ck4 edges; ck2 toggles on ck4 rising
* edges. Bits: b0 taken at the ck4 rise where ck2 rises, b1 at the next ck4 fall, b2 at the next ck4 rise,
* b3 at the next ck4 fall; q0..q3 = b0..b3 (q0 earliest), all launched together on the next ck2 rise,
* behind 1 kohm || 5 fF.
.subckt demux14 d ck4 ck2 q0 q1 q2 q3 vdd vss
* input gate loads
Cd d vss 2f
Cck4 ck4 vss 2f
Cck2 ck2 vss 2f
* r: d on the ck4 rise
Brm 0 rm I = 5m*((V(d)-V(vss))-V(rm))*(1-(0.5*(1+tanh((V(ck4)-0.5*V(vdd)-0.5*V(vss))/0.02))))
Crm rm 0 10f
Rrm rm 0 1e9
Brs 0 rs I = 5m*(V(rm)-V(rs))*(0.5*(1+tanh((V(ck4)-0.5*V(vdd)-0.5*V(vss))/0.02)))
Crs rs 0 10f
Rrs rs 0 1e9
Brq rq 0 V = (V(vdd)-V(vss))*0.5*(1+tanh((V(rs)-0.5*(V(vdd)-V(vss)))/0.02))
* f: d on the ck4 fall
Bfm 0 fm I = 5m*((V(d)-V(vss))-V(fm))*(1-(0.5*(1-tanh((V(ck4)-0.5*V(vdd)-0.5*V(vss))/0.02))))
Cfm fm 0 10f
Rfm fm 0 1e9
Bfs 0 fs I = 5m*(V(fm)-V(fs))*(0.5*(1-tanh((V(ck4)-0.5*V(vdd)-0.5*V(vss))/0.02)))
Cfs fs 0 10f
Rfs fs 0 1e9
Bfq fq 0 V = (V(vdd)-V(vss))*0.5*(1+tanh((V(fs)-0.5*(V(vdd)-V(vss)))/0.02))
* a: r on the ck4 fall while ck2 is high (b0)
Bam 0 am I = 5m*(V(rq)-V(am))*(1-(0.5*(1-tanh((V(ck4)-0.5*V(vdd)-0.5*V(vss))/0.02))*0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02))))
Cam am 0 10f
Ram am 0 1e9
Bas 0 as I = 5m*(V(am)-V(as))*(0.5*(1-tanh((V(ck4)-0.5*V(vdd)-0.5*V(vss))/0.02))*0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02)))
Cas as 0 10f
Ras as 0 1e9
Baq aq 0 V = (V(vdd)-V(vss))*0.5*(1+tanh((V(as)-0.5*(V(vdd)-V(vss)))/0.02))
* c: r on the ck4 fall while ck2 is low (b2)
Bcm 0 cm I = 5m*(V(rq)-V(cm))*(1-(0.5*(1-tanh((V(ck4)-0.5*V(vdd)-0.5*V(vss))/0.02))*0.5*(1-tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02))))
Ccm cm 0 10f
Rcm cm 0 1e9
Bcs 0 cs I = 5m*(V(cm)-V(cs))*(0.5*(1-tanh((V(ck4)-0.5*V(vdd)-0.5*V(vss))/0.02))*0.5*(1-tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02)))
Ccs cs 0 10f
Rcs cs 0 1e9
Bcq cq 0 V = (V(vdd)-V(vss))*0.5*(1+tanh((V(cs)-0.5*(V(vdd)-V(vss)))/0.02))
* b: f on the ck2 fall (b1)
Bbm 0 bm I = 5m*(V(fq)-V(bm))*(1-(0.5*(1-tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02))))
Cbm bm 0 10f
Rbm bm 0 1e9
Bbs 0 bs I = 5m*(V(bm)-V(bs))*(0.5*(1-tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02)))
Cbs bs 0 10f
Rbs bs 0 1e9
Bbq bq 0 V = (V(vdd)-V(vss))*0.5*(1+tanh((V(bs)-0.5*(V(vdd)-V(vss)))/0.02))
* o0: output register, ck2 rise
Bo0m 0 o0m I = 5m*(V(aq)-V(o0m))*(1-(0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02))))
Co0m o0m 0 10f
Ro0m o0m 0 1e9
Bo0s 0 o0s I = 5m*(V(o0m)-V(o0s))*(0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02)))
Co0s o0s 0 10f
Ro0s o0s 0 1e9
Bo0q o0q 0 V = (V(vdd)-V(vss))*0.5*(1+tanh((V(o0s)-0.5*(V(vdd)-V(vss)))/0.02))
Bq0 q0i vss V = V(o0q)
Rq0 q0i q0 1k
Cq0 q0 vss 5f
* o1: output register, ck2 rise
Bo1m 0 o1m I = 5m*(V(bq)-V(o1m))*(1-(0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02))))
Co1m o1m 0 10f
Ro1m o1m 0 1e9
Bo1s 0 o1s I = 5m*(V(o1m)-V(o1s))*(0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02)))
Co1s o1s 0 10f
Ro1s o1s 0 1e9
Bo1q o1q 0 V = (V(vdd)-V(vss))*0.5*(1+tanh((V(o1s)-0.5*(V(vdd)-V(vss)))/0.02))
Bq1 q1i vss V = V(o1q)
Rq1 q1i q1 1k
Cq1 q1 vss 5f
* o2: output register, ck2 rise
Bo2m 0 o2m I = 5m*(V(cq)-V(o2m))*(1-(0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02))))
Co2m o2m 0 10f
Ro2m o2m 0 1e9
Bo2s 0 o2s I = 5m*(V(o2m)-V(o2s))*(0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02)))
Co2s o2s 0 10f
Ro2s o2s 0 1e9
Bo2q o2q 0 V = (V(vdd)-V(vss))*0.5*(1+tanh((V(o2s)-0.5*(V(vdd)-V(vss)))/0.02))
Bq2 q2i vss V = V(o2q)
Rq2 q2i q2 1k
Cq2 q2 vss 5f
* o3: output register, ck2 rise
Bo3m 0 o3m I = 5m*(V(fq)-V(o3m))*(1-(0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02))))
Co3m o3m 0 10f
Ro3m o3m 0 1e9
Bo3s 0 o3s I = 5m*(V(o3m)-V(o3s))*(0.5*(1+tanh((V(ck2)-0.5*V(vdd)-0.5*V(vss))/0.02)))
Co3s o3s 0 10f
Ro3s o3s 0 1e9
Bo3q o3q 0 V = (V(vdd)-V(vss))*0.5*(1+tanh((V(o3s)-0.5*(V(vdd)-V(vss)))/0.02))
Bq3 q3i vss V = V(o3q)
Rq3 q3i q3 1k
Cq3 q3 vss 5f
.ends demux14
