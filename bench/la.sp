* la block bench: limiting amplifier gain, bandwidth, swing, output CM; offset DAC LSB and zero
* Signoff prepends the corner header (models, temp, vdd, rscale, cscale, wire) and the leaf cells.
* Prints: la_gain_db la_bw_ghz la_loss_8g_db la_swing_mvppd la_out_cm_v dac_lsb_mv dac_zero_mv
*
* The LA is driven by the CTLE itself (netlist/ctle.sp, both stages, boost setting 8 of
* netlist/boost_table.txt: R code 3, C code 12, a middle setting), so its input sits at the CTLE's own
* output common mode at every corner (the bench prints it; it moves with the DAC's common-mode current,
* which the CTLE's loads carry), and the CTLE's loads turn the DAC current into the offset voltage as in
* the afe. The bias cell gives the tail biases vbnc (CTLE) and
* vbnl (LA) and the CTLE input common mode vcm, as in the afe. (Before: a Thevenin source at vdd - 0.12 V, 500 ohm
* a side, and a bench diode for vbn.)
.include netlist/ctle.sp
.include netlist/la.sp

* DAC code bits (1 = vdd); code 32 (os5 only) is the DAC's zero and the code for the LA runs
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}

* the bias cell: the bench reference voltage -> vbnc, vbnl (tails) and vcm (the CTLE input common mode);
* its PI branch vbnp drives nothing here but its wire load
.include bench/reference.sp
Xbias vref vbnc vbnl vbnp vcm vdd vss bias
Cwbc vbnc vss {0.15f*wire}
Cwbl vbnl vss {0.15f*wire}
Cwbp vbnp vss {0.15f*wire}
Cwv vcm vss {0.15f*wire}

* vid: the differential voltage at the CTLE input, about vcm: ac 1 for the small-signal runs (the gain
* is taken from the LA input nodes, so the CTLE's shaping does not enter it), a 200 mVppd 2 GHz square
* for the swing (times setting 8's CTLE gain at the LA input: deep in limiting).
Vid id 0 dc 0 ac 1 pulse(-0.1 0.1 0 15p 15p 235p 500p)
Esp gp vcm id 0 0.5
Esn gn vcm id 0 -0.5
Cwgp gp vss {0.15f*wire}
Cwgn gn vss {0.15f*wire}
* CTLE at setting 8: r3..r0 = 0011, c3..c0 = 1100 (ports r0 r1 r2 r3 c0 c1 c2 c3)
Xctle gp gn inp inn hi hi lo lo lo lo hi hi vbnc vdd vss ctle
Cwip inp vss {0.15f*wire}
Cwin inn vss {0.15f*wire}

Vos0 os0 0 {b0*vdd}
Vos1 os1 0 {b1*vdd}
Vos2 os2 0 {b2*vdd}
Vos3 os3 0 {b3*vdd}
Vos4 os4 0 {b4*vdd}
Vos5 os5 0 {b5*vdd}

Xla inp inn outp outn os0 os1 os2 os3 os4 os5 vbnl vdd vss la

* load: two StrongARM samplers (64-fin input pair), one precharging (1.1-1.2 fF a side) while the other
* evaluates (3.0-4.6 fF), measured by AC at 8 GHz on the sampler cell at ss/tt/ff at la_out's output
* common mode, plus 2 fF of routing: 6.1 / 6.8 / 7.8 fF a side at ss / tt / ff; 9 fF covers the largest.
* And the net's wire cap.
Clp outp vss 9f
Cln outn vss 9f
Cwop outp vss {0.15f*wire}
Cwon outn vss {0.15f*wire}

.control
set num_threads=1
* operating point at code 32: output CM and the DAC zero at the LA input
op
let cm_out = (v(outp)+v(outn))/2
let cm_in = (v(inp)+v(inn))/2
let cm_in_below_vdd = v(vdd) - cm_in
let zero_mv = abs(v(inp)-v(inn))*1000
let idd_ma = -i(vdd)*1000
echo "la_out_cm_v = $&cm_out"
echo "* LA input common mode from the CTLE (V), and below vdd (V): $&cm_in $&cm_in_below_vdd"
echo "dac_zero_mv = $&zero_mv"
echo "* supply current of the CTLE, the la and the bias cell at code 32 (mA): $&idd_ma"

* small signal from the LA input nodes to the output (the CTLE's output impedance is the source)
ac dec 50 1e8 2e11
let gdb = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let g0 = gdb[0]
let g3 = g0 - 3
* -3 dB point and the gain at 8 GHz by linear interpolation in log frequency (no meas lines, so
* only the named figures are printed)
let lf = log10(real(frequency))
let n = length(gdb)
let i = 1
let ibw = 0
let i8 = 0
while i < n
  if gdb[i] < g3
    if ibw = 0
      let ibw = i
    end
  end
  if real(frequency[i]) >= 8e9
    if i8 = 0
      let i8 = i
    end
  end
  let i = i + 1
end
let ia = ibw - 1
let fbw = 10^(lf[ia] + (lf[ibw]-lf[ia])*(g3-gdb[ia])/(gdb[ibw]-gdb[ia]))
let ja = i8 - 1
let g8 = gdb[ja] + (gdb[i8]-gdb[ja])*(log10(8e9)-lf[ja])/(lf[i8]-lf[ja])
let la_gain_db = g0
let la_bw_ghz = fbw/1e9
let la_loss_8g_db = g0 - g8
echo "la_gain_db = $&la_gain_db"
echo "la_bw_ghz = $&la_bw_ghz"
echo "la_loss_8g_db = $&la_loss_8g_db"

* large signal: 200 mVppd 2 GHz square in, settled output swing over the last period
tran 0.5p 3n 0 0.5p
let vod = v(outp)-v(outn)
* the swing is symmetric about 0, so masking the first 2 ns with zeros leaves max and min unchanged
let late = time gt 2e-9
let vmax = vecmax(vod*late)
let vmin = vecmin(vod*late)
let la_swing_mvppd = (vmax-vmin)*1000
echo "la_swing_mvppd = $&la_swing_mvppd"

* DAC: differential voltage at the LA input at code 0 and at code 63; LSB = span / 63
alterparam b5=0
reset
op
let vd = v(inp)-v(inn)
set vd0 = "$&vd"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
op
let vd = v(inp)-v(inn)
set vd63 = "$&vd"
let dac_lsb_mv = abs($vd63 - $vd0)/63*1000
echo "dac_lsb_mv = $&dac_lsb_mv"
* the run's elapsed time (its wall time for bench/cpu_report.py)
rusage all
.endc
* the run's CPU time, as the kernel counts it (bench/ngspice_cpu.sp says why), last
.include bench/ngspice_cpu.sp
.end
