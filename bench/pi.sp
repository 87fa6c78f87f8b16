* bench/pi.sp - pi + c2mos: ck phase over all 64 PI codes (post-processor: bench/pi_post.py)
* Signoff prepends the corner header (models, .temp, .param vdd rscale cscale wire) and the leaf cells
* pi and c2mos; this deck holds neither. Standalone: put a header and build/cells/{pi,c2mos}.spice
* after this title line.
*
* Bench clocks: bench/clocks.sp, included below (sines at 8 GHz; I = ip/in, Q = qp/qn lagging I by 90 deg;
* ip rises through its common mode at t = n x 125 ps). The windows below and bench/pi_post.py take the
* 125 ps period of that 8 GHz as written.
* Codes step 0, 1, ... 63 and back to 0, one every 0.375 ns (3 clock periods) after 0.75 ns at code 0; all
* six lines switch together (10 ps edges), as from one register. In each window the first ck rise at least
* 125 ps after the code change, the fall and the ckb rise after it are written to pi_raw.txt;
* bench/pi_post.py prints the figures and the delay table.

.param tper=125p win=0.375n t0=0.75n tr=10p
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
* the bench quadrature clocks (ip, in, qp, qn), written once
.include bench/clocks.sp
Vs0 s0 0 pulse(0 {vdd} {t0+1*win-tr/2} {tr} {tr} {1*win-tr} {2*win})
Vs1 s1 0 pulse(0 {vdd} {t0+2*win-tr/2} {tr} {tr} {2*win-tr} {4*win})
Vs2 s2 0 pulse(0 {vdd} {t0+4*win-tr/2} {tr} {tr} {4*win-tr} {8*win})
Vs3 s3 0 pulse(0 {vdd} {t0+8*win-tr/2} {tr} {tr} {8*win-tr} {16*win})
Vs4 s4 0 pulse(0 {vdd} {t0+16*win-tr/2} {tr} {tr} {16*win-tr} {32*win})
Vs5 s5 0 pulse(0 {vdd} {t0+32*win-tr/2} {tr} {tr} {32*win-tr} {64*win})
Xpi ip in qp qn s0 s1 s2 s3 s4 s5 piop pion vbn vdd vss pi
Xc2 piop pion ck ckb vdd vss c2mos
* wire between pi and c2mos
Cw1 piop vss {0.15f*wire}
Cw2 pion vss {0.15f*wire}
* sampler clock inputs, retiming latches and the first divider: about 10 fF on each
Cl1 ck vss {10f*cscale}
Cl2 ckb vss {10f*cscale}
.save v(ck) v(ckb) v(piop) v(pion) v(vdd) v(ip) v(in)

.control
set num_threads=1
tran 1p 25.2n 0 1p
let vh = 0.5*v(vdd)[10]
let v20 = 0.2*v(vdd)[10]
let v80 = 0.8*v(vdd)[10]
let pid = v(piop) - v(pion)
let k = 0
shell rm -f pi_raw.txt
while k lt 65
  let ta = 0.75e-9 + k*0.375e-9 + 0.125e-9
  let tb = ta + 0.25e-9
  meas tran mtr when v(ck)=$&vh rise=1 from=$&ta
  meas tran mtf when v(ck)=$&vh fall=1 from=$&mtr
  meas tran mtb when v(ckb)=$&vh rise=1 from=$&mtr
  let tx = mtr - 25e-12
  meas tran m20 when v(ck)=$&v20 rise=1 from=$&tx
  meas tran m80 when v(ck)=$&v80 rise=1 from=$&m20
  let tx = mtf - 25e-12
  meas tran f80 when v(ck)=$&v80 fall=1 from=$&tx
  meas tran f20 when v(ck)=$&v20 fall=1 from=$&f80
  meas tran pmax max pid from=$&ta to=$&tb
  meas tran pmin min pid from=$&ta to=$&tb
  * times in ps from ta (a whole number of clock periods after t = 0), so six digits are 0.001 ps
  let r1 = (mtr - ta)*1e12
  let r2 = (mtf - ta)*1e12
  let r3 = (mtb - ta)*1e12
  let r4 = (m20 - ta)*1e12
  let r5 = (m80 - ta)*1e12
  let r6 = (f80 - ta)*1e12
  let r7 = (f20 - ta)*1e12
  echo "$&k $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7 $&pmax $&pmin" >> pi_raw.txt
  let k = k + 1
end
echo "pi_bench_done = 1"
* the run's elapsed time (its wall time for bench/cpu_report.py)
rusage all
.endc
* the run's CPU time, as the kernel counts it (bench/ngspice_cpu.sp says why), last
.include bench/ngspice_cpu.sp
.end
