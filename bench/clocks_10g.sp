* bench/clocks_10g.sp - the bench quadrature clocks of the 20 Gb/s stretch (architecture, "The bench
* world": four phases at 10 GHz for the 20 Gb/s stretch), the same sources as bench/clocks.sp; only
* clk_freq differs. bench/benchlib.py picks this file when EURUS_RATE=20g
* (model/run.py sets it for the bench lane20) and fails unless clk_vcm and clk_amp here equal those of
* bench/clocks.sp, where the levels and their reasons are written; each stays a plain number on a
* .param line of its own.
*
*   clk_freq  frequency, Hz: 10 GHz, the half-rate clock of 20 Gb/s
*
* Phases and sources as bench/clocks.sp: each an ideal sine on its own source node behind 50 ohm to the lane
* pin; I = ip/in at 0 deg, Q = qp/qn lagging I by 90 deg; in and qn inverted.
.param clk_vcm=0.35
.param clk_amp=0.09
.param clk_freq=10g
Vip ip_s 0 sin({clk_vcm} {clk_amp} {clk_freq} 0 0 0)
Vin in_s 0 sin({clk_vcm} {-clk_amp} {clk_freq} 0 0 0)
Vqp qp_s 0 sin({clk_vcm} {clk_amp} {clk_freq} 0 0 -90)
Vqn qn_s 0 sin({clk_vcm} {-clk_amp} {clk_freq} 0 0 -90)
Rsip ip_s ip 50
Rsin in_s in 50
Rsqp qp_s qp 50
Rsqn qn_s qn 50
