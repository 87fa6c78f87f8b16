* clkgen: the clock path (hand-written level, eurus-span): two ckrx (I, Q) -> pi -> cml_lim -> c2mos -> ck, ckb
* (8 GHz, 0/180 deg); tspc_div2 on ck -> ck4 (4 GHz, its q); tspc_div2 on ck4 -> ck2 (2 GHz, its q).
* cml_lim is three AC-coupled CML stages (the gain budget of design review R7-4), so the PI's own output
* (0.14-0.24 Vppd over the corners) reaches c2mos fully switched (0.40-0.42 Vppd).
*
* Bench clocks that ip/in/qp/qn expect: the four quadrature sines of bench/clocks.sp, each behind 50 ohm,
* the one place their level, amplitude and frequency are written, with the reasons for them (every bench
* deck and the lane bench include it). I = ip/in at 0 deg, Q = qp/qn lagging I by 90 deg (a quarter period
* later). Each ckrx terminates its pair in 50 ohm a side and AC-couples it onto its own common mode, so the
* sources' DC level sets nothing on die.
*
* PI code to phase (rtl/pi_lines.sv): code c = 0..63 arrives as its 18 lines, pt0..pt15 (the
* thermometer t_j = (j < c[3:0]) xor c[4]) and pni = c[5] xor c[4], pnq = c[5], static CMOS levels from the
* logic's one register bank. A higher code gives a LATER ck edge, 5.625 deg (1.953 ps) a step; code 16 is
* the Q phase, code 32 the 180 deg edge (ckb at code 0), and 63 -> 0 is one step later again (the ring
* closes). The delay from the bench I clock's rising zero crossing (ip_s rising through its DC level) to
* ck's rising 50 % crossing, for every code, is written by bench/pi_post.py as pi_delay.csv.
*
* While a code changes: the PI's tail currents follow the lines through RC filters (their time constant in
* cells/pi.sch), so any change moves the phase over one to four clock periods, and lines skewed by up to
* 25 ps move a tail by at most a tenth of its change (bench/pi_step.sp: one-step changes across the four
* wraps and 16-code jumps up, the polarity lines 25 ps after the thermometer).
*
* Simulation note: at DC the self-biased c2mos holds ck at mid-rail, where the TSPC dividers have no
* stable operating point; a transient with this block should hold the clock nets for the operating point
* (as bench/clkgen.sp does with .ic) or start with uic.
.subckt clkgen ip in qp qn pt0 pt1 pt2 pt3 pt4 pt5 pt6 pt7 pt8 pt9 pt10 pt11 pt12 pt13 pt14 pt15 pni pnq vbn
+ ck ckb ck4 ck2 vdd vss
Xri ip in cip cin vbn vdd vss ckrx
Xrq qp qn cqp cqn vbn vdd vss ckrx
Xpi cip cin cqp cqn pt0 pt1 pt2 pt3 pt4 pt5 pt6 pt7 pt8 pt9 pt10 pt11 pt12 pt13 pt14 pt15 pni pnq piop pion vbn
+ vdd vss pi
Xlim piop pion limp limn vbn vdd vss cml_lim
Xc2 limp limn ck ckb vdd vss c2mos
Xd4 ck ck4 ck4b vdd vss tspc_div2
Xd2 ck4 ck2 ck2b vdd vss tspc_div2
* wire loads on every net between the leaves
Cwcip cip vss {0.15f*wire}
Cwcin cin vss {0.15f*wire}
Cwcqp cqp vss {0.15f*wire}
Cwcqn cqn vss {0.15f*wire}
Cwpop piop vss {0.15f*wire}
Cwpon pion vss {0.15f*wire}
Cwlp limp vss {0.15f*wire}
Cwln limn vss {0.15f*wire}
Cwck ck vss {0.15f*wire}
Cwckb ckb vss {0.15f*wire}
Cwck4 ck4 vss {0.15f*wire}
Cwck4b ck4b vss {0.15f*wire}
Cwck2 ck2 vss {0.15f*wire}
Cwck2b ck2b vss {0.15f*wire}
.ends clkgen
