// eurus-span model: rx_term + the two-stage CTLE, pad (padp - padn) to the LA input (the CTLE stage-2
// outputs, where the DAC adds its current), for the boost setting on `boost`: discrete taps on the dt
// grid (fe_h_S, from fe_t0), DC gain fe_gdc and the rms noise fe_noise at the decision node (the pad's
// 2 mV through the setting's whole response and the LA's normalised taps). iso = 1 zeroes the input (the isolation switches, ideal:
// the fraction iso_feedthrough passes, 0 when the file has no such line). An input offset (a test
// stimulus, +in_off_mv=X at the pad, the CTLE input pair's offset referred there) is applied before
// the CTLE: it reaches the LA input times fe_gdc, iso or not.
`timescale 1ps/1fs
module frontend (
  input logic [3:0] boost,
  input logic       iso
);
  import rnm_pkg::*;
  real h [NSET][MAXF];   // taps (h(t) * dt), V/V
  int  nh [NSET];
  real t0;               // s, delay of tap 0
  real gdc [NSET];       // V/V
  real noise [NSET];     // V rms at the LA input
  real feed;             // V/V passed with iso = 1
  real in_off;           // V at the pad

  function automatic void load(string path);
    int n;
    real mv, s;
    t0 = rnm::need1(path, "fe_t0");
    for (int k = 0; k < NSET; k++) begin
      nh[k] = rnm::need(path, $sformatf("fe_h_%0d", k), 0, MAXF);
      s = 0.0;
      for (int i = 0; i < nh[k]; i++) begin h[k][i] = rnm::q[i]; s += rnm::q[i]; end
      rnm::check(s > 0.0, $sformatf("fe_h_%0d has a positive DC sum (%.4g)", k, s));
    end
    void'(rnm::need(path, "fe_gdc", NSET, NSET));
    for (int k = 0; k < NSET; k++) begin
      gdc[k] = rnm::q[k];
      rnm::check(gdc[k] > 0.0 && gdc[k] < 100.0, $sformatf("fe_gdc[%0d] = %.4g in (0, 100)", k, gdc[k]));
    end
    void'(rnm::need(path, "fe_noise", NSET, NSET));
    for (int k = 0; k < NSET; k++) begin
      noise[k] = rnm::q[k];
      rnm::check(noise[k] >= 0.0 && noise[k] < 0.5, $sformatf("fe_noise[%0d] = %.4g V in [0, 0.5)", k, noise[k]));
    end
    n = rnm::rd(path, "iso_feedthrough");
    feed = (n == 1) ? rnm::q[0] : 0.0;
    rnm::check(n == -1 || n == 1, "iso_feedthrough has one value when present");
    rnm::check(feed >= 0.0 && feed <= 1.0, "iso_feedthrough in [0, 1]");
    if (!$value$plusargs("in_off_mv=%f", mv)) mv = 0.0;
    in_off = mv * 1.0e-3;
    rnm::check(rnm::finite(in_off), "input offset finite");
  endfunction

  // the factor on the pad's data at the LA input (the taps carry the rest)
  function automatic real in_gain();
    return iso ? feed : 1.0;
  endfunction
  // the input offset at the LA input for the present setting
  function automatic real off_la();
    return in_off * gdc[boost];
  endfunction
  function automatic real sigma_fe();
    return noise[boost];
  endfunction

  always @(boost) rnm::check(!$isunknown(boost), "boost code known");
endmodule
