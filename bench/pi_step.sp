* bench/pi_step.sp - clkgen while its PI code steps across the four quadrant wraps, both ways, with skewed
* code lines (second review of the plan, case 3: can a code step glitch ck and so the dividers that clock seq
* and regs?). Second review of the plan R3-5 (CI within 200 CPU-minutes): only the wraps and two codes each
* way around them are stepped, not every code (that version cost 682 CPU-s at tt).
* Signoff prepends the corner header and the leaf cells (pi, c2mos, tspc_div2); this deck holds neither.
* Post-processor: bench/pi_step_post.py (reads pi_step_wave.txt and pi_step_par.txt from the run folder).
*
* Bench clocks: bench/clocks.sp, included below; tper is its period (125 ps at 8 GHz). clkgen loads as in
* bench/clkgen.sp. It starts from the operating point with the clock nets held, as bench/clkgen.sp does;
* nothing before tskip = 3 ns is measured.
*
* Code sequence: 47 events, one every ts = tper x 95/24 (494.8 ps, tper/24 short of four clock periods), the
* first at t1 = tper x (22 + 7/30) (2.779 ns), code 13 before it. Four regions of 12 events, one a wrap:
*   13 13 14 15 16 17 18 17 16 15 14 13 | 29 29 30 31 32 33 34 33 32 31 30 29 |
*   45 45 46 47 48 49 50 49 48 47 46 45 | 61 61 62 63 0 1 2 1 0 63 62 61
* In each region the code holds one event, then steps one at a time up across the wrap (15->16, 31->32,
* 47->48, 63->0) and two codes on, then down across it (16->15, 32->31, 48->47, 0->63) and two codes on.
* Between regions ('|') the code jumps 16 up (13->29, 29->45, 45->61), with the same line skews, and holds
* for one event. The sequencer never jumps: a jump moves the PI a quarter period at once, and at tt it
* shortened a ck pulse to 55.3 ps (a run without the hold and this exclusion). So each jump window, from
* the jump to half an event before the next step, is left out of the figures' pulses and period changes,
* and its shortest pulse is printed apart as a diagnostic; the dividers are counted over the whole run.
* The first code change (13->14) is at 3.274 ns, after tskip.
* Against the ck edge (which moves one PI step, tper/64, a code) each direction's four wraps fall a quarter
* period apart along the clock phase; the down wraps meet the same phases as in the every-code version of
* this bench (16->15 and 48->47 gave its shortest pulses), the up wraps 22 ps later than there.
*
* Code-line skew: each line pi0..pi5 is a register output clocked by ck2g with its own load, so each has
* its own fixed delay after the step instant (10 ps 0-100 % edges):
*   pi5 0 ps, pi0 3 ps, pi1 6 ps, pi2 9 ps, pi3 12 ps, pi4 15 ps   (15 ps spread)
* This order is the hard one: at 31->32 (011111 -> 100000) the PI sees 111111 (code 63, half a period
* away) first, then 62, 60, 56, 48 for 15 ps; at 63->0 it sees 31 first; going down, 32->31 sees 0 first
* and 0->63 sees 32 first; at 15->16 it sees 14, 12, 8, 0 (a quarter period away) before 16.
*
* Figures (printed by the post-processor, over t >= tskip):
*   ck_min_pulse_ps      shortest high or low pulse of ck or of ckb (50 % crossings), the jump windows
*                        left out
*   div_count_errors     ck4 must toggle exactly once for each ck rise and ck2 once for each ck4 rise:
*                        the sum over the dividers' toggle intervals of |rises in the interval - 1|
*   pi_step_max_jump_ps  largest change of the ck rise time from one clock period to the next, less the
*                        ideal one step (tper/64, 1.953 ps; 0 when no period changes by more than one step),
*                        over the periods outside the jump windows
* Acceptance bound for ck_min_pulse_ps: 57 ps. The nominal half period is 62.5 ps; the duty budget
* (50 +- 1.2 %) takes 1.5 ps, and a pulse that spans a code step may lose up to two PI steps (3.9 ps:
* one step, plus one for a step the PI spreads unevenly over its settling edges); anything shorter is a
* runt from the decode, not an interpolation step. div_count_errors must be 0. pi_step_max_jump_ps
* should stay within one step (<= 1.95 ps, the INL/DNL scale of the PI).
.include netlist/clkgen.sp

* the bench quadrature clocks (ip, in, qp, qn) and their frequency clk_freq, written once
.include bench/clocks.sp

.param tper={1/clk_freq} ts={tper*95/24} t1={tper*(22 + 7/30)} tr=10p tskip=3n tstop=26.25n nstep=47
* code-line delays (see above)
.param d0=3p d1=6p d2=9p d3=12p d4=15p d5=0p
* code after event m (m = 0 before the first event, m = 1 ... 47): region floor(m/12) starts at
* 13 + 16 x region; with j = m mod 12 the code is the region's start for j = 0 (the jump) and 1 (the hold),
* counts up five codes (j = 2..6), then down five (j = 7..11)
.func cr(m) {13 + 16*floor(m/12) + ((m - 12*floor(m/12)) <= 1 ? 0 : ((m - 12*floor(m/12)) <= 6 ? (m - 12*floor(m/12)) - 1 : 11 - (m - 12*floor(m/12))))}
.func cde(m) {cr(m) - 64*floor(cr(m)/64)}
.func mcl(x) {max(0, min(nstep, x))}
* bit of weight w (1, 2, 4 ... 32) of code c
.func bt(c, w) {floor(c/w) - 2*floor(c/(2*w))}
* step count seen by a line of delay d at time t (step m happens at u = m)
.func uu(t, d) {(t - t1 - d)/ts + 1}
* line level: the previous code's bit, ramping linearly over tr to the new code's bit
.func lv(t, d, w) {vdd*(bt(cde(mcl(floor(uu(t,d)) - 1)), w) + (bt(cde(mcl(floor(uu(t,d)))), w) - bt(cde(mcl(floor(uu(t,d)) - 1)), w))*min(1, max(0, (uu(t,d) - floor(uu(t,d)))*ts/tr)))}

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
* the six code lines, each with its own delay
Bp0 pi0 0 v={lv(time, d0, 1)}
Bp1 pi1 0 v={lv(time, d1, 2)}
Bp2 pi2 0 v={lv(time, d2, 4)}
Bp3 pi3 0 v={lv(time, d3, 8)}
Bp4 pi4 0 v={lv(time, d4, 16)}
Bp5 pi5 0 v={lv(time, d5, 32)}
Xclk ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 vbn ck ckb ck4 ck2 vdd vss clkgen
* loads as in bench/clkgen.sp: samplers and retiming latches on ck and ckb, demultiplexers on ck4, ck2
Cl1 ck vss {8f*cscale}
Cl2 ckb vss {10f*cscale}
Cl3 ck4 vss {5f*cscale}
Cl4 ck2 vss {5f*cscale}
.save v(ck) v(ckb) v(ck4) v(ck2) v(vdd) v(xclk.piop) v(xclk.pion) v(pi0) v(pi1) v(pi2) v(pi3) v(pi4) v(pi5)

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
* the code the PI sees (fractional while lines ramp), for the post-processor's check of the sequence
let code = (v(pi0) + 2*v(pi1) + 4*v(pi2) + 8*v(pi3) + 16*v(pi4) + 32*v(pi5))/vddv
wrdata pi_step_wave.txt v(ck) v(ckb) v(ck4) v(ck2) v(xclk.piop) v(xclk.pion) code
let tend_ns = tend*1e9
echo "pi_step_sim_end_ns = $&tend_ns"
* the run's elapsed time (its wall time for bench/cpu_report.py)
rusage all
.endc
* the run's CPU time, as the kernel counts it (bench/ngspice_cpu.sp says why), last
.include bench/ngspice_cpu.sp
.end
