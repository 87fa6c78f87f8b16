// eurus-span model: one StrongARM sampler. Its offset (+sampN_off_mv=X at the sampler input, N = its
// index) is referred to the LA input by la_gain; samp_ap is its aperture offset (the effective
// sampling instant minus its clock's vdd/2 crossing). The decision is the sign of the value at the LA
// input before the LA limits, less its offset, plus the Gaussian noise given (seeded, own stream);
// its instant carries the 0.5 ps rms random jitter (+rj_ps=X, seeded, own stream). Its kickback on the
// LA output (kick_v on the dt grid from kick_t0 after its clock's vdd/2 crossing, for a decided 1; the
// negative for a 0) comes after the decision and enters only the sampler-input waveform of the dump.
`timescale 1ps/1fs
module sampler #(parameter int IDX = 0) ();
  import rnm_pkg::*;
  real off;              // V at the sampler input
  real ap, tau;          // s
  real rj;               // s rms
  bit  noisy;
  longint unsigned rng_n, rng_j;
  longint ndec = 0, nones = 0;
  real kick_t0;          // s, the kick table's start after the clock's vdd/2 crossing
  real kick [MAXK];      // V, differential at the sampler inputs, for a decided 1
  int  nkick;

  function automatic void load(string path);
    real mv, ps;
    int seed, n;
    ap = rnm::need1(path, "samp_ap");
    kick_t0 = rnm::need1(path, "kick_t0");
    rnm::check(kick_t0 > -10.0e-12 && kick_t0 < 10.0e-12, $sformatf("kick_t0 = %.4g s within +-10 ps", kick_t0));
    nkick = rnm::need(path, "kick_v", 0, MAXK);
    for (int i = 0; i < nkick; i++) begin
      kick[i] = rnm::q[i];
      rnm::check(kick[i] > -0.2 && kick[i] < 0.2, $sformatf("kick_v[%0d] = %.4g V within +-200 mV", i, kick[i]));
    end
    rnm::check(ap > -30.0e-12 && ap < 30.0e-12, $sformatf("samp_ap = %.4g s within +-30 ps", ap));
    n = rnm::rd(path, "samp_tau");
    tau = (n == 1) ? rnm::q[0] : 0.0;
    if (!$value$plusargs($sformatf("samp%0d_off_mv=%%f", IDX), mv)) mv = 0.0;
    off = mv * 1.0e-3;
    rnm::check(rnm::finite(off) && off > -0.2 && off < 0.2, "sampler offset finite, within +-200 mV");
    if (!$value$plusargs("rj_ps=%f", ps)) ps = 0.5;
    rj = ps * 1.0e-12;
    noisy = !$test$plusargs("no_noise");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    rng_n = rnm::seed_of(seed, 2 * IDX);
    rng_j = rnm::seed_of(seed, 2 * IDX + 1);
  endfunction

  // the decision instant for a clock crossing at t_ck
  function automatic real instant(real t_ck);
    return t_ck + ap + (noisy ? rj * rnm::gauss(rng_j) : 0.0);
  endfunction

  // its kick at time t after a clock crossing at t_ck, for decision d (linear between grid points)
  function automatic real kick_at(real t, real t_ck, logic d, real dt);
    real x, f;
    int i;
    x = (t - t_ck - kick_t0) / dt;
    if (x < 0.0 || x >= real'(nkick - 1)) return 0.0;
    i = int'($floor(x));
    f = x - real'(i);
    return (d ? 1.0 : -1.0) * (kick[i] + f * (kick[i + 1] - kick[i]));
  endfunction

  // threshold at the LA input
  function automatic real thr(real la_gain);
    return off / la_gain;
  endfunction

  // v: the value at the LA input (signal, DAC, input offset); sigma: rms noise there
  function automatic logic decide(real v, real sigma, real la_gain);
    real x;
    x = v - off / la_gain + (noisy ? sigma * rnm::gauss(rng_n) : 0.0);
    if (!rnm::finite(x)) rnm::check(0, "sampler input finite");
    ndec++;
    if (x > 0.0) nones++;
    return x > 0.0;
  endfunction
endmodule
