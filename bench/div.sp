* eurus-span bench/div.sp: tspc_div2 alone at 10 GHz in (20 Gb/s stretch) and at 8 GHz in
*
* A plain ngspice deck: signoff prepends the corner header and the leaf subcircuits (tspc_div2).
* Each input clock is ideal full-swing, 10 ps edges. Each chain is two dividers, as in clkgen
* (ck -> ck4 -> ck2); the first divider's q carries 3 fF (two demux14 ck4 inputs, the second divider,
* wire). Prints, for 10 GHz and 8 GHz in: the output frequencies of both dividers in GHz (must be fin/2
* and fin/4), div10_ok / div8_ok (1 when both are within 1 %), the ck-rise to q delay in ps and q's duty.

vdd vdd 0 {vdd}
vss vss 0 0

vck10 ck10 0 pulse(0 {vdd} 50p 10p 10p 40p 100p)
X10a ck10 q10 q10b vdd vss tspc_div2
X10b q10 r10 r10b vdd vss tspc_div2
vck8 ck8 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p)
X8a ck8 q8 q8b vdd vss tspc_div2
X8b q8 r8 r8b vdd vss tspc_div2

* wire caps on the nets between blocks, and the load standing for the demux and divider inputs
CW1 ck10 vss {0.15f*wire}
CW2 q10 vss {0.15f*wire}
CW3 q10b vss {0.15f*wire}
CW4 r10 vss {0.15f*wire}
CW5 r10b vss {0.15f*wire}
CW6 ck8 vss {0.15f*wire}
CW7 q8 vss {0.15f*wire}
CW8 q8b vss {0.15f*wire}
CW9 r8 vss {0.15f*wire}
CW10 r8b vss {0.15f*wire}
CL10 q10 vss 3f
CL8 q8 vss 3f

* uic: a TSPC divider's dynamic nodes have no defined operating point; the first ns settles them
.tran 0.5p 6n 0 1p uic

.meas tran t10a when v(q10)='vdd/2' rise=10
.meas tran t10b when v(q10)='vdd/2' rise=20
.meas tran s10a when v(r10)='vdd/2' rise=4
.meas tran s10b when v(r10)='vdd/2' rise=9
.meas tran div10_q_ghz param='10/(t10b-t10a)*1e-9'
.meas tran div10_q2_ghz param='5/(s10b-s10a)*1e-9'
.meas tran div10_ok param='(abs(div10_q_ghz-5)<0.05 && abs(div10_q2_ghz-2.5)<0.025) ? 1 : 0'
.meas tran c10 when v(ck10)='vdd/2' rise=1 td=4.05n
.meas tran q10x when v(q10)='vdd/2' cross=1 td=4.05n
.meas tran div10_tcq_ps param='(q10x-c10)*1e12'
.meas tran h10 trig v(q10) val='vdd/2' rise=10 targ v(q10) val='vdd/2' fall=10
.meas tran div10_duty_pct param='100*h10/(t10b-t10a)*10'

.meas tran t8a when v(q8)='vdd/2' rise=8
.meas tran t8b when v(q8)='vdd/2' rise=18
.meas tran s8a when v(r8)='vdd/2' rise=3
.meas tran s8b when v(r8)='vdd/2' rise=8
.meas tran div8_q_ghz param='10/(t8b-t8a)*1e-9'
.meas tran div8_q2_ghz param='5/(s8b-s8a)*1e-9'
.meas tran div8_ok param='(abs(div8_q_ghz-4)<0.04 && abs(div8_q2_ghz-2)<0.02) ? 1 : 0'
.meas tran c8 when v(ck8)='vdd/2' rise=1 td=4.05n
.meas tran q8x when v(q8)='vdd/2' cross=1 td=4.05n
.meas tran div8_tcq_ps param='(q8x-c8)*1e12'

* the analysis from a control block, so that the run's CPU time is read after it (bench/ngspice_cpu.sp
* says why, below), then quit: after a control block's run, ngspice in batch mode measures once more at
* its end, where every param measure prints "failed"; the run's elapsed time (its wall time for
* bench/cpu_report.py)
.control
run
rusage all
.endc
.include bench/ngspice_cpu.sp
.control
quit
.endc

.end
