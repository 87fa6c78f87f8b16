* bench/clocks.sp - the bench quadrature clocks, written once (architecture, "The bench world": four phases
* from sources behind 50 ohm a side, R6-7). Every deck that drives the lane's clock pins ip/in/qp/qn includes
* this file (bench/pi.sp, bench/pi_step.sp, bench/clkgen.sp), and the lane bench's deck text does too
* (model/run.py); bench/benchlib.py reads the three .param values below from this file (bench_clocks(): the
* lane's clock frequency FCLK and bit time UI come from clk_freq), so each stays a plain number on a .param
* line of its own.
*
* Each clock is an ideal sine on its own source node (ip_s in_s qp_s qn_s) behind 50 ohm (Rsip ... Rsqn)
* to the lane pin (ip in qp qn), where ckrx terminates it in 50 ohm a side to a decoupled centre tap and
* AC-couples it onto its own common mode.
*
*   clk_vcm   the sources' DC level, V: 0.35 (mid-rail). ckrx's coupling capacitors block DC and its centre
*             tap is decoupled only, so this level sets no on-die voltage and draws no DC current; mid-rail
*             keeps the pins (0.35 +- 0.045 V) well inside the rails at every corner.
*   clk_amp   the open-circuit amplitude of each source, V: 0.09. Into the 50 ohm termination the pins swing
*             +-0.045 V a side, 0.18 Vppd differential (0.2 Vppd at ff, where R is 20 % low, 0.196 at ss);
*             ckrx's stage (gain near 2) makes about 0.33 Vppd of it at the PI's pairs. The four sources
*             deliver 4 x clk_amp^2 / 200 = 0.162 mW (the lane's energy counts it; at most 0.2 mW allowed).
*   clk_freq  frequency, Hz: 8 GHz, the half-rate clock of 16 Gb/s (the 20 Gb/s stretch needs 10 GHz)
*
* Phases: I = ip/in at 0 deg (ip_s rises through clk_vcm at t = n / clk_freq), Q = qp/qn lagging I by
* 90 deg (a quarter period later); in_s and qn_s are ip_s and qp_s inverted about clk_vcm.
.param clk_vcm=0.35
.param clk_amp=0.09
.param clk_freq=8g
Vip ip_s 0 sin({clk_vcm} {clk_amp} {clk_freq} 0 0 0)
Vin in_s 0 sin({clk_vcm} {-clk_amp} {clk_freq} 0 0 0)
Vqp qp_s 0 sin({clk_vcm} {clk_amp} {clk_freq} 0 0 -90)
Vqn qn_s 0 sin({clk_vcm} {-clk_amp} {clk_freq} 0 0 -90)
Rsip ip_s ip 50
Rsin in_s in 50
Rsqp qp_s qp 50
Rsqn qn_s qn 50
