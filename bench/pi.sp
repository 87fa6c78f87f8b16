* bench/pi.sp - the clock path's phase law: two ckrx, pi, cml_lim and c2mos over all 64 PI codes
* (post-processor: bench/pi_post.py). Signoff prepends the corner header (models, .temp, .param vdd rscale
* cscale wire) and the leaf cells (bias, ckrx, pi, cml_lim, c2mos); this deck holds none of them.
*
* Bench clocks: bench/clocks.sp, included below (8 GHz sines behind 50 ohm a side; I = ip/in, Q = qp/qn
* lagging I by 90 deg; ip_s rises through its DC level at t = n x 125 ps). tper below is their period.
*
* Codes: 63 until tz = 12 periods (the operating point and the settling of the PI's tail filters), then 0, 1,
* ... 63 and 0 again, one every win = 7 clock periods, so every measured code is one step from the one
* before (the PI's smoothing leaves the same small lag on each). The 18 lines t0..t15, ni, nq are the
* logic's decode of the code (rtl/pi_lines.sv) and switch together (10 ps ramps), as from one
* register bank. The PI's tail filter (its time constant is given in cells/pi.sch) lags every step alike:
* the ck rise measured in each window is the first at least tset = 6 periods after the code change.
*
* The run writes pi_par.txt (the deck's timing) and pi_wave.txt (ck, ckb, the PI's differential output, the
* limiter's, the code the lines carry) with wrdata; bench/pi_post.py counts the edges in it and prints the
* figures, failing ones where a clock is missing (R8-5: no .meas here, which a stopped clock would void).

.param tper={1/8g} win={7*tper} tz={12*tper} tset={6*tper} tr=10p ncode=65 tstop={tz + ncode*win + 2*tper}
Vdd vdd 0 {vdd}
Vss vss 0 0
* the tail bias from the bias cell, as in the lane (design review R4-3): the bench reference voltage into
* bias; its PI branch vbnp is the clock path's vbn here; the CTLE and LA branches drive only their wire loads
.include bench/reference.sp
Xbias vref vbnc vbnl vbn vcm vdd vss bias
Cwbc vbnc vss {0.15f*wire}
Cwbl vbnl vss {0.15f*wire}
Cwbn vbn vss {0.15f*wire}
Cwvcm vcm vss {0.15f*wire}
* the bench quadrature clocks (ip, in, qp, qn behind 50 ohm), written once
.include bench/clocks.sp
* the code in window m (m < 0: 63; then m mod 64), the window of time t, the ramp's progress in it
.func cd(m) {m < 0 ? 63 : m - 64*floor(m/64)}
.func mw(t) {floor((t - tz)/win)}
.func fr(t) {min(1, max(0, (t - tz - mw(t)*win)/tr))}
.func bt(c, w) {floor(c/w) - 2*floor(c/(2*w))}
* the logic's decode: t_j = (j < k) xor q0, ni = q1 xor q0, nq = q1 (k = c mod 16, q0 = c[4], q1 = c[5])
.func tl(c, j) {abs((j < c - 16*floor(c/16) ? 1 : 0) - bt(c, 16))}
.func nil(c) {abs(bt(c, 32) - bt(c, 16))}
.func lt(t, j) {vdd*(tl(cd(mw(t) - 1), j) + (tl(cd(mw(t)), j) - tl(cd(mw(t) - 1), j))*fr(t))}
Bt0 t0 0 v={lt(time, 0)}
Bt1 t1 0 v={lt(time, 1)}
Bt2 t2 0 v={lt(time, 2)}
Bt3 t3 0 v={lt(time, 3)}
Bt4 t4 0 v={lt(time, 4)}
Bt5 t5 0 v={lt(time, 5)}
Bt6 t6 0 v={lt(time, 6)}
Bt7 t7 0 v={lt(time, 7)}
Bt8 t8 0 v={lt(time, 8)}
Bt9 t9 0 v={lt(time, 9)}
Bt10 t10 0 v={lt(time, 10)}
Bt11 t11 0 v={lt(time, 11)}
Bt12 t12 0 v={lt(time, 12)}
Bt13 t13 0 v={lt(time, 13)}
Bt14 t14 0 v={lt(time, 14)}
Bt15 t15 0 v={lt(time, 15)}
Bni ni 0 v={vdd*(nil(cd(mw(time) - 1)) + (nil(cd(mw(time))) - nil(cd(mw(time) - 1)))*fr(time))}
Bnq nq 0 v={vdd*(bt(cd(mw(time) - 1), 32) + (bt(cd(mw(time)), 32) - bt(cd(mw(time) - 1), 32))*fr(time))}
* the clock path as in netlist/clkgen.sp, without its dividers
Xri ip in cip cin vbn vdd vss ckrx
Xrq qp qn cqp cqn vbn vdd vss ckrx
Xpi cip cin cqp cqn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ni nq piop pion vbn vdd vss pi
Xlim piop pion limp limn vbn vdd vss cml_lim
Xc2 limp limn ck ckb vdd vss c2mos
* wire loads on the nets between the leaves
Cw1 cip vss {0.15f*wire}
Cw2 cin vss {0.15f*wire}
Cw3 cqp vss {0.15f*wire}
Cw4 cqn vss {0.15f*wire}
Cw5 piop vss {0.15f*wire}
Cw6 pion vss {0.15f*wire}
Cw7 limp vss {0.15f*wire}
Cw8 limn vss {0.15f*wire}
* sampler clock inputs, retiming latches and the first divider: about 10 fF on each
Cl1 ck vss {10f*cscale}
Cl2 ckb vss {10f*cscale}
.save v(ck) v(ckb) v(piop) v(pion) v(limp) v(limn) v(vdd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(ni) v(nq)

* the deck's timing, for the control lines and the post-processor
.csparam tper={tper} win={win} tz={tz} tset={tset} tstop={tstop} ncode={ncode}
* and the run's on-die R and C scales, recorded with them (a crossed corner sets them: --at rscale=1.2)
.csparam rsc={rscale} csc={cscale}

.control
set num_threads=1
shell rm -f pi_wave.txt pi_par.txt
tran 1p $&tstop 0 1p
* the post-processor checks that the run reached tstop (ASAP7 can stop short with exit code 0)
let tend = time[length(time) - 1]
let vddv = v(vdd)[10]
echo "tper $&tper" > pi_par.txt
echo "win $&win" >> pi_par.txt
echo "tz $&tz" >> pi_par.txt
echo "tset $&tset" >> pi_par.txt
echo "tstop $&tstop" >> pi_par.txt
echo "ncode $&ncode" >> pi_par.txt
echo "tend $&tend" >> pi_par.txt
echo "vdd $&vddv" >> pi_par.txt
echo "rscale $&rsc" >> pi_par.txt
echo "cscale $&csc" >> pi_par.txt
set wr_singlescale
set wr_vecnames
option numdgt=7
let pid = v(piop) - v(pion)
let lmd = v(limp) - v(limn)
* the code the lines carry, read back as the model does (q1 = nq, q0 = ni xor nq, k = the lines that differ from q0)
let q1 = v(nq)/vddv
let q0 = abs(v(ni)/vddv - q1)
let kk = abs(v(t0)/vddv - q0) + abs(v(t1)/vddv - q0) + abs(v(t2)/vddv - q0) + abs(v(t3)/vddv - q0)
let kk = kk + abs(v(t4)/vddv - q0) + abs(v(t5)/vddv - q0) + abs(v(t6)/vddv - q0) + abs(v(t7)/vddv - q0)
let kk = kk + abs(v(t8)/vddv - q0) + abs(v(t9)/vddv - q0) + abs(v(t10)/vddv - q0) + abs(v(t11)/vddv - q0)
let kk = kk + abs(v(t12)/vddv - q0) + abs(v(t13)/vddv - q0) + abs(v(t14)/vddv - q0) + abs(v(t15)/vddv - q0)
let code = 32*q1 + 16*q0 + kk
wrdata pi_wave.txt v(ck) v(ckb) pid lmd code
echo "pi_bench_done = 1"
* the run's elapsed time (its wall time for bench/cpu_report.py)
rusage all
.endc
* the run's CPU time, as the kernel counts it (bench/ngspice_cpu.sp says why), last
.include bench/ngspice_cpu.sp
.end
