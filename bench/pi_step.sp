* bench/pi_step.sp - clkgen while its PI code steps across the four quadrant wraps, both ways, and jumps 16
* codes between them, with skewed code lines (design review R6-6, R7-5: can a code change glitch ck and so
* the dividers that clock seq and regs?). Second review of the plan R3-5 (CI within 200 CPU-minutes): only
* the wraps and two codes each way around them are stepped, not every code.
* Signoff prepends the corner header and the leaf cells (bias, ckrx, pi, cml_lim, c2mos, tspc_div2); this
* deck holds none of them. Post-processor: bench/pi_step_post.py (reads pi_step_wave.txt and
* pi_step_par.txt from the run folder).
*
* Bench clocks: bench/clocks.sp, included below (behind 50 ohm a side); tper is its period (125 ps at
* 8 GHz). clkgen loads as in bench/clkgen.sp. It starts from the operating point with the clock nets held,
* as bench/clkgen.sp does; nothing before tskip = 3 ns is measured.
*
* Code sequence: 47 events, one every ts = tper x 95/24 (494.8 ps, tper/24 short of four clock periods), the
* first at t1 = tper x (22 + 7/30) (2.779 ns), code 13 before it. Four regions of 12 events, one a wrap:
*   13 13 14 15 16 17 18 17 16 15 14 13 | 29 29 30 31 32 33 34 33 32 31 30 29 |
*   45 45 46 47 48 49 50 49 48 47 46 45 | 61 61 62 63 0 1 2 1 0 63 62 61
* In each region the code holds one event, then steps one at a time up across the wrap (15->16, 31->32,
* 47->48, 63->0) and two codes on, then down across it (16->15, 32->31, 48->47, 0->63) and two codes on.
* Between regions ('|') the code jumps 16 up (13->29, 29->45, 45->61), with the same line skews, and holds
* for one event. The sequencer never jumps (it moves one step a word clock edge), but the PI must pass a
* jump without a runt or a miscounted divider edge (R6-6): the jumps' pulses count in ck_min_pulse_ps and
* the dividers are counted over the whole run. The PI's tail filters (their time constant in cells/pi.sch)
* spread a jump's quarter period over about four clock periods; the jump windows (from a jump to the
* first step after it, two events) are left out of pi_step_max_jump_ps only, whose bound is one step a period.
* The first code change (13->14) is at 3.274 ns, after tskip.
*
* Code lines: the 18 lines t0..t15, ni, nq are the logic's decode of the code (rtl/pi_lines.sv), each a
* register output with its own fixed delay after the step instant, within the skew bound skew = 25 ps: the
* window, 25 ps wide at each corner, in which flow/constraint.sdc holds every line's arrival after the wck
* edge (the routed lines spread 12.6 ps at WC and 7.0 ps at BC) (10 ps 0-100 % edges):
*   t_j at j x skew / 20 (t0 0 ps ... t15 18.75 ps), ni at skew - 1 ps (24 ps), nq at skew (25 ps)
* This order is the hard one for this decode: the polarity lines come last. A jump or a wrap that flips a
* polarity flips it on the side whose current the thermometer lines are moving; with the thermometer
* first, that side's current first grows with the old sign, so the phase first moves back (at 13->29 toward
* code 2, at 29->45 toward code 19) for the skew, before the polarity line turns it forward. With the
* polarity first the phase only moves forward. The thermometer lines among themselves move every unit the
* same way in any one change, so their own order matters little; t15, the line that flips at every wrap, is
* the last of them.
*
* Figures (printed by the post-processor, over t >= tskip):
*   ck_min_pulse_ps      shortest high or low pulse of ck or of ckb (50 % crossings), the jumps included
*   div_count_errors     ck4 must toggle exactly once for each ck rise and ck2 once for each ck4 rise:
*                        the sum over the dividers' toggle intervals of |rises in the interval - 1|
*   pi_step_max_jump_ps  largest change of the ck rise time from one clock period to the next, less the
*                        ideal one step (tper/64, 1.953 ps; 0 when no period changes by more than one step),
*                        over the periods outside the jump windows
* Acceptance bound for ck_min_pulse_ps: 57 ps. The nominal half period is 62.5 ps; the duty budget
* (50 +- 1.2 %) takes 1.5 ps, and a pulse that spans a code step may lose up to two PI steps (3.9 ps);
* anything shorter is a runt. div_count_errors must be 0.
.include netlist/clkgen.sp

* the bench quadrature clocks (ip, in, qp, qn behind 50 ohm) and their frequency clk_freq, written once
.include bench/clocks.sp

.param tper={1/clk_freq} ts={tper*95/24} t1={tper*(22 + 7/30)} tr=10p tskip=3n tstop=26.25n nstep=47
* code-line delays (see above), within skew
.param skew=25p
.param dni={skew - 1p} dnq={skew}
* code after event m (m = 0 before the first event, m = 1 ... 47): region floor(m/12) starts at
* 13 + 16 x region; with j = m mod 12 the code is the region's start for j = 0 (the jump) and 1 (the hold),
* counts up five codes (j = 2..6), then down five (j = 7..11)
.func cr(m) {13 + 16*floor(m/12) + ((m - 12*floor(m/12)) <= 1 ? 0 : ((m - 12*floor(m/12)) <= 6 ? (m - 12*floor(m/12)) - 1 : 11 - (m - 12*floor(m/12))))}
.func cde(m) {cr(m) - 64*floor(cr(m)/64)}
.func mcl(x) {max(0, min(nstep, x))}
* bit of weight w (1, 2, 4 ... 32) of code c, and the logic's decode: line j (0..15) t_j = (j < k) xor q0,
* line 16 ni = q1 xor q0, line 17 nq = q1
.func bt(c, w) {floor(c/w) - 2*floor(c/(2*w))}
.func ln(c, j) {j < 16 ? abs((j < c - 16*floor(c/16) ? 1 : 0) - bt(c, 16)) : (j < 17 ? abs(bt(c, 32) - bt(c, 16)) : bt(c, 32))}
* step count seen by a line of delay d at time t (step m happens at u = m)
.func uu(t, d) {(t - t1 - d)/ts + 1}
* line level: the previous code's line, ramping linearly over tr to the new code's
.func lv(t, d, j) {vdd*(ln(cde(mcl(floor(uu(t,d)) - 1)), j) + (ln(cde(mcl(floor(uu(t,d)))), j) - ln(cde(mcl(floor(uu(t,d)) - 1)), j))*min(1, max(0, (uu(t,d) - floor(uu(t,d)))*ts/tr)))}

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
* the 18 code lines, each with its own delay
Bt0 pt0 0 v={lv(time, 0, 0)}
Bt1 pt1 0 v={lv(time, 1*skew/20, 1)}
Bt2 pt2 0 v={lv(time, 2*skew/20, 2)}
Bt3 pt3 0 v={lv(time, 3*skew/20, 3)}
Bt4 pt4 0 v={lv(time, 4*skew/20, 4)}
Bt5 pt5 0 v={lv(time, 5*skew/20, 5)}
Bt6 pt6 0 v={lv(time, 6*skew/20, 6)}
Bt7 pt7 0 v={lv(time, 7*skew/20, 7)}
Bt8 pt8 0 v={lv(time, 8*skew/20, 8)}
Bt9 pt9 0 v={lv(time, 9*skew/20, 9)}
Bt10 pt10 0 v={lv(time, 10*skew/20, 10)}
Bt11 pt11 0 v={lv(time, 11*skew/20, 11)}
Bt12 pt12 0 v={lv(time, 12*skew/20, 12)}
Bt13 pt13 0 v={lv(time, 13*skew/20, 13)}
Bt14 pt14 0 v={lv(time, 14*skew/20, 14)}
Bt15 pt15 0 v={lv(time, 15*skew/20, 15)}
Bni pni 0 v={lv(time, dni, 16)}
Bnq pnq 0 v={lv(time, dnq, 17)}
Xclk ip in qp qn pt0 pt1 pt2 pt3 pt4 pt5 pt6 pt7 pt8 pt9 pt10 pt11 pt12 pt13 pt14 pt15 pni pnq vbn ck ckb ck4 ck2
+ vdd vss clkgen
* loads as in bench/clkgen.sp: samplers and retiming latches on ck and ckb, demultiplexers on ck4, ck2
Cl1 ck vss {8f*cscale}
Cl2 ckb vss {10f*cscale}
Cl3 ck4 vss {5f*cscale}
Cl4 ck2 vss {5f*cscale}
.save v(ck) v(ckb) v(ck4) v(ck2) v(vdd) v(xclk.piop) v(xclk.pion) v(pt0) v(pt1) v(pt2) v(pt3) v(pt4) v(pt5)
+ v(pt6) v(pt7) v(pt8) v(pt9) v(pt10) v(pt11) v(pt12) v(pt13) v(pt14) v(pt15) v(pni) v(pnq)

* the deck's timing, for the control lines and the post-processor
.csparam tper={tper} ts={ts} t1={t1} tskip={tskip} tstop={tstop} nstep={nstep}

* the operating point, as the lane bench finds it (bench/benchlib.py, supplies()): 100 Mohm shunts for the
* dynamic nodes and the clock nets held for it only, released at t = 0 (no uic: with uic the bias cell's
* loop starts from zero and takes tens of ns to bias the PI, so the clocks were missing)
.option rshunt=1e8
.ic v(ck)=0 v(ckb)={vdd} v(ck4)=0 v(ck2)=0 v(xclk.ck4b)={vdd} v(xclk.ck2b)={vdd}

.control
set num_threads=1
shell rm -f pi_step_wave.txt pi_step_par.txt
tran 1p $&tstop 0 1p
* the post-processor checks that the run reached tstop (ASAP7 can stop short with exit code 0)
let tend = time[length(time) - 1]
let vddv = v(vdd)[10]
echo "tper $&tper" > pi_step_par.txt
echo "ts $&ts" >> pi_step_par.txt
echo "t1 $&t1" >> pi_step_par.txt
echo "tskip $&tskip" >> pi_step_par.txt
echo "tstop $&tstop" >> pi_step_par.txt
echo "nstep $&nstep" >> pi_step_par.txt
echo "tend $&tend" >> pi_step_par.txt
echo "vdd $&vddv" >> pi_step_par.txt
set wr_singlescale
set wr_vecnames
option numdgt=7
* the code the PI sees (fractional while lines ramp), read back as the model does (q1 = nq, q0 = ni xor nq,
* k = the lines that differ from q0), for the post-processor's check of the sequence
let q1 = v(pnq)/vddv
let q0 = abs(v(pni)/vddv - q1)
let kk = abs(v(pt0)/vddv - q0) + abs(v(pt1)/vddv - q0) + abs(v(pt2)/vddv - q0) + abs(v(pt3)/vddv - q0)
let kk = kk + abs(v(pt4)/vddv - q0) + abs(v(pt5)/vddv - q0) + abs(v(pt6)/vddv - q0) + abs(v(pt7)/vddv - q0)
let kk = kk + abs(v(pt8)/vddv - q0) + abs(v(pt9)/vddv - q0) + abs(v(pt10)/vddv - q0) + abs(v(pt11)/vddv - q0)
let kk = kk + abs(v(pt12)/vddv - q0) + abs(v(pt13)/vddv - q0) + abs(v(pt14)/vddv - q0) + abs(v(pt15)/vddv - q0)
let code = 32*q1 + 16*q0 + kk
wrdata pi_step_wave.txt v(ck) v(ckb) v(ck4) v(ck2) v(xclk.piop) v(xclk.pion) code
let tend_ns = tend*1e9
echo "pi_step_sim_end_ns = $&tend_ns"
* the run's elapsed time (its wall time for bench/cpu_report.py)
rusage all
.endc
* the run's CPU time, as the kernel counts it (bench/ngspice_cpu.sp says why), last
.include bench/ngspice_cpu.sp
.end
