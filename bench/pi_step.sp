* bench/pi_step.sp - clkgen while its PI code steps through every code both ways, with skewed code lines
* (issue 4, case 3: can a code step glitch ck and so the dividers that clock seq and regs?)
* Signoff prepends the corner header and the leaf cells (pi, c2mos, tspc_div2); this deck holds neither.
* Post-processor: bench/pi_step_post.py (reads pi_step_wave.txt and pi_step_par.txt from the run folder).
*
* Bench clocks as stated in netlist/clkgen.sp: 8 GHz sines, 0.55 V CM, 0.16 V single-ended p-p, Q lags I
* by 90 deg. clkgen loads as in bench/clkgen.sp. Start with uic (the self-biased c2mos has no DC point
* the TSPC dividers can start from); nothing before tskip = 3 ns is measured.
*
* Code sequence, one step every ts = 496.09375 ps (3.96875 clock periods): 0 (until the first step at
* t1 = 3.3 ns), 1, 2, ... 63, 0 (the wrap), 63, 62, ... 1, 0, 63: 129 steps, last at 66.8 ns, end 67.5 ns.
* Since ts is 3.906 ps short of four periods, the step instants walk across the 8 GHz phase: against the
* ck edge (which moves one PI step, 1.953 ps, a code) they fall 31.25 ps further along at each quadrant
* wrap (15->16, 31->32, 47->48, 63->0 up; 0->63, 48->47, 32->31, 16->15 down), so the wraps meet four
* phases of the clock a quarter period apart in each direction.
*
* Code-line skew: each line pi0..pi5 is a register output clocked by ck2g with its own load, so each has
* its own fixed delay after the step instant (10 ps 0-100 % edges):
*   pi5 0 ps, pi0 3 ps, pi1 6 ps, pi2 9 ps, pi3 12 ps, pi4 15 ps   (15 ps spread)
* This order is the hard one: at 31->32 (011111 -> 100000) the PI sees 111111 (code 63, half a period
* away) first, then 62, 60, 56, 48 for 15 ps; at 63->0 it sees 31 first; going down, 32->31 sees 0 first
* and 0->63 sees 32 first; at 15->16 it sees 14, 12, 8, 0 (a quarter period away) before 16.
*
* Figures (printed by the post-processor, over t >= tskip):
*   ck_min_pulse_ps      shortest high or low pulse of ck or of ckb (50 % crossings)
*   div_count_errors     ck4 must toggle exactly once for each ck rise and ck2 once for each ck4 rise:
*                        the sum over the dividers' toggle intervals of |rises in the interval - 1|
*   pi_step_max_jump_ps  largest change of the ck rise time from one 8 GHz period to the next, less the
*                        ideal one step of 1.953 ps (0 when no period changes by more than one step)
* Acceptance bound for ck_min_pulse_ps: 57 ps. The nominal half period is 62.5 ps; the duty budget
* (50 +- 1.2 %) takes 1.5 ps, and a pulse that spans a code step may lose up to two PI steps (3.9 ps:
* one step, plus one for a step the PI spreads unevenly over its settling edges); anything shorter is a
* runt from the decode, not an interpolation step. div_count_errors must be 0. pi_step_max_jump_ps
* should stay within one step (<= 1.95 ps, the INL/DNL scale of the PI).
.include netlist/clkgen.sp

.param tper=125p ts=496.09375p t1=3.3n tr=10p tskip=3n tstop=67.5n nstep=129
* code-line delays (see above)
.param d0=3p d1=6p d2=9p d3=12p d4=15p d5=0p
* code at step m (m = 0 before the first step, m = 1 ... 129): m up to 64 counts 0..63 then 0; beyond
* 64 it counts down 63 ... 0, 63
.func cde(m) {m <= 64 ? m - 64*floor(m/64) : 128 - m - 64*floor((128 - m)/64)}
.func mcl(x) {max(0, min(nstep, x))}
* bit of weight w (1, 2, 4 ... 32) of code c
.func bt(c, w) {floor(c/w) - 2*floor(c/(2*w))}
* step count seen by a line of delay d at time t (step m happens at u = m)
.func uu(t, d) {(t - t1 - d)/ts + 1}
* line level: the previous code's bit, ramping linearly over tr to the new code's bit
.func lv(t, d, w) {vdd*(bt(cde(mcl(floor(uu(t,d)) - 1)), w) + (bt(cde(mcl(floor(uu(t,d)))), w) - bt(cde(mcl(floor(uu(t,d)) - 1)), w))*min(1, max(0, (uu(t,d) - floor(uu(t,d)))*ts/tr)))}

Vdd vdd 0 {vdd}
Vss vss 0 0
* the PI tail bias as the bias cell gives it (10 uA a fin)
Iref vdd vbn 100u
Nbias vbn vbn vss vss nmos_lvt l=20n nfin=10
Vip ip 0 sin(0.55 0.08 8g 0 0 0)
Vin in 0 sin(0.55 -0.08 8g 0 0 0)
Vqp qp 0 sin(0.55 0.08 8g 0 0 -90)
Vqn qn 0 sin(0.55 -0.08 8g 0 0 -90)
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

.control
set num_threads=1
shell rm -f pi_step_wave.txt pi_step_par.txt
tran 1p 67.5n 0 1p uic
* the post-processor checks that the run reached tstop (ASAP7 can stop short with exit code 0);
* the lines below repeat tper, ts, t1, tskip, tstop and nstep of the .param line: change them together
let tend = time[length(time) - 1]
let vddv = v(vdd)[10]
echo "tper 125e-12" > pi_step_par.txt
echo "ts 496.09375e-12" >> pi_step_par.txt
echo "t1 3.3e-9" >> pi_step_par.txt
echo "tskip 3e-9" >> pi_step_par.txt
echo "tstop 67.5e-9" >> pi_step_par.txt
echo "nstep 129" >> pi_step_par.txt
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
.endc
.end
