// eurus-span model: the lane. The far end, the channel, the front end (rx_term + CTLE), the offset DAC,
// the LA, the phase interpolator with its clock path, two samplers and the demultiplexer, composed
// around the logic top rx_logic of rtl/ (unchanged).
//
// Time is absolute (design review DR4): bit k's leading edge at k UI from t = 0; the bench I clock
// rises through zero at n tclk; the 0-degree sampler decides at n tclk + pi_ck[code] + samp_ap, the
// 180-degree one at n tclk + pi_ckb[code] + samp_ap (each instant jittered by the RJ). The decision is
// taken on the value at the LA input before the LA limits (R3-6):
//   v(t) = g_iso * sum_k a_k P_S(t - k UI) + dac_v[code] + v_off * fe_gdc[S] - off_sampler / la_gain + n,
// P_S = channel pulse (*) the setting's front-end taps (*) the LA's normalised linear taps, composed
// once at start for all 16 settings (delay t0 = ch_t0 + fe_t0 + la_t0), linear between grid points;
// n Gaussian, rms sqrt(fe_noise[S]^2 + la_noise^2), both taken at that decision node (through the LA's
// normalised taps, as P_S is). The noise stays on with iso = 1 (the trim votes
// on noisy decisions) unless +iso_blocks_pad_noise (then la_noise alone while iso = 1).
// Eight decisions a ck2g cycle: ck2g is ck / 4, so its edges follow the PI's phase (the group of ck cycles 4m .. 4m+3 is launched on ck2g's falling edge after its last
// decision, captured on the rising edge two ck periods later: 250 ps at 16 Gb/s, 200 ps at 20 Gb/s).
`timescale 1ps/1fs
module lane_model (
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic        reg_we,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic        done, cal_err, train_err,
  output logic        wck,
  output logic [31:0] word
);
  import rnm_pkg::*;
  localparam real LAUNCH_GAP = 40.0e-12;   // launch edge after the group's last nominal instant

  logic       ck2g = 1'b1;
  logic [7:0] d;
  logic [3:0] boost;
  logic [5:0] dac_code;
  logic [15:0] pi_t;              // the PI's code lines from the logic (rtl/pi_lines.sv)
  logic       pi_ni, pi_nq;
  logic [5:0] pi_code;            // the code the lines carry, as the PI reads them back (for the prints)
  // Tracking mode (rtl/cdr.sv) is not modelled: the lane has no edge samplers nor edge PI (the edge path is
  // built neither in transistors nor here), so e is tied to 0 and the edge PI's lines and lock_err are
  // left unused. CTRL.track stays 0 (its reset value; tb_top's CTRL writes keep bit 3 at 0), so the loop
  // never closes and e's votes move no code.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] pe_t;              // the edge PI's lines: unused
  logic       pe_ni, pe_nq;
  logic       lock_err;           // the tracking loop's flag: unused (the loop stays open)
  /* verilator lint_on UNUSEDSIGNAL */
  logic       iso;
  logic [3:0] s180 = '0, s0 = '0;

  far_end  u_far ();
  channel  u_ch ();
  frontend u_fe (.boost(boost), .iso(iso));
  la       u_la ();
  os_dac   u_dac (.code(dac_code));
  pi       u_pi (.t(pi_t), .ni(pi_ni), .nq(pi_nq));
  assign pi_code = u_pi.code;
  sampler  #(.IDX(0)) u_sa ();      // 0 degrees (ck)
  sampler  #(.IDX(1)) u_sb ();      // 180 degrees (ckb)
  demux    u_dmx (.ck2g(ck2g), .s180(s180), .s0(s0), .d(d));

  rx_logic u_logic (
    .ck2g(ck2g), .rst_n(rst_n), .d(d), .e(8'h00),
    .reg_addr(reg_addr), .reg_we(reg_we), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .boost(boost), .pi_t(pi_t), .pi_ni(pi_ni), .pi_nq(pi_nq),
    .pe_t(pe_t), .pe_ni(pe_ni), .pe_nq(pe_nq), .dac_code(dac_code), .iso(iso),
    .wck(wck), .word(word), .done(done), .cal_err(cal_err), .train_err(train_err), .lock_err(lock_err)
  );

  real ui, dt, tclk;
  real half_ps;                   // half a ck2g period (two ck periods) in ps, to the time precision (1 fs)
  int  R;                         // UI / dt
  real pt0;                       // s, delay of ps[.][0]
  real ps [NSET][MAXP + 1];       // composed pulses at the LA input (a zero beyond the end)
  real dps [NSET][MAXP + 1];      // ps[i + 1] - ps[i]
  int  np [NSET];
  real cl [MAXC + MAXL];          // channel (*) LA taps
  int  ncl;
  longint ngroups = 0;
  bit  loaded = 0;

  // ---------------------------------------------------------------- load and compose
  // The composition is a linear convolution done by FFT (radix 2, double precision, zero-padded to at
  // least the full length): P_S = IFFT(FFT(channel) x FFT(LA taps) x FFT(front-end taps of S)).
  // +compose_direct does the same by direct sums (slow; kept to check the FFT path).
  localparam int FFTMAX = 131072;
  real fr [FFTMAX];
  real fi [FFTMAX];
  real ar_ [FFTMAX];
  real ai_ [FFTMAX];
  real twr [FFTMAX / 2];
  real twi [FFTMAX / 2];

  function automatic void fft(int n, bit inverse);
    int j, m, half, step;
    real wr, wi, xr, xi, tr;
    j = 0;
    for (int i = 0; i < n - 1; i++) begin
      if (i < j) begin
        tr = fr[i]; fr[i] = fr[j]; fr[j] = tr;
        tr = fi[i]; fi[i] = fi[j]; fi[j] = tr;
      end
      m = n >> 1;
      while (m >= 1 && j >= m) begin j -= m; m = m >> 1; end
      j += m;
    end
    for (int len = 2; len <= n; len = len << 1) begin
      half = len >> 1;
      step = n / len;
      for (int i = 0; i < n; i += len)
        for (int k = 0; k < half; k++) begin
          wr = twr[k * step];
          wi = inverse ? -twi[k * step] : twi[k * step];
          xr = fr[i + k + half] * wr - fi[i + k + half] * wi;
          xi = fr[i + k + half] * wi + fi[i + k + half] * wr;
          fr[i + k + half] = fr[i + k] - xr;
          fi[i + k + half] = fi[i + k] - xi;
          fr[i + k] += xr;
          fi[i + k] += xi;
        end
    end
    if (inverse)
      for (int i = 0; i < n; i++) begin fr[i] = fr[i] / real'(n); fi[i] = fi[i] / real'(n); end
  endfunction

  function automatic void compose();
    real pk, c, tr;
    int  n, nfft, nmax;
    bit  direct;
    direct = $test$plusargs("compose_direct");
    ncl = u_ch.np + u_la.nh - 1;
    nmax = 0;
    for (int s = 0; s < NSET; s++) if (ncl + u_fe.nh[s] - 1 > nmax) nmax = ncl + u_fe.nh[s] - 1;
    nfft = 2;
    while (nfft < nmax + 1) nfft = nfft << 1;
    rnm::check(nfft <= FFTMAX, $sformatf("composed pulse length %0d within the FFT size %0d", nmax, FFTMAX));
    if (nfft > FFTMAX) nfft = FFTMAX;
    for (int k = 0; k < nfft / 2; k++) begin
      twr[k] = $cos(6.283185307179586 * real'(k) / real'(nfft));
      twi[k] = -$sin(6.283185307179586 * real'(k) / real'(nfft));
    end
    if (direct) begin
      for (int i = 0; i < ncl; i++) cl[i] = 0.0;
      for (int i = 0; i < u_ch.np; i++)
        for (int j = 0; j < u_la.nh; j++) cl[i + j] += u_ch.p[i] * u_la.h[j];
    end else begin
      // FFT(channel) x FFT(LA taps), kept in ar_/ai_
      for (int i = 0; i < nfft; i++) begin fr[i] = (i < u_ch.np) ? u_ch.p[i] : 0.0; fi[i] = 0.0; end
      fft(nfft, 0);
      for (int i = 0; i < nfft; i++) begin ar_[i] = fr[i]; ai_[i] = fi[i]; end
      for (int i = 0; i < nfft; i++) begin fr[i] = (i < u_la.nh) ? u_la.h[i] : 0.0; fi[i] = 0.0; end
      fft(nfft, 0);
      for (int i = 0; i < nfft; i++) begin
        tr = ar_[i] * fr[i] - ai_[i] * fi[i];
        ai_[i] = ar_[i] * fi[i] + ai_[i] * fr[i];
        ar_[i] = tr;
      end
    end
    for (int s = 0; s < NSET; s++) begin
      n = ncl + u_fe.nh[s] - 1;
      if (direct) begin
        for (int i = 0; i <= n; i++) ps[s][i] = 0.0;
        for (int i = 0; i < ncl; i++) begin
          c = cl[i];
          for (int j = 0; j < u_fe.nh[s]; j++) ps[s][i + j] += c * u_fe.h[s][j];
        end
      end else begin
        for (int i = 0; i < nfft; i++) begin fr[i] = (i < u_fe.nh[s]) ? u_fe.h[s][i] : 0.0; fi[i] = 0.0; end
        fft(nfft, 0);
        for (int i = 0; i < nfft; i++) begin
          tr = ar_[i] * fr[i] - ai_[i] * fi[i];
          fi[i] = ar_[i] * fi[i] + ai_[i] * fr[i];
          fr[i] = tr;
        end
        fft(nfft, 1);
        for (int i = 0; i < n; i++) ps[s][i] = fr[i];
      end
      // drop a tail below 1e-6 of the peak (numerically nothing)
      pk = 0.0;
      for (int i = 0; i < n; i++) if ((ps[s][i] < 0 ? -ps[s][i] : ps[s][i]) > pk) pk = (ps[s][i] < 0 ? -ps[s][i] : ps[s][i]);
      while (n > 1 && (ps[s][n-1] < 0 ? -ps[s][n-1] : ps[s][n-1]) < 1.0e-6 * pk) n--;
      ps[s][n] = 0.0;
      np[s] = n;
      for (int i = 0; i < n; i++) dps[s][i] = ps[s][i + 1] - ps[s][i];
      dps[s][n] = 0.0;
      if (!(pk > 0.0 && rnm::finite(pk))) rnm::check(0, $sformatf("composed pulse of setting %0d non-zero and finite", s));
      if (!(n / R + 2 < 16000)) rnm::check(0, $sformatf("composed pulse of setting %0d within the far end's ring", s));
    end
    if ($test$plusargs("print_pulse"))
      for (int s = 0; s < NSET; s += 5)
        $display("MODEL pulse %0d: n %0d p[100] %.9e p[n/3] %.9e p[n/2] %.9e", s, np[s], ps[s][100], ps[s][np[s] / 3], ps[s][np[s] / 2]);
  endfunction

  function automatic void load_all();
    string path;
    path = rnm::params_path();
    ui   = rnm::need1(path, "ui");
    dt   = rnm::need1(path, "dt");
    tclk = rnm::need1(path, "tclk");
    rnm::check((ui > 62.0e-12 && ui < 63.0e-12) || (ui > 49.5e-12 && ui < 50.5e-12),
               $sformatf("ui = %.6g s is 62.5 ps (16 Gb/s) or 50 ps (20 Gb/s)", ui));
    R = int'(ui / dt);             // int' rounds to the nearest
    rnm::check(R > 8 && (ui / dt - real'(R)) < 1.0e-6 && (real'(R) - ui / dt) < 1.0e-6, "ui is a whole number of dt");
    rnm::check(tclk > 1.99 * ui && tclk < 2.01 * ui, "tclk is two UI");
    half_ps = real'(longint'(2.0 * tclk * 1.0e15 + 0.5)) / 1000.0;
    void'(rnm::need1(path, "vdd"));
    u_ch.load(path);
    u_fe.load(path);
    u_la.load(path);
    u_dac.load(path);
    u_pi.load(path, tclk, ui);
    u_sa.load(path);
    u_sb.load(path);
    pt0 = u_ch.t0 + u_fe.t0 + u_la.t0;
    iso_quiet = $test$plusargs("iso_blocks_pad_noise");
    compose();
    $display("MODEL loaded %s: channel %s (%0d points), pulse delay %.2f ps, LA offset %.3f mV, la_gain %.3f",
             path, u_ch.name, u_ch.np, pt0 * 1e12, u_la.v0 * 1e3, u_la.gain);
    loaded = 1;
    // a parameter file that failed its checks gives no run: stop here, the case counts as not finished
    if (rnm::fails != 0) begin
      $display("MODEL parameter checks failed: %0d; the lane is not run", rnm::fails);
      $display("RESULT finished = 0");
      $display("RESULT assertion_failures = %0d", rnm::fails);
      $finish;
    end
  endfunction

  // ---------------------------------------------------------------- the data path
  // noise-free sum_k a_k P_S(t - k UI), the far end's bits (k >= 0; bits before t = 0 are idle)
  function automatic real sig(int s, real t);
    real x, f, acc;
    int kmax, kmin, i, k, n;
    x = (t - pt0) / dt;
    if (x < 0.0) return 0.0;
    kmax = int'($floor(x / real'(R)));
    i = int'($floor(x - real'(kmax) * real'(R)));
    f = x - real'(kmax) * real'(R) - real'(i);
    n = np[s];
    kmin = kmax - (n - 1 - i) / R;
    if (kmin < 0) kmin = 0;
    u_far.window_ok(kmin, kmax);
    acc = 0.0;
    k = kmax;
    while (k >= kmin) begin
      acc += u_far.ar[k & (u_far.RING - 1)] * (ps[s][i] + f * dps[s][i]);
      k--;
      i += R;
    end
    return acc;
  endfunction

  // rms noise at the decision node: the pad's noise through the setting and the LA's normalised taps
  // (fe_noise) and the afe's own (la_noise). By
  // default it stays on with iso = 1 (the architecture's trim votes on noisy decisions); with
  // +iso_blocks_pad_noise the isolation removes the pad's share while iso = 1 (la_noise only).
  bit iso_quiet = 0;
  function automatic real sigma_now();
    if (iso && iso_quiet) return u_la.noise;
    return $sqrt(u_fe.sigma_fe() ** 2 + u_la.noise ** 2);
  endfunction

  // one decision of a sampler whose clock crosses at t_ck
  function automatic logic decide(bit which180, real t_ck);
    real t, v, g;
    if (which180) t = u_sb.instant(t_ck); else t = u_sa.instant(t_ck);
    g = u_fe.in_gain();
    v = ((g != 0.0) ? g * sig(boost, t) : 0.0) + u_dac.v() + u_fe.off_la();
    if (!rnm::finite(v)) rnm::check(0, "LA input finite");
    if (which180) return u_sb.decide(v, sigma_now(), u_la.gain);
    else          return u_sa.decide(v, sigma_now(), u_la.gain);
  endfunction

  // ---------------------------------------------------------------- the clock loop
  initial begin
    real t_launch, phi, phib, apmax;
    longint m;
    load_all();
    u_pi.start();
    apmax = (u_sa.ap > u_sb.ap) ? u_sa.ap : u_sb.ap;
    m = 0;
    forever begin
      phi = u_pi.phi;
      t_launch = real'(4 * m + 3) * tclk + phi + apmax + LAUNCH_GAP;
      if (t_launch * 1e12 < $realtime) rnm::check(0, "ck2g launch edge not in the past");
      if (t_launch * 1e12 > $realtime) #(t_launch * 1e12 - $realtime);
      phi  = u_pi.phi;
      phib = u_pi.phib;
      for (int i = 0; i < 4; i++) begin
        s180[i] = decide(1'b1, real'(4 * m + i) * tclk + phib);
        s0[i]   = decide(1'b0, real'(4 * m + i) * tclk + phi);
      end
      ck2g = 1'b0;
      #(half_ps);
      ck2g = 1'b1;
      m++;
      ngroups = m;
    end
  end

  // ---------------------------------------------------------------- bathtub and waveforms (bench calls)
  // benchlib's PRBS7: x^7 + x^6 + 1 from seed 0x7F, the output bit the state's MSB
  function automatic void prbs7_bits(int n, ref byte b[$]);
    logic [6:0] st;
    logic nb;
    st = 7'h7F;
    b.delete();
    for (int i = 0; i < n; i++) begin
      nb = st[6] ^ st[5];
      b.push_back(st[6] ? 8'sd1 : -8'sd1);
      st = {st[5:0], nb};
    end
  endfunction

  // value and slope of sum_i a_i P_S(t - i UI) for a 127-periodic pattern (a_i = pr[i mod 127])
  real pr [127];
  function automatic void val_slope_periodic(int s, real t, output real v, output real sl);
    real x, f;
    int kmax, k, kk, i, n;
    x = (t - pt0) / dt;
    kmax = int'($floor(x / real'(R)));
    i = int'($floor(x - real'(kmax) * real'(R)));
    f = x - real'(kmax) * real'(R) - real'(i);
    n = np[s];
    v = 0.0; sl = 0.0;
    k = kmax;
    kk = kmax % 127;
    if (kk < 0) kk += 127;
    while (i < n) begin
      v  += pr[kk] * (ps[s][i] + f * dps[s][i]);
      sl += pr[kk] * dps[s][i];
      i += R;
      kk = (kk == 0) ? 126 : kk - 1;
    end
    sl = sl / dt;
  endfunction

  import "DPI-C" pure function real erfc(input real x);

  // BER(phase) of both samplers at the present codes, every bit of four PRBS7 periods, phases of
  // 0.1 ps over +-1 UI from each sampler's present instant. Writes PATH: phase_ps ber_0deg ber_180deg.
  task automatic bathtub(string path);
    byte b[$];
    int fd, nph, s;
    real tc [2], tau [2], thr [2];
    real peak, tp, base, sg2, v, sl, sg, ber [2], rj;
    int ipk;
    longint kx;
    prbs7_bits(127, b);
    for (int j = 0; j < 127; j++) pr[j] = real'(b[j]);
    s = boost;
    ipk = 0; peak = 0.0;
    for (int i = 0; i < np[s]; i++) if (ps[s][i] > peak) begin peak = ps[s][i]; ipk = i; end
    tp = pt0 + real'(ipk) * dt;                // the main cursor's time from its bit's edge
    tc[0] = u_pi.phi + u_sa.ap;                // present instants (modulo tclk)
    tc[1] = u_pi.phib + u_sb.ap;
    thr[0] = u_sa.thr(u_la.gain);
    thr[1] = u_sb.thr(u_la.gain);
    for (int x = 0; x < 2; x++) begin
      kx = longint'($floor((tc[x] - tp) / ui + 0.5));
      tau[x] = tc[x] - real'(kx) * ui;         // instant from the decided bit's edge
    end
    base = u_dac.v() + u_fe.off_la();
    sg2 = u_fe.sigma_fe() ** 2 + u_la.noise ** 2;
    rj = u_sa.rj;
    nph = int'($floor(ui / 0.1e-12 + 0.5));
    fd = $fopen(path, "w");
    rnm::check(fd != 0, {"bathtub file opens: ", path});
    $fdisplay(fd, "# eurus-span model bathtub: setting %0d, PI code %0d, DAC code %0d; instants from the decided bit's edge %.4f ps (0 deg) %.4f ps (180 deg); main cursor at %.4f ps",
              s, pi_code, dac_code, tau[0] * 1e12, tau[1] * 1e12, tp * 1e12);
    $fdisplay(fd, "# BER = mean over 508 bits (four PRBS7 periods) of Q(v sign / sigma), v at the LA input before limiting (DAC, input offset, sampler offset / la_gain), sigma^2 = fe_noise^2 + la_noise^2 + (slope x RJ)^2, Q from libm erfc");
    $fdisplay(fd, "# sigma_noise_mV %.4f rj_ps %.3f thr0_mV %.4f thr180_mV %.4f", $sqrt(sg2) * 1e3, rj * 1e12, thr[0] * 1e3, thr[1] * 1e3);
    $fdisplay(fd, "# phase_ps ber_0deg ber_180deg");
    for (int p = -nph; p <= nph; p++) begin
      for (int x = 0; x < 2; x++) begin
        // the pattern is 127-periodic (history included), so each of the four periods' bits has the
        // same value: the mean over the 508 bits is the mean over one period
        ber[x] = 0.0;
        for (int j = 0; j < 127; j++) begin
            val_slope_periodic(s, real'(j) * ui + tau[x] + real'(p) * 0.1e-12, v, sl);
            v = v + base - thr[x];
            sg = $sqrt(sg2 + (sl * rj) ** 2);
            if (!(rnm::finite(v) && rnm::finite(sg) && sg > 0.0)) rnm::check(0, "bathtub value and sigma finite");
            ber[x] += 0.5 * erfc(v * real'(b[j]) / sg / 1.4142135623730951);
          end
        ber[x] = ber[x] / 127.0;
      end
      $fdisplay(fd, "%.1f %.6e %.6e", real'(p) * 0.1, ber[0], ber[1]);
    end
    $fclose(fd);
  endtask

  // Waveforms at the present codes on the dt grid over nbits of benchlib's PRBS7 (seed 0x7F, bit 0's
  // edge at t = 0, idle before and after): t, the LA input node (CTLE output + DAC, no LA taps),
  // the decision node (LA input through the LA's linear taps, before limiting), the sampler input
  // (the LA's DC transfer of it, plus each sampler's kickback after its clock edges, signed by its
  // decision there). And the sampling instants of both samplers (nominal, no RJ).
  task automatic dump_wave(string path, string path_inst, int nbits);
    byte b[$];
    int fd, s, nce, npts;
    real ce [$];
    real v1a [$];
    real v2a [], v4a [];
    real t, x, xf, f, v1, v2, tend;
    int kmax;
    int i0, i;
    prbs7_bits(nbits, b);
    s = boost;
    nce = u_ch.np + u_fe.nh[s] - 1;
    for (int k = 0; k <= nce; k++) ce.push_back(0.0);
    for (int k = 0; k < u_ch.np; k++)
      for (int j = 0; j < u_fe.nh[s]; j++) ce[k + j] += u_ch.p[k] * u_fe.h[s][j];
    tend = real'(nbits) * ui + pt0 + 8.0 * ui;
    npts = int'(tend / dt);
    u_la.outside = 0;
    fd = $fopen(path, "w");
    rnm::check(fd != 0, {"waveform file opens: ", path});
    $fdisplay(fd, "# eurus-span model waveforms: setting %0d, PI code %0d, DAC code %0d (dac_v %.4f mV), %0d PRBS7 bits from seed 0x7F, bit 0's edge at t = 0",
              s, pi_code, dac_code, u_dac.v() * 1e3, nbits);
    $fdisplay(fd, "# t_s v_la_in_V v_decision_V v_sampler_in_V (the LA's DC transfer of the decision node plus both samplers' kickback after their clock edges)");
    v2a = new[npts];
    v4a = new[npts];
    for (int n = 0; n < npts; n++) begin
      t = real'(n) * dt;
      // LA input node: channel (*) front end, delay ch_t0 + fe_t0
      v1 = 0.0;
      x = (t - u_ch.t0 - u_fe.t0) / dt;
      if (x >= 0.0) begin
        kmax = int'($floor(x / real'(R)));
        xf = x - real'(kmax) * real'(R); i0 = int'($floor(xf)); f = xf - real'(i0);
        for (int k = kmax; k >= 0; k--) begin
          i = i0 + int'(kmax - k) * R;
          if (i >= nce) break;
          if (k < nbits) v1 += real'(b[k]) * (ce[i] + f * (ce[i + 1] - ce[i]));
        end
      end
      v2 = 0.0;
      x = (t - pt0) / dt;
      if (x >= 0.0) begin
        kmax = int'($floor(x / real'(R)));
        xf = x - real'(kmax) * real'(R); i0 = int'($floor(xf)); f = xf - real'(i0);
        for (int k = kmax; k >= 0; k--) begin
          i = i0 + int'(kmax - k) * R;
          if (i >= np[s]) break;
          if (k < nbits) v2 += real'(b[k]) * (ps[s][i] + f * (ps[s][i + 1] - ps[s][i]));
        end
      end
      v1 += u_dac.v();
      v2 += u_dac.v();
      v1a.push_back(v1);
      v2a[n] = v2;
      v4a[n] = u_la.limit(v2);
    end
    // the samplers' kickback: after each clock edge in the window, its sampler's kick, signed by the
    // decision it takes there (the decision node at the edge + aperture against its threshold)
    for (int m = -2; real'(m) * tclk < tend; m++) begin
      for (int x = 0; x < 2; x++) begin
        real te, td, vd, ap, thr, kt0;
        int id, ia, ib, nk;
        logic dcs;
        if (x == 0) begin te = u_pi.phi;  ap = u_sa.ap; thr = u_sa.thr(u_la.gain); kt0 = u_sa.kick_t0; nk = u_sa.nkick; end
        else        begin te = u_pi.phib; ap = u_sb.ap; thr = u_sb.thr(u_la.gain); kt0 = u_sb.kick_t0; nk = u_sb.nkick; end
        te = te + real'(m) * tclk;
        td = te + ap;
        id = int'($floor(td / dt));
        if (id < 0 || id + 1 >= npts) continue;
        vd = v2a[id] + (td / dt - real'(id)) * (v2a[id + 1] - v2a[id]);
        dcs = vd - thr > 0.0;
        ia = int'($ceil((te + kt0) / dt));
        ib = ia + nk;
        if (ia < 0) ia = 0;
        if (ib > npts) ib = npts;
        for (int n = ia; n < ib; n++)
          v4a[n] += (x == 0) ? u_sa.kick_at(real'(n) * dt, te, dcs, dt) : u_sb.kick_at(real'(n) * dt, te, dcs, dt);
      end
    end
    for (int n = 0; n < npts; n++)
      $fdisplay(fd, "%.6e %.6e %.6e %.6e", real'(n) * dt, v1a[n], v2a[n], v4a[n]);
    $fclose(fd);
    rnm::check(u_la.outside == 0, $sformatf("the LA input stayed within la_vin [%.4g, %.4g] V over the dump (%0d of %0d points beyond)",
               u_la.vin[0], u_la.vin[u_la.nt - 1], u_la.outside, npts));
    fd = $fopen(path_inst, "w");
    rnm::check(fd != 0, {"instants file opens: ", path_inst});
    $fdisplay(fd, "# sampler instant_s (nominal: n tclk + pi_ck/pi_ckb + samp_ap, no RJ); phase unwrapped from the present code");
    for (int n = -4; real'(n) * tclk < tend; n++) begin
      t = real'(n) * tclk + u_pi.phib + u_sb.ap;
      if (t >= 0.0 && t < tend) $fdisplay(fd, "180 %.6e", t);
      t = real'(n) * tclk + u_pi.phi + u_sa.ap;
      if (t >= 0.0 && t < tend) $fdisplay(fd, "0 %.6e", t);
    end
    $fclose(fd);
  endtask
endmodule
