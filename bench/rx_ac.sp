* rx_ac: return loss at the pad and CTLE boost range, small signal (eurus-span deck bench).
* Signoff prepends the corner header (models, .temp, vdd, rscale, cscale, wire) and the leaf cells'
* subcircuits; the levels above come from netlist/ (repo root on the sourcepath).
* Copies of the front end, each driven by its own ideal differential Norton source (1 V open
* circuit behind 100 ohm differential, no DC path, so the pads sit at vcm):
*   xa0: afe at boost setting 0 (weakest), xa15: afe at setting 15 (strongest), codes from
*   netlist/boost_table.txt (setting 0 = R 13 C 15, setting 15 = R 1 C 11); os_dac at code 32 (zero).
*   xref: rx_term alone, the pad reference for the capacitance beyond the pad.
*   xi0..xi15: afe with iso = 1 (the CTLE input isolated, as during the offset trim), one copy for each
*   of the 16 boost settings of netlist/boost_table.txt; os_dac at code 32.
* The afe copies xa0 and xa15 run with iso = 0 (normal operation): the four figures above are theirs.
* Figures: rl_worst_db   worst differential S11 (100 ohm) over 0.1-8 GHz of both afe copies
*          boost_min_db  gain at 8 GHz over gain at 10 MHz, pad to CTLE output (LA input), setting 0
*          boost_max_db  the same at setting 15
*          cin_extra_ff  capacitance a side beyond the pad at 8 GHz, the larger of settings 0 and 15
*          iso_feedthrough_db  with iso = 1, the worst differential gain pad to CTLE output (LA input)
*                        over 0.1-8 GHz and all 16 settings (second review, case 4: the trim must see under
*                        half a DAC LSB, about 0.5 mV, from a 200 mVppd pad signal: at most -52 dB)
.include netlist/ctle.sp
.include netlist/la.sp
.include netlist/afe.sp
* the bench reference voltage into every afe's bias cell (one source, shared)
.include bench/reference.sp

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* setting 0: R code 13 (r3..r0 = 1101), C code 15 (c3..c0 = 1111); iso = 0
Xa0 p0 n0 vref lp0 ln0 hi lo hi hi hi hi hi hi lo lo lo lo lo hi lo vbnp0 vdd 0 afe
Rs0 p0 n0 100
Is0 n0 p0 dc 0 ac 10m
* setting 15: R code 1 (r3..r0 = 0001), C code 11 (c3..c0 = 1011); iso = 0
Xa15 p15 n15 vref lp15 ln15 hi lo lo lo hi hi lo hi lo lo lo lo lo hi lo vbnp15 vdd 0 afe
Rs15 p15 n15 100
Is15 n15 p15 dc 0 ac 10m
* iso = 1: one afe copy for each boost setting (R code r3..r0, C code c3..c0, os_dac 32, iso = hi)
* setting 0: R code 13, C code 15
Xi0 pi0 ni0 vref lpi0 lni0 hi lo hi hi hi hi hi hi lo lo lo lo lo hi hi vbnpi0 vdd 0 afe
Rsi0 pi0 ni0 100
Isi0 ni0 pi0 dc 0 ac 10m
* setting 1: R code 11, C code 15
Xi1 pi1 ni1 vref lpi1 lni1 hi hi lo hi hi hi hi hi lo lo lo lo lo hi hi vbnpi1 vdd 0 afe
Rsi1 pi1 ni1 100
Isi1 ni1 pi1 dc 0 ac 10m
* setting 2: R code 9, C code 14
Xi2 pi2 ni2 vref lpi2 lni2 hi lo lo hi lo hi hi hi lo lo lo lo lo hi hi vbnpi2 vdd 0 afe
Rsi2 pi2 ni2 100
Isi2 ni2 pi2 dc 0 ac 10m
* setting 3: R code 8, C code 15
Xi3 pi3 ni3 vref lpi3 lni3 lo lo lo hi hi hi hi hi lo lo lo lo lo hi hi vbnpi3 vdd 0 afe
Rsi3 pi3 ni3 100
Isi3 ni3 pi3 dc 0 ac 10m
* setting 4: R code 7, C code 15
Xi4 pi4 ni4 vref lpi4 lni4 hi hi hi lo hi hi hi hi lo lo lo lo lo hi hi vbnpi4 vdd 0 afe
Rsi4 pi4 ni4 100
Isi4 ni4 pi4 dc 0 ac 10m
* setting 5: R code 6, C code 15
Xi5 pi5 ni5 vref lpi5 lni5 lo hi hi lo hi hi hi hi lo lo lo lo lo hi hi vbnpi5 vdd 0 afe
Rsi5 pi5 ni5 100
Isi5 ni5 pi5 dc 0 ac 10m
* setting 6: R code 5, C code 15
Xi6 pi6 ni6 vref lpi6 lni6 hi lo hi lo hi hi hi hi lo lo lo lo lo hi hi vbnpi6 vdd 0 afe
Rsi6 pi6 ni6 100
Isi6 ni6 pi6 dc 0 ac 10m
* setting 7: R code 4, C code 14
Xi7 pi7 ni7 vref lpi7 lni7 lo lo hi lo lo hi hi hi lo lo lo lo lo hi hi vbnpi7 vdd 0 afe
Rsi7 pi7 ni7 100
Isi7 ni7 pi7 dc 0 ac 10m
* setting 8: R code 3, C code 12
Xi8 pi8 ni8 vref lpi8 lni8 hi hi lo lo lo lo hi hi lo lo lo lo lo hi hi vbnpi8 vdd 0 afe
Rsi8 pi8 ni8 100
Isi8 ni8 pi8 dc 0 ac 10m
* setting 9: R code 3, C code 15
Xi9 pi9 ni9 vref lpi9 lni9 hi hi lo lo hi hi hi hi lo lo lo lo lo hi hi vbnpi9 vdd 0 afe
Rsi9 pi9 ni9 100
Isi9 ni9 pi9 dc 0 ac 10m
* setting 10: R code 2, C code 11
Xi10 pi10 ni10 vref lpi10 lni10 lo hi lo lo hi hi lo hi lo lo lo lo lo hi hi vbnpi10 vdd 0 afe
Rsi10 pi10 ni10 100
Isi10 ni10 pi10 dc 0 ac 10m
* setting 11: R code 2, C code 12
Xi11 pi11 ni11 vref lpi11 lni11 lo hi lo lo lo lo hi hi lo lo lo lo lo hi hi vbnpi11 vdd 0 afe
Rsi11 pi11 ni11 100
Isi11 ni11 pi11 dc 0 ac 10m
* setting 12: R code 1, C code 8
Xi12 pi12 ni12 vref lpi12 lni12 hi lo lo lo lo lo lo hi lo lo lo lo lo hi hi vbnpi12 vdd 0 afe
Rsi12 pi12 ni12 100
Isi12 ni12 pi12 dc 0 ac 10m
* setting 13: R code 1, C code 9
Xi13 pi13 ni13 vref lpi13 lni13 hi lo lo lo hi lo lo hi lo lo lo lo lo hi hi vbnpi13 vdd 0 afe
Rsi13 pi13 ni13 100
Isi13 ni13 pi13 dc 0 ac 10m
* setting 14: R code 1, C code 10
Xi14 pi14 ni14 vref lpi14 lni14 hi lo lo lo lo hi lo hi lo lo lo lo lo hi hi vbnpi14 vdd 0 afe
Rsi14 pi14 ni14 100
Isi14 ni14 pi14 dc 0 ac 10m
* setting 15: R code 1, C code 11
Xi15 pi15 ni15 vref lpi15 lni15 hi lo lo lo hi hi lo hi lo lo lo lo lo hi hi vbnpi15 vdd 0 afe
Rsi15 pi15 ni15 100
Isi15 ni15 pi15 dc 0 ac 10m
* pad reference: rx_term alone
Xref pr nr vcmr vdd 0 rx_term
Vcmr vcmr 0 {0.8*vdd}
Rsr pr nr 100
Isr nr pr dc 0 ac 10m
* the LA outputs' wire to the samplers (this deck's own nets)
Cwlp0 lp0 0 {0.15f*wire}
Cwln0 ln0 0 {0.15f*wire}
Cwlp15 lp15 0 {0.15f*wire}
Cwln15 ln15 0 {0.15f*wire}
* the same on the isolated copies
Cwlpi0 lpi0 0 {0.15f*wire}
Cwlni0 lni0 0 {0.15f*wire}
Cwlpi1 lpi1 0 {0.15f*wire}
Cwlni1 lni1 0 {0.15f*wire}
Cwlpi2 lpi2 0 {0.15f*wire}
Cwlni2 lni2 0 {0.15f*wire}
Cwlpi3 lpi3 0 {0.15f*wire}
Cwlni3 lni3 0 {0.15f*wire}
Cwlpi4 lpi4 0 {0.15f*wire}
Cwlni4 lni4 0 {0.15f*wire}
Cwlpi5 lpi5 0 {0.15f*wire}
Cwlni5 lni5 0 {0.15f*wire}
Cwlpi6 lpi6 0 {0.15f*wire}
Cwlni6 lni6 0 {0.15f*wire}
Cwlpi7 lpi7 0 {0.15f*wire}
Cwlni7 lni7 0 {0.15f*wire}
Cwlpi8 lpi8 0 {0.15f*wire}
Cwlni8 lni8 0 {0.15f*wire}
Cwlpi9 lpi9 0 {0.15f*wire}
Cwlni9 lni9 0 {0.15f*wire}
Cwlpi10 lpi10 0 {0.15f*wire}
Cwlni10 lni10 0 {0.15f*wire}
Cwlpi11 lpi11 0 {0.15f*wire}
Cwlni11 lni11 0 {0.15f*wire}
Cwlpi12 lpi12 0 {0.15f*wire}
Cwlni12 lni12 0 {0.15f*wire}
Cwlpi13 lpi13 0 {0.15f*wire}
Cwlni13 lni13 0 {0.15f*wire}
Cwlpi14 lpi14 0 {0.15f*wire}
Cwlni14 lni14 0 {0.15f*wire}
Cwlpi15 lpi15 0 {0.15f*wire}
Cwlni15 lni15 0 {0.15f*wire}

.control
set num_threads=1
op
* return loss: S11 = 2 Vd / Vs - 1 with Vs = 1 V
ac dec 50 100meg 8g
let s0 = db(2*(v(p0)-v(n0)) - 1)
let s15 = db(2*(v(p15)-v(n15)) - 1)
let rl0 = vecmax(s0)
let rl15 = vecmax(s15)
let rlw = rl0
if rl15 > rl0
  let rlw = rl15
end
set rlval = "$&rlw"
* isolation: worst pad-to-CTLE-output gain of the 16 isolated copies over the same sweep; each copy's
* entry starts at +1000 dB, so a copy whose line fails leaves a figure that fails loudly
let fv = vector(16)*0 + 1000
let fv[0] = vecmax(db((v(xi0.cop)-v(xi0.con))/(v(pi0)-v(ni0))))
let fv[1] = vecmax(db((v(xi1.cop)-v(xi1.con))/(v(pi1)-v(ni1))))
let fv[2] = vecmax(db((v(xi2.cop)-v(xi2.con))/(v(pi2)-v(ni2))))
let fv[3] = vecmax(db((v(xi3.cop)-v(xi3.con))/(v(pi3)-v(ni3))))
let fv[4] = vecmax(db((v(xi4.cop)-v(xi4.con))/(v(pi4)-v(ni4))))
let fv[5] = vecmax(db((v(xi5.cop)-v(xi5.con))/(v(pi5)-v(ni5))))
let fv[6] = vecmax(db((v(xi6.cop)-v(xi6.con))/(v(pi6)-v(ni6))))
let fv[7] = vecmax(db((v(xi7.cop)-v(xi7.con))/(v(pi7)-v(ni7))))
let fv[8] = vecmax(db((v(xi8.cop)-v(xi8.con))/(v(pi8)-v(ni8))))
let fv[9] = vecmax(db((v(xi9.cop)-v(xi9.con))/(v(pi9)-v(ni9))))
let fv[10] = vecmax(db((v(xi10.cop)-v(xi10.con))/(v(pi10)-v(ni10))))
let fv[11] = vecmax(db((v(xi11.cop)-v(xi11.con))/(v(pi11)-v(ni11))))
let fv[12] = vecmax(db((v(xi12.cop)-v(xi12.con))/(v(pi12)-v(ni12))))
let fv[13] = vecmax(db((v(xi13.cop)-v(xi13.con))/(v(pi13)-v(ni13))))
let fv[14] = vecmax(db((v(xi14.cop)-v(xi14.con))/(v(pi14)-v(ni14))))
let fv[15] = vecmax(db((v(xi15.cop)-v(xi15.con))/(v(pi15)-v(ni15))))
let ftw = vecmax(fv)
set ftval = "$&ftw"
* boost and input capacitance at 10 MHz, 4 GHz and 8 GHz
ac lin 3 10meg 8g
let vd0 = v(p0)-v(n0)
let vd15 = v(p15)-v(n15)
let vdr = v(pr)-v(nr)
let g0 = db((v(xa0.cop)-v(xa0.con))/vd0)
let g15 = db((v(xa15.cop)-v(xa15.con))/vd15)
let bmin = g0[2]-g0[0]
let bmax = g15[2]-g15[0]
* pad current = source current - current in the 100 ohm; admittance a side = 2 x differential
let w = 2*pi*frequency
let c0 = imag(2*(0.01-vd0/100)/vd0)/w
let c15 = imag(2*(0.01-vd15/100)/vd15)/w
let cr = imag(2*(0.01-vdr/100)/vdr)/w
let ce0 = (c0[2]-cr[2])*1e15
let ce15 = (c15[2]-cr[2])*1e15
let cex = ce0
if ce15 > ce0
  let cex = ce15
end
* the 8 GHz point of the return loss as well (the log sweep may stop short of it)
let rlw = $rlval
let s0e = db(2*vd0[2]-1)
let s15e = db(2*vd15[2]-1)
if s0e > rlw
  let rlw = s0e
end
if s15e > rlw
  let rlw = s15e
end
* the 8 GHz point of the isolation as well
let ev = vector(16)*0 + 1000
let ev[0] = db((v(xi0.cop)-v(xi0.con))/(v(pi0)-v(ni0)))[2]
let ev[1] = db((v(xi1.cop)-v(xi1.con))/(v(pi1)-v(ni1)))[2]
let ev[2] = db((v(xi2.cop)-v(xi2.con))/(v(pi2)-v(ni2)))[2]
let ev[3] = db((v(xi3.cop)-v(xi3.con))/(v(pi3)-v(ni3)))[2]
let ev[4] = db((v(xi4.cop)-v(xi4.con))/(v(pi4)-v(ni4)))[2]
let ev[5] = db((v(xi5.cop)-v(xi5.con))/(v(pi5)-v(ni5)))[2]
let ev[6] = db((v(xi6.cop)-v(xi6.con))/(v(pi6)-v(ni6)))[2]
let ev[7] = db((v(xi7.cop)-v(xi7.con))/(v(pi7)-v(ni7)))[2]
let ev[8] = db((v(xi8.cop)-v(xi8.con))/(v(pi8)-v(ni8)))[2]
let ev[9] = db((v(xi9.cop)-v(xi9.con))/(v(pi9)-v(ni9)))[2]
let ev[10] = db((v(xi10.cop)-v(xi10.con))/(v(pi10)-v(ni10)))[2]
let ev[11] = db((v(xi11.cop)-v(xi11.con))/(v(pi11)-v(ni11)))[2]
let ev[12] = db((v(xi12.cop)-v(xi12.con))/(v(pi12)-v(ni12)))[2]
let ev[13] = db((v(xi13.cop)-v(xi13.con))/(v(pi13)-v(ni13)))[2]
let ev[14] = db((v(xi14.cop)-v(xi14.con))/(v(pi14)-v(ni14)))[2]
let ev[15] = db((v(xi15.cop)-v(xi15.con))/(v(pi15)-v(ni15)))[2]
let ftw = $ftval
let ftwe = vecmax(ev)
if ftwe > ftw
  let ftw = ftwe
end
echo "rl_worst_db = $&rlw"
echo "boost_min_db = $&bmin"
echo "boost_max_db = $&bmax"
echo "cin_extra_ff = $&cex"
echo "iso_feedthrough_db = $&ftw"
* the run's elapsed time (its wall time for bench/cpu_report.py)
rusage all
.endc
* the run's CPU time, as the kernel counts it (bench/ngspice_cpu.sp says why), last
.include bench/ngspice_cpu.sp
.end
