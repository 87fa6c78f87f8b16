* eurus-span bench/slice.sp: the slice alone (2 samplers, retiming, 2 x demux14, ck2g) with PRBS7 at 16 Gb/s
*
* A plain ngspice deck: signoff prepends the corner header (models, .temp, .param vdd rscale cscale wire)
* and the leaf subcircuits (sampler, tspc_div2, demux14). Designing standalone: cat a header, the three
* build/cells/*.spice netlists and this file, and run it from the repo root (see .include below).
* It writes slice_wave.txt (wrdata); bench/slice_check.py reads it and prints slice_errors, slice_bits,
* d_to_ck2g_min_ps, d_to_ck2g_max_ps, demux_setup_ps, demux_hold_ps. This deck prints the powers.
*
* Stimulus: ck/ckb ideal full-swing 8 GHz, 10 ps edges, 50 % crossing of the first ck rise at 100 ps.
* Sampling instants are every ck edge, 100 ps + m x 62.5 ps (m even: 0 deg sampler, m odd: 180 deg).
* Data: PRBS7 (x^7 + x^6 + 1, seed 1111111; bit m is the register's last stage before the m-th shift),
* 180 bits, one UI = 62.5 ps, each data transition centred mid-way between two sampling instants
* (at 100 ps + (m - 0.5) x 62.5 ps), 15 ps linear edges, 0.3 Vppd differential around vdd - 0.22 V
* (la_out's output common mode).
* ck4 and ck2 come from two tspc_div2 in the deck, as clkgen makes them (on their own supply vddv,
* to report the dividers' power apart).

.include netlist/slice.sp

vdd  vdd  0 {vdd}
vddv vddv 0 {vdd}
vss  vss  0 0

vck  ck  0 pulse(0 {vdd} 95p 10p 10p 52.5p 125p)
vckb ckb 0 pulse({vdd} 0 95p 10p 10p 52.5p 125p)

Xdv1 ck  ck4 ck4b vddv vss tspc_div2
Xdv2 ck4 ck2 ck2b vddv vss tspc_div2

* PRBS7 as +-1 (the bit list is at the end of this block)
vdat dat 0 pwl(
+ 0p 1 498.75p 1 513.75p -1 873.75p -1 888.75p 1 936.25p 1 951.25p -1 1248.75p -1 1263.75p 1
+ 1373.75p 1 1388.75p -1 1623.75p -1 1638.75p 1 1686.25p 1 1701.25p -1 1748.75p -1 1763.75p 1
+ 1811.25p 1 1826.25p -1 1998.75p -1 2013.75p 1 2248.75p 1 2263.75p -1 2373.75p -1 2388.75p 1
+ 2436.25p 1 2451.25p -1 2623.75p -1 2638.75p 1 2686.25p 1 2701.25p -1 2748.75p -1 2763.75p 1
+ 2873.75p 1 2888.75p -1 2998.75p -1 3013.75p 1 3186.25p 1 3201.25p -1 3248.75p -1 3263.75p 1
+ 3311.25p 1 3326.25p -1 3373.75p -1 3388.75p 1 3436.25p 1 3451.25p -1 3561.25p -1 3576.25p 1
+ 3873.75p 1 3888.75p -1 3936.25p -1 3951.25p 1 3998.75p 1 4013.75p -1 4248.75p -1 4263.75p 1
+ 4436.25p 1 4451.25p -1 4623.75p -1 4638.75p 1 4686.25p 1 4701.25p -1 4811.25p -1 4826.25p 1
+ 4873.75p 1 4888.75p -1 4998.75p -1 5013.75p 1 5123.75p 1 5138.75p -1 5186.25p -1 5201.25p 1
+ 5311.25p 1 5326.25p -1 5373.75p -1 5388.75p 1 5436.25p 1 5451.25p -1 5498.75p -1 5513.75p 1
+ 5623.75p 1 5638.75p -1 5686.25p -1 5701.25p 1 5936.25p 1 5951.25p -1 5998.75p -1 6013.75p 1
+ 6123.75p 1 6138.75p -1 6311.25p -1 6326.25p 1 6436.25p 1 6451.25p -1 6498.75p -1 6513.75p 1
+ 6561.25p 1 6576.25p -1 6686.25p -1 6701.25p 1 6748.75p 1 6763.75p -1 6811.25p -1 6826.25p 1
+ 6998.75p 1 7013.75p -1 7061.25p -1 7076.25p 1 7248.75p 1 7263.75p -1 7373.75p -1 7388.75p 1
+ 7498.75p 1 7513.75p -1 7623.75p -1 7638.75p 1 7686.25p 1 7701.25p -1 7748.75p -1 7763.75p 1
+ 7811.25p 1 7826.25p -1 7873.75p -1 7888.75p 1 7936.25p 1 7951.25p -1 7998.75p -1 8013.75p 1
+ 8436.25p 1 8451.25p -1 8811.25p -1 8826.25p 1 8873.75p 1 8888.75p -1 9186.25p -1 9201.25p 1
+ 9311.25p 1 9326.25p -1 9561.25p -1 9576.25p 1 9623.75p 1 9638.75p -1 9686.25p -1 9701.25p 1
+ 9748.75p 1 9763.75p -1 9936.25p -1 9951.25p 1 10186.2p 1 10201.2p -1 10311.2p -1 10326.2p 1
+ 10373.8p 1 10388.8p -1 10561.2p -1 10576.2p 1 10623.8p 1 10638.8p -1 10686.2p -1 10701.2p 1
+ 10811.2p 1 10826.2p -1 10936.2p -1 10951.2p 1 11123.8p 1 11138.8p -1 11186.2p -1 11201.2p 1
+ 11248.8p 1 11263.8p -1
+ )
* bits sent (m = 0, 1, ...): 111111100000010000011000010100011110010001011001110101001111101000011100010010011011010110111101100011010010111011100110010101011111110000001000001100001010001111001000101100111010
Binp inp 0 V = vdd - 0.22 + 0.075*v(dat)
Binn inn 0 V = vdd - 0.22 - 0.075*v(dat)

Xslice inp inn ck ckb ck4 ck2 d0 d1 d2 d3 d4 d5 d6 d7 ck2g vdd vss slice

* wire caps on the nets between blocks (the slice's ports and the dividers' outputs)
CW1 inp vss {0.15f*wire}
CW2 inn vss {0.15f*wire}
CW3 ck vss {0.15f*wire}
CW4 ckb vss {0.15f*wire}
CW5 ck4 vss {0.15f*wire}
CW6 ck2 vss {0.15f*wire}
CW7 ck4b vss {0.15f*wire}
CW8 ck2b vss {0.15f*wire}
CW9 ck2g vss {0.15f*wire}
CW10 d0 vss {0.15f*wire}
CW11 d1 vss {0.15f*wire}
CW12 d2 vss {0.15f*wire}
CW13 d3 vss {0.15f*wire}
CW14 d4 vss {0.15f*wire}
CW15 d5 vss {0.15f*wire}
CW16 d6 vss {0.15f*wire}
CW17 d7 vss {0.15f*wire}
* loads standing for the capture logic: a flip-flop's D input (about 1 fF) on each d, its clock tree on ck2g
CL0 d0 vss 1f
CL1 d1 vss 1f
CL2 d2 vss 1f
CL3 d3 vss 1f
CL4 d4 vss 1f
CL5 d5 vss 1f
CL6 d6 vss 1f
CL7 d7 vss 1f
CLg ck2g vss 5f

* uic: the operating point of the dynamic (TSPC, C2MOS) nodes is undefined; start from zero and let
* the first 2 ns (not checked) settle the dividers and the pipeline
.tran 0.5p 11.3n 0 1p uic

.control
set wr_singlescale
set wr_vecnames
run
let pslice = -i(vdd)*v(vdd)
let pdiv = -i(vddv)*v(vddv)
meas tran pslice_avg avg pslice from=3n to=11n
meas tran pdiv_avg avg pdiv from=3n to=11n
let slice_power_uw = pslice_avg*1e6
let div_power_uw = pdiv_avg*1e6
print slice_power_uw div_power_uw
wrdata slice_wave.txt v(ck) v(ck4) v(ck2) v(ck2g) v(xslice.r0) v(xslice.r1) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
* the run's elapsed time (its wall time for bench/cpu_report.py)
rusage all
.endc
* the run's CPU time, as the kernel counts it (bench/ngspice_cpu.sp says why), last
.include bench/ngspice_cpu.sp

.end
