* bench/clocks.sp - the bench quadrature clocks, written once (architecture, "The bench world": four phases
* from ideal sources). Every deck that drives ip/in/qp/qn includes this file (bench/pi.sp,
* bench/pi_step.sp, bench/clkgen.sp), and the lane bench's deck text does too (model/run.py);
* bench/benchlib.py reads the three .param values below from this file (bench_clocks(): the lane's clock
* frequency FCLK and bit time UI come from clk_freq), so each stays a plain number on a .param line of
* its own.
*
*   clk_vcm   common mode, V: 0.55, not 0.45 (the PI's NMOS pairs, steering switches and tails need it
*             for headroom at 0.665 V)
*   clk_amp   amplitude of each single-ended sine, V: 0.08 (0.16 V single-ended peak to peak, 0.32 Vppd);
*             a smaller swing keeps the PI's pairs short of full switching, so the PI output stays near
*             a sine and the phase follows the sine weights (0.5 Vppd squares the output and bends the
*             phase law toward the axes)
*   clk_freq  frequency, Hz: 8 GHz, the half-rate clock of 16 Gb/s (the 20 Gb/s stretch needs 10 GHz)
*
* Phases: I = ip/in at 0 deg (ip rises through clk_vcm at t = n / clk_freq), Q = qp/qn lagging I by
* 90 deg (a quarter period later); in and qn are ip and qp inverted about clk_vcm.
.param clk_vcm=0.55
.param clk_amp=0.08
.param clk_freq=8g
Vip ip 0 sin({clk_vcm} {clk_amp} {clk_freq} 0 0 0)
Vin in 0 sin({clk_vcm} {-clk_amp} {clk_freq} 0 0 0)
Vqp qp 0 sin({clk_vcm} {clk_amp} {clk_freq} 0 0 -90)
Vqn qn 0 sin({clk_vcm} {-clk_amp} {clk_freq} 0 0 -90)
