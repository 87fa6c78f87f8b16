* rx_ac: return loss at the pad and CTLE boost range, small signal (eurus-span deck bench).
* Signoff prepends the corner header (models, .temp, vdd, rscale, cscale, wire) and the leaf cells'
* subcircuits; the levels above come from netlist/ (repo root on the sourcepath).
* Three copies of the front end, each driven by its own ideal differential Norton source (1 V open
* circuit behind 100 ohm differential, no DC path, so the pads sit at vcm):
*   xa0: afe at boost setting 0 (weakest), xa15: afe at setting 15 (strongest), codes from
*   netlist/boost_table.txt (setting 0 = R 13 C 6, setting 15 = R 0 C 9); os_dac at code 32 (zero).
*   xref: rx_term alone, the pad reference for the capacitance beyond the pad.
* Figures: rl_worst_db   worst differential S11 (100 ohm) over 0.1-8 GHz of both afe copies
*          boost_min_db  gain at 8 GHz over gain at 10 MHz, pad to CTLE output (LA input), setting 0
*          boost_max_db  the same at setting 15
*          cin_extra_ff  capacitance a side beyond the pad at 8 GHz, the larger of settings 0 and 15
.include netlist/ctle.sp
.include netlist/la.sp
.include netlist/afe.sp

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* setting 0: R code 13 (r3..r0 = 1101), C code 6 (c3..c0 = 0110)
Iref0 vdd iref0 100u
Xa0 p0 n0 iref0 lp0 ln0 hi lo hi hi lo hi hi lo lo lo lo lo lo hi vbn0 vdd 0 afe
Rs0 p0 n0 100
Is0 n0 p0 dc 0 ac 10m
* setting 15: R code 0 (r3..r0 = 0000), C code 9 (c3..c0 = 1001)
Iref15 vdd iref15 100u
Xa15 p15 n15 iref15 lp15 ln15 lo lo lo lo hi lo lo hi lo lo lo lo lo hi vbn15 vdd 0 afe
Rs15 p15 n15 100
Is15 n15 p15 dc 0 ac 10m
* pad reference: rx_term alone
Xref pr nr vcmr vdd 0 rx_term
Vcmr vcmr 0 {0.686*vdd}
Rsr pr nr 100
Isr nr pr dc 0 ac 10m
* the LA outputs' wire to the samplers (this deck's own nets)
Cwlp0 lp0 0 {0.15f*wire}
Cwln0 ln0 0 {0.15f*wire}
Cwlp15 lp15 0 {0.15f*wire}
Cwln15 ln15 0 {0.15f*wire}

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
echo "rl_worst_db = $&rlw"
echo "boost_min_db = $&bmin"
echo "boost_max_db = $&bmax"
echo "cin_extra_ff = $&cex"
.endc
.end
