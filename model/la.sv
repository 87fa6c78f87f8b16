// eurus-span model: the limiting amplifier (la_gain x2, la_out), referred to its input. Linear taps
// la_h on the dt grid from la_t0 (bandwidth and delay, DC sum 1), small-signal DC gain la_gain, the DC
// transfer la_vin -> la_vout (differential, covering the limiting) and the input-referred rms noise
// la_noise. The decision is taken before the limiting (the LA is monotonic, so it keeps the sign);
// limit() gives the sampler input for the waveform dump.
`timescale 1ps/1fs
module la;
  import rnm_pkg::*;
  real gain, t0, noise;
  real h [MAXL];
  int  nh;
  real vin [MAXT];
  real vout [MAXT];
  int  nt;
  real v0;          // input at which la_vout crosses zero (the LA's own DC offset), printed
  longint outside = 0;   // limit() calls beyond the table (the caller checks the count)

  function automatic void load(string path);
    int n2;
    real s, slope;
    gain  = rnm::need1(path, "la_gain");
    t0    = rnm::need1(path, "la_t0");
    noise = rnm::need1(path, "la_noise");
    rnm::check(gain > 1.0 && gain < 100.0, $sformatf("la_gain = %.4g in (1, 100)", gain));
    rnm::check(noise >= 0.0 && noise < 0.1, $sformatf("la_noise = %.4g V in [0, 0.1)", noise));
    nh = rnm::need(path, "la_h", 0, MAXL);
    s = 0.0;
    for (int i = 0; i < nh; i++) begin h[i] = rnm::q[i]; s += rnm::q[i]; end
    rnm::check(s > 0.98 && s < 1.02, $sformatf("la_h DC sum %.5f is 1 (normalised)", s));
    nt = rnm::need(path, "la_vin", 0, MAXT);
    for (int i = 0; i < nt; i++) vin[i] = rnm::q[i];
    n2 = rnm::need(path, "la_vout", nt, MAXT);
    for (int i = 0; i < nt; i++) vout[i] = rnm::q[i];
    rnm::check(nt >= 3, "la_vin has at least 3 points");
    for (int i = 1; i < nt; i++) begin
      rnm::check(vin[i] > vin[i-1], $sformatf("la_vin increasing at %0d", i));
      rnm::check(vout[i] >= vout[i-1], $sformatf("la_vout monotonic at %0d", i));
    end
    // the table covers the limiting: its end slopes are well below the small-signal gain
    if (nt >= 3) begin
      slope = (vout[1] - vout[0]) / (vin[1] - vin[0]);
      rnm::check(slope < 0.5 * gain, $sformatf("la_vout limited at the low end (slope %.3g, gain %.3g)", slope, gain));
      slope = (vout[nt-1] - vout[nt-2]) / (vin[nt-1] - vin[nt-2]);
      rnm::check(slope < 0.5 * gain, $sformatf("la_vout limited at the high end (slope %.3g, gain %.3g)", slope, gain));
      rnm::check(vout[0] < 0.0 && vout[nt-1] > 0.0, "la_vout crosses zero");
      rnm::check(vout[nt-1] - vout[0] > 0.05 && vout[nt-1] - vout[0] < 2.0,
            $sformatf("la_vout swing %.4g V ppd in (0.05, 2)", vout[nt-1] - vout[0]));
    end
    v0 = 0.0;
    for (int i = 1; i < nt; i++)
      if (vout[i-1] < 0.0 && vout[i] >= 0.0)
        v0 = vin[i-1] + (0.0 - vout[i-1]) * (vin[i] - vin[i-1]) / (vout[i] - vout[i-1]);
  endfunction

  // DC transfer, linear between points; beyond the table it holds the end value (and counts a failure:
  // the table must cover every input the dump meets)
  function automatic real limit(real v);
    int lo, hi, mid;
    if (!rnm::finite(v)) rnm::check(0, "LA input finite");
    if (!(v >= vin[0] && v <= vin[nt-1]))
      rnm::check(0, $sformatf("LA input %.4g V within la_vin [%.4g, %.4g]", v, vin[0], vin[nt-1]));
    if (v <= vin[0]) return vout[0];
    if (v >= vin[nt-1]) return vout[nt-1];
    lo = 0; hi = nt - 1;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (vin[mid] <= v) lo = mid; else hi = mid;
    end
    return vout[lo] + (v - vin[lo]) * (vout[hi] - vout[lo]) / (vin[hi] - vin[lo]);
  endfunction
endmodule
