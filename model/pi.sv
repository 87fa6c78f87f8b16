// eurus-span model: the phase interpolator and the clock path to the samplers (pi, c2mos, buffers).
// The PI takes its code as the logic's 18 lines (the architecture's pi row; rtl/pi_lines.sv): t[15:0], ni, nq,
// read back to the code c = {q, k} by q[1] = nq, q[0] = ni ^ nq, k = the units j with t[j] ^ q[0] = 1,
// which must be units 0..k-1, k <= 15 (a thermometer; checked at every change of the lines, no line x or z).
// pi_ck[code] / pi_ckb[code]: time from a rising zero crossing of the bench I clock (at n tclk) to the
// next rising vdd/2 crossing of ck / ckb at the samplers' clock pins, on the real load, INL included
// as measured. The PI only moves one step at a time (asserted, on the 64-code ring); the phase is
// kept unwrapped (phi: ck, phib: ckb, the 180-degree clock taken half a period before ck) so a step
// across the ring's wrap moves the clock by one step, as the dividers behind the PI see it.
`timescale 1ps/1fs
module pi (
  input logic [15:0] t,    // unit j's current to the Q pair (1) or the I pair (0), before q[0]'s swap
  input logic        ni,   // the I pair's sign negative (quadrants 1, 2)
  input logic        nq    // the Q pair's sign negative (quadrants 2, 3)
);
  import rnm_pkg::*;
  real ck [64];
  real ckb [64];
  real tclk, ui;
  real phi, phib;        // s, unwrapped: ck rises at n tclk + phi, ckb at n tclk + phib
  logic [5:0] code;       // the code the lines carry
  logic [5:0] last;
  bit   started = 0;
  bit   waiting = 0;       // no code on the lines yet: the PI stands at code 0 (start)
  int   steps = 0;

  // the lines read back to a code; valid: a thermometer over units 0..k-1 and no line x or z
  function automatic logic [5:0] code_of(input logic [15:0] tl, input logic nil, input logic nql,
                                         output bit valid);
    logic [15:0] u;
    logic q0;
    int k;
    q0 = nil ^ nql;
    u = tl ^ {16{q0}};
    k = $countones(u);
    valid = !$isunknown({tl, nil, nql}) && k < 16 && (u == 16'((32'd1 << k) - 32'd1));
    return {nql, q0, 4'(k)};
  endfunction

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

  // At start the lines may hold no code: the logic's bank takes its reset value (code 0) through a reset
  // net that the simulator starts at 0 (no edge) until wck's first edge. The PI then stands at code 0
  // and takes the lines' first code, which must be 0, without a step.
  function automatic void start();
    bit ok;
    code = code_of(t, ni, nq, ok);
    waiting = !ok;
    if (waiting) code = 6'd0;
    phi = ck[code];
    phib = phi - ui + wrapc(ckb[code] - (phi - ui));
    last = code;
    started = 1;
  endfunction

  always @(t or ni or nq) begin
    bit ok;
    code = code_of(t, ni, nq, ok);
    if (started && waiting) begin
      if (ok) begin
        waiting = 0;
        rnm::check(code == 6'd0, $sformatf("the PI lines' first code is the reset code 0 (%0d)", code));
      end else code = 6'd0;
    end else if (started) begin
      logic [5:0] dstep;
      rnm::check(ok, $sformatf("PI lines a thermometer and polarity pattern (nq ni t = %b %b %016b)", nq, ni, t));
      dstep = code - last;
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
