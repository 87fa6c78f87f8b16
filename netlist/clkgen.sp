* clkgen: the clock path (hand-written level, eurus-span): pi -> c2mos -> ck, ckb (8 GHz, 0/180 deg);
* tspc_div2 on ck -> ck4 (4 GHz, its q); tspc_div2 on ck4 -> ck2 (2 GHz, its q).
*
* Bench clocks that ip/in/qp/qn expect: the four ideal quadrature sines of bench/clocks.sp, the one place
* their common mode, amplitude and frequency are written, with the reasons for them (every bench deck and
* the lane bench include it). I = ip/in at 0 deg, Q = qp/qn lagging I by 90 deg (a quarter period later).
*
* PI code to phase: code = pi5..pi0 in binary (pi5 the MSB), 0..63. The ck rising edge sits at
* (code + 0.5) x 1.953 ps (5.625 deg) after the I phase plus a fixed path delay: code 0 is half a step
* after the I clock, and a higher code gives a LATER ck edge; code 32 is the 180 deg edge (ckb at code 0),
* and 63 -> 0 is one step later again (the ring closes). The delay from the bench I clock's rising zero
* crossing (ip = in) to ck's rising 50 % crossing, for every code, is written by bench/pi_post.py as
* pi_delay.csv (measured: 32.8 to 156.0 ps at tt, 46.5 to 169.0 ps at ss, 23.7 to 147.2 ps at ff).
*
* While a code changes (issue 4, case 3): the decode is combinational, so a step whose binary lines change
* at different times passes through intermediate codes for as long as the lines are skewed. Inside a
* quadrant a step moves one thermometer unit in steady state; on a carry (3 -> 4, 7 -> 8) several lines flip
* and an intermediate x can flash for the skew. At a quadrant wrap (15 -> 16, 31 -> 32, 47 -> 48, 63 -> 0)
* no unit moves in steady state (x = n xor s4 stays 15 or 0): only the polarity of the phase that carries
* the fixed weight-4 unit flips; a skew between s4 and s3..s0 flashes x to its other end (for 15 -> 16, the
* phase of code 0 or of code 31) for the skew time. Simulated 15 -> 16 at tt (ideal step 1.8 ps here): lines together,
* the ck edges move monotonically to the new phase (first edge 0.27 ps short, settled within 4 edges,
* 0.03 ps); s4 8 ps off the other lines, one edge off by at most 0.7 ps (0.35 step); 20 ps off, one edge off
* by up to 4.2 ps (2.2 steps), then settled as before. The sequencer should drive all six lines from one
* register edge (skew of a few ps), or change codes only where a wrong edge does not matter.
*
* Simulation note: at DC the self-biased c2mos holds ck at mid-rail, where the TSPC dividers have no
* stable operating point; a transient with this block should start with uic (as bench/clkgen.sp does)
* or give the dividers' nodes initial conditions.
.subckt clkgen ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 vbn ck ckb ck4 ck2 vdd vss
Xpi ip in qp qn pi0 pi1 pi2 pi3 pi4 pi5 piop pion vbn vdd vss pi
Xc2 piop pion ck ckb vdd vss c2mos
Xd4 ck ck4 ck4b vdd vss tspc_div2
Xd2 ck4 ck2 ck2b vdd vss tspc_div2
* wire loads on every net between the leaves
Cwpop piop vss {0.15f*wire}
Cwpon pion vss {0.15f*wire}
Cwck ck vss {0.15f*wire}
Cwckb ckb vss {0.15f*wire}
Cwck4 ck4 vss {0.15f*wire}
Cwck4b ck4b vss {0.15f*wire}
Cwck2 ck2 vss {0.15f*wire}
Cwck2b ck2b vss {0.15f*wire}
.ends clkgen
