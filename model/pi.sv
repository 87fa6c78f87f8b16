// eurus-span model: the phase interpolator and the clock path to the samplers (pi, c2mos, buffers).
// pi_ck[code] / pi_ckb[code]: time from a rising zero crossing of the bench I clock (at n tclk) to the
// next rising vdd/2 crossing of ck / ckb at the samplers' clock pins, on the real load, INL included
// as measured. The PI only moves one step at a time (asserted, on the 64-code ring); the phase is
// kept unwrapped (phi: ck, phib: ckb, the 180-degree clock taken half a period before ck) so a step
// across the ring's wrap moves the clock by one step, as the dividers behind the PI see it.
`timescale 1ps/1fs
module pi (
  input logic [5:0] code
);
  import rnm_pkg::*;
  real ck [64];
  real ckb [64];
  real tclk, ui;
  real phi, phib;        // s, unwrapped: ck rises at n tclk + phi, ckb at n tclk + phib
  logic [5:0] last;
  bit   started = 0;
  int   steps = 0;

  function automatic real wrapc(real x);       // into (-tclk/2, tclk/2]
    return x - tclk * $floor(x / tclk + 0.5);
  endfunction

  function automatic void load(string path, real tclk_in, real ui_in);
    real sum, d, inl, worst;
    tclk = tclk_in;
    ui = ui_in;
    void'(rnm::need(path, "pi_ck", 64, 64));
    for (int i = 0; i < 64; i++) ck[i] = rnm::q[i];
    void'(rnm::need(path, "pi_ckb", 64, 64));
    for (int i = 0; i < 64; i++) ckb[i] = rnm::q[i];
    for (int i = 0; i < 64; i++) begin
      rnm::check(ck[i] >= -1.0e-12 && ck[i] <= tclk + 1.0e-12, $sformatf("pi_ck[%0d] = %.4g s within one clock period", i, ck[i]));
      rnm::check(ckb[i] >= -1.0e-12 && ckb[i] <= tclk + 1.0e-12, $sformatf("pi_ckb[%0d] = %.4g s within one clock period", i, ckb[i]));
    end
    // steps forward on the ring (monotonic PI), and the INL against the ideal 64 steps a period
    sum = 0.0; worst = 0.0;
    for (int i = 0; i < 64; i++) begin
      d = wrapc(ck[(i + 1) % 64] - ck[i]);
      rnm::check(d > 0.0, $sformatf("pi_ck steps forward from code %0d (%.3g ps)", i, d * 1e12));
    end
    for (int i = 0; i < 64; i++) begin
      inl = wrapc(ck[i] - ck[0] - real'(i) * tclk / 64.0);
      sum += inl;
    end
    for (int i = 0; i < 64; i++) begin
      inl = wrapc(ck[i] - ck[0] - real'(i) * tclk / 64.0) - sum / 64.0;
      if (inl < 0) inl = -inl;
      if (inl > worst) worst = inl;
    end
    $display("MODEL pi: INL %.3f step (%.3f ps) worst over 64 codes, from pi_ck", worst / (tclk / 64.0), worst * 1e12);
  endfunction

  function automatic void start();
    phi = ck[code];
    phib = phi - ui + wrapc(ckb[code] - (phi - ui));
    last = code;
    started = 1;
  endfunction

  always @(code) begin
    if (started) begin
      logic [5:0] dstep;
      dstep = code - last;
      rnm::check(!$isunknown(code), "pi code known");
      rnm::check(dstep == 6'd0 || dstep == 6'd1 || dstep == 6'd63,
            $sformatf("PI moves one step at a time (%0d -> %0d)", last, code));
      phi = phi + wrapc(ck[code] - ck[last]);
      phib = phi - ui + wrapc(ckb[code] - (phi - ui));
      rnm::check(rnm::finite(phi) && rnm::finite(phib), "PI phase finite");
      if (code != last) steps++;
      last = code;
    end
  end
endmodule
