* bench/clocks_10g.sp - the bench quadrature clocks of the 20 Gb/s stretch (architecture, "The bench
* world": four phases at 10 GHz for the 20 Gb/s stretch), the same sources as bench/clocks.sp; only
* clk_freq differs. bench/benchlib.py picks this file when EURUS_RATE=20g
* (model/run.py sets it for the bench lane20) and fails unless clk_vcm and clk_amp here equal those of
* bench/clocks.sp, where the levels and their reasons are written; each stays a plain number on a
* .param line of its own.
*
*   clk_freq  frequency, Hz: 10 GHz, the half-rate clock of 20 Gb/s
*
* Phases as bench/clocks.sp: I = ip/in at 0 deg, Q = qp/qn lagging I by 90 deg; in and qn inverted.
.param clk_vcm=0.55
.param clk_amp=0.08
.param clk_freq=10g
Vip ip 0 sin({clk_vcm} {clk_amp} {clk_freq} 0 0 0)
Vin in 0 sin({clk_vcm} {-clk_amp} {clk_freq} 0 0 0)
Vqp qp 0 sin({clk_vcm} {clk_amp} {clk_freq} 0 0 -90)
Vqn qn 0 sin({clk_vcm} {-clk_amp} {clk_freq} 0 0 -90)
