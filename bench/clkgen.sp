* bench/clkgen.sp - the whole clkgen at one PI code: ck/ckb, ck4 = ck / 2, ck2 = ck / 4, and its power
* Signoff prepends the corner header and the leaf cells (bias, ckrx, pi, cml_lim, c2mos, tspc_div2); this
* deck holds none of them. Bench clocks: bench/clocks.sp, included below (8 GHz sines behind 50 ohm a side;
* the checks below take its 125 ps period as written).
*
* The code: .param code (0..63); its 18 lines t0..t15, ni, nq are the logic's decode
* (rtl/pi_lines.sv), static levels.
* Edges are counted from the waveform vectors (no .meas until the counts show a clock): a clock that stops
* gives clk_div_ok = 0 and the run still prints its figures (design review R8-5).
.include netlist/clkgen.sp

.param code=21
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
* clkgen's own supply, measured through its own source (the bias cell draws from vdd, not through it)
Vclk vddc vdd 0
* the bench quadrature clocks (ip, in, qp, qn behind 50 ohm), written once
.include bench/clocks.sp
* the code's lines: t_j = (j < k) xor q0, ni = q1 xor q0, nq = q1 (k = code mod 16, q0 = code[4], q1 = code[5])
.func bt(c, w) {floor(c/w) - 2*floor(c/(2*w))}
.func tl(c, j) {abs((j < c - 16*floor(c/16) ? 1 : 0) - bt(c, 16))}
Vt0 pt0 0 {vdd*tl(code, 0)}
Vt1 pt1 0 {vdd*tl(code, 1)}
Vt2 pt2 0 {vdd*tl(code, 2)}
Vt3 pt3 0 {vdd*tl(code, 3)}
Vt4 pt4 0 {vdd*tl(code, 4)}
Vt5 pt5 0 {vdd*tl(code, 5)}
Vt6 pt6 0 {vdd*tl(code, 6)}
Vt7 pt7 0 {vdd*tl(code, 7)}
Vt8 pt8 0 {vdd*tl(code, 8)}
Vt9 pt9 0 {vdd*tl(code, 9)}
Vt10 pt10 0 {vdd*tl(code, 10)}
Vt11 pt11 0 {vdd*tl(code, 11)}
Vt12 pt12 0 {vdd*tl(code, 12)}
Vt13 pt13 0 {vdd*tl(code, 13)}
Vt14 pt14 0 {vdd*tl(code, 14)}
Vt15 pt15 0 {vdd*tl(code, 15)}
Vni pni 0 {vdd*abs(bt(code, 32) - bt(code, 16))}
Vnq pnq 0 {vdd*bt(code, 32)}
Xclk ip in qp qn pt0 pt1 pt2 pt3 pt4 pt5 pt6 pt7 pt8 pt9 pt10 pt11 pt12 pt13 pt14 pt15 pni pnq vbn ck ckb ck4 ck2
+ vddc vss clkgen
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
meas tran iavg avg i(vclk) from=3n to=5n
let clk_power_mw = abs(iavg)*v(vdd)[10]*1e3
echo "clk_power_mw = $&clk_power_mw"
* rising 50 % crossings of ck, ck4 and ck2 over 3-5 ns, counted on the vectors: 16, 8 and 4 when the
* clocks run and divide (one more or less for where the window cuts)
let n = length(time)
let win = time[1,n-1] ge 3n
let hck = v(ck) gt vh
let hc4 = v(ck4) gt vh
let hc2 = v(ck2) gt vh
let nck = mean(((hck[1,n-1] - hck[0,n-2]) gt 0)*win)*(n - 1)
let nc4 = mean(((hc4[1,n-1] - hc4[0,n-2]) gt 0)*win)*(n - 1)
let nc2 = mean(((hc2[1,n-1] - hc2[0,n-2]) gt 0)*win)*(n - 1)
echo "ck_rises_3to5ns = $&nck"
echo "ck4_rises_3to5ns = $&nc4"
echo "ck2_rises_3to5ns = $&nc2"
let okn = (abs(nck - 16) le 1) and (abs(nc4 - 8) le 1) and (abs(nc2 - 4) le 1)
if okn eq 1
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
  print ck_period_ps ck4_period_ps ck2_period_ps
  echo "ck4_after_ck_ps = $&d4"
else
  echo "# ck, ck4 or ck2 does not run at 8, 4 and 2 GHz (rises counted above): clk_div_ok = 0"
  let clk_div_ok = 0
end
echo "clk_div_ok = $&clk_div_ok"
* the run's elapsed time (its wall time for bench/cpu_report.py)
rusage all
.endc
* the run's CPU time, as the kernel counts it (bench/ngspice_cpu.sp says why), last
.include bench/ngspice_cpu.sp
.end
