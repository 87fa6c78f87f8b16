* noise_jitter: small-signal |H(f)| of the front end, pad differential -> sampler-input differential,
* at boost settings 0, 10 and 15 (eurus-span deck bench; bench/noise_jitter.py post-processes it).
* Signoff prepends the corner header (models, .temp, vdd, rscale, cscale, wire) and the leaf cells'
* subcircuits; the levels above come from netlist/ (repo root on the sourcepath).
*
* What it is for: the model's 2 mV rms input noise is defined AT THE PAD (differential), white over a
* stated band, and reaches the samplers through each setting's FULL frequency response |H(f)|^2, not
* through the DC gain nor through the gain at one frequency. This deck gives that |H(f)|.
*
* Three copies of the afe (rx_term, rx_iso with iso = 0, bias, ctle, la with os_dac at code 32 = zero), each driven by its own
* ideal differential Norton source (10 mA ac behind 100 ohm differential, no DC path, so the pads sit at
* vcm). H = (outp - outn) / (padp - padn) is the transfer from the pad voltage itself, so it does not
* depend on the source impedance; the pad capacitance and termination sit ahead of the pad node and do
* not enter H (the source's noise is defined at the pad, after them).
*   xa0:  setting 0  (weakest boost)  R code 13 (r3..r0 = 1101), C code 15 (c3..c0 = 1111)
*   xa10: setting 10 (mid-range)      R code 2  (r3..r0 = 0010), C code 11 (c3..c0 = 1011)
*   xa15: setting 15 (strongest)      R code 1  (r3..r0 = 0001), C code 11 (c3..c0 = 1011)
*   (codes from netlist/boost_table.txt)
* Load at the afe outputs: the two StrongARM samplers' inputs are modelled as a plain 2 fF a side
* (two samplers, 16-fin input pairs; the gate load seen at the sampler input), plus the 0.15 fF wire
* cap that rx_lane puts on sp/sn. The sampler cells themselves are not included: their input
* capacitance moves with the clock phase and a linear small-signal load is the cleaner reading.
*
* The LA limits: on data it is compressed most of the UI, but a small noise voltage rides on the
* signal as it passes through zero, where every LA stage is near balance (the crossing is where the
* timing is decided). There the LA is in its small-signal region, so the noise gain at the crossing is
* the small-signal gain of the whole afe around its balanced operating point, which is what this AC
* analysis gives. The signal is compressed, small noise is not.
*
* Output: noise_jitter_h.dat (wrdata): frequency |H0| |H10| |H15|, 10 MHz to 32 GHz, 100 points a decade.
.include netlist/ctle.sp
.include netlist/la.sp
.include netlist/afe.sp
* the bench reference voltage into every afe's bias cell (one source, shared)
.include bench/reference.sp

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* setting 0: R 13 (r0 r1 r2 r3 = 1 0 1 1), C 15 (c0 c1 c2 c3 = 1 1 1 1); os_dac 32 (os5 only)
Xa0 p0 n0 vref op0 on0 hi lo hi hi hi hi hi hi lo lo lo lo lo hi lo vbnp0 vdd 0 afe
Rs0 p0 n0 100
Is0 n0 p0 dc 0 ac 10m
Cl0p op0 0 {2f+0.15f*wire}
Cl0n on0 0 {2f+0.15f*wire}
* setting 10: R 2 (r0 r1 r2 r3 = 0 1 0 0), C 11 (c0 c1 c2 c3 = 1 1 0 1)
Xa10 p10 n10 vref op10 on10 lo hi lo lo hi hi lo hi lo lo lo lo lo hi lo vbnp10 vdd 0 afe
Rs10 p10 n10 100
Is10 n10 p10 dc 0 ac 10m
Cl10p op10 0 {2f+0.15f*wire}
Cl10n on10 0 {2f+0.15f*wire}
* setting 15: R 1 (r0 r1 r2 r3 = 1 0 0 0), C 11 (c0 c1 c2 c3 = 1 1 0 1)
Xa15 p15 n15 vref op15 on15 hi lo lo lo hi hi lo hi lo lo lo lo lo hi lo vbnp15 vdd 0 afe
Rs15 p15 n15 100
Is15 n15 p15 dc 0 ac 10m
Cl15p op15 0 {2f+0.15f*wire}
Cl15n on15 0 {2f+0.15f*wire}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* the output common mode and the balance of each copy (the operating point the noise gain is taken at)
let ocm0 = (v(op0)+v(on0))/2
let ocm10 = (v(op10)+v(on10))/2
let ocm15 = (v(op15)+v(on15))/2
let ofs0 = v(op0)-v(on0)
let ofs10 = v(op10)-v(on10)
let ofs15 = v(op15)-v(on15)
echo "op_out_cm_v = $&ocm0 $&ocm10 $&ocm15"
echo "op_out_diff_v = $&ofs0 $&ofs10 $&ofs15"
ac dec 100 10meg 32g
let h0 = mag((v(op0)-v(on0))/(v(p0)-v(n0)))
let h10 = mag((v(op10)-v(on10))/(v(p10)-v(n10)))
let h15 = mag((v(op15)-v(on15))/(v(p15)-v(n15)))
wrdata noise_jitter_h.dat h0 h10 h15
let npts = length(h0)
echo "ac_points = $&npts"
echo DONE
.endc
.end
