// eurus-span model: the channel, as its pulse response at the pad (padp - padn) for one bit of +1
// (ch_long_* or ch_short_*, chosen by +channel=long|short), on the dt grid from its own t0 (the
// flight time inside t0). NRZ at the pad: v_pad(t) = sum_k a_k p(t - k UI - t0).
`timescale 1ps/1fs
module channel;
  import rnm_pkg::*;
  real   p [MAXC];       // pulse, V
  int    np;             // points
  real   t0;             // s, time of p[0] from the bit's leading edge
  string name;

  function automatic void load(string path);
    real pk;
    if (!$value$plusargs("channel=%s", name)) name = "long";
    rnm::check(name == "long" || name == "short", $sformatf("+channel=%s is long or short", name));
    t0 = rnm::need1(path, {"ch_", name, "_t0"});
    np = rnm::need(path, {"ch_", name, "_p"}, 0, MAXC);
    pk = 0.0;
    for (int i = 0; i < np; i++) begin
      p[i] = rnm::q[i];
      if (p[i] > pk) pk = p[i];
    end
    // a pulse of +0.2 V open circuit reaches the pad positive, below the source's level
    rnm::check(pk > 1.0e-3 && pk < 0.25, $sformatf("channel %s pulse peak %.4g V within (1 mV, 0.25 V)", name, pk));
    rnm::check(t0 > -100.0e-12 && t0 < 50.0e-9, $sformatf("channel %s t0 = %.4g s in range", name, t0));
  endfunction
endmodule
