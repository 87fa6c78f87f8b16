* bench/clkgen.sp - the whole clkgen at one PI code: ck/ckb, ck4 = ck / 2, ck2 = ck / 4, and its power
* Signoff prepends the corner header and the leaf cells (pi, c2mos, tspc_div2); this deck holds neither.
* Bench clocks: bench/clocks.sp, included below (8 GHz sines; the checks below take its 125 ps period
* as written).
.include netlist/clkgen.sp

.param code=21
Vdd vdd 0 {vdd}
Vss vss 0 0
* the PI tail bias from the bias cell, as in the lane (design review R4-3): the bench reference voltage into
* bias; its PI branch vbnp is the PI's vbn here; the CTLE and LA branches drive only their wire loads
.include bench/reference.sp
Xbias vref vbnc vbnl vbn vcm vdd vss bias
Cwbc vbnc vss {0.15f*wire}
Cwbl vbnl vss {0.15f*wire}
Cwbn vbn vss {0.15f*wire}
Cwvcm vcm vss {0.15f*wire}
* clkgen's own supply, measured through its own source (the bias cell draws from vdd, not through it)
Vclk vddc vdd 0
* the bench quadrature clocks (ip, in, qp, qn), written once
.include bench/clocks.sp
Vp0 pi0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vp1 pi1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vp2 pi2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vp3 pi3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vp4 pi4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vp5 pi5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Xclk ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 vbn ck ckb ck4 ck2 vddc vss clkgen
* loads: the samplers, retiming latches (about 10 fF on ck and on ckb beyond the first divider),
* and the demultiplexers on ck4 and ck2 (about 5 fF each)
Cl1 ck vss {8f*cscale}
Cl2 ckb vss {10f*cscale}
Cl3 ck4 vss {5f*cscale}
Cl4 ck2 vss {5f*cscale}

* the operating point, as the lane bench finds it (bench/benchlib.py, supplies()): 100 Mohm shunts for the
* dynamic nodes and the clock nets held for it only, released at t = 0 (no uic: with uic the bias cell's
* loop starts from zero and takes tens of ns to bias the PI, so the clocks were missing)
.option rshunt=1e8
.ic v(ck)=0 v(ckb)={vdd} v(ck4)=0 v(ck2)=0 v(xclk.ck4b)={vdd} v(xclk.ck2b)={vdd}

.control
set num_threads=1
* from the operating point with the clock nets held (above); the checks take the clocks after 3 ns
tran 1p 5n 0 1p
let vh = 0.5*v(vdd)[10]
* ck4 and ck2 periods after 3 ns, and ck's
meas tran pck trig v(ck) val=$&vh rise=30 targ v(ck) val=$&vh rise=34
meas tran pc4 trig v(ck4) val=$&vh rise=14 targ v(ck4) val=$&vh rise=16
meas tran pc2 trig v(ck2) val=$&vh rise=7 targ v(ck2) val=$&vh rise=8
* each ck4 rise follows a ck rise: delay from the ck rise before it
meas tran t4 when v(ck4)=$&vh rise=15
let tfrom = t4 - 125e-12
meas tran tk when v(ck)=$&vh rise=1 from=$&tfrom
let d4 = (t4 - tk)*1e12
let ck_period_ps = pck/4*1e12
let ck4_period_ps = pc4/2*1e12
let ck2_period_ps = pc2*1e12
let ok4 = abs(ck4_period_ps - 2*ck_period_ps) lt 2
let ok2 = abs(ck2_period_ps - 4*ck_period_ps) lt 4
let okd = (d4 gt 0) and (d4 lt 125)
let clk_div_ok = ok4 and ok2 and okd
meas tran iavg avg i(vclk) from=3n to=5n
let clk_power_mw = abs(iavg)*v(vdd)[10]*1e3
print ck_period_ps ck4_period_ps ck2_period_ps
echo "ck4_after_ck_ps = $&d4"
echo "clk_div_ok = $&clk_div_ok"
echo "clk_power_mw = $&clk_power_mw"
* the run's elapsed time (its wall time for bench/cpu_report.py)
rusage all
.endc
* the run's CPU time, as the kernel counts it (bench/ngspice_cpu.sp says why), last
.include bench/ngspice_cpu.sp
.end
