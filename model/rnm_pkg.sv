// eurus-span real-number model: what every model block shares (no block of its own).
// The global assertion-failure counter (printed at the end by the bench top), the reader of the
// parameter file model_params.txt (lines "name count v1 .. vcount", '#' comments; format in the
// parameter-file note of the helpers), finiteness tests and a seeded Gaussian source
// (xorshift64* uniform, Box-Muller).
`timescale 1ps/1fs
package rnm_pkg;
  localparam int NSET = 16;          // boost settings
  localparam int MAXC = 65536;       // channel pulse points, max
  localparam int MAXF = 32768;       // front-end taps a setting, max (15.5k at tt: the CTLE's low-frequency tail)
  localparam int MAXL = 8192;        // LA taps, max
  localparam int MAXP = MAXC + MAXF + MAXL;   // composed pulse points, max
  localparam int MAXT = 1024;        // LA DC-transfer points, max
  localparam int MAXK = 512;         // sampler kick-table points, max

  // static methods of a class: Verilator compiles each once instead of inlining it at every call
  class rnm;
    static int fails = 0;                 // assertion failures, all blocks
    static int printed = 0;
    static real q[$];                        // the values of the last array read

    static function automatic void check(bit ok, string what);
      if (!ok) begin
        fails++;
        if (printed < 40) begin
          $display("ASSERTION FAILED at %0.3f ns: %s", $realtime / 1000.0, what);
          printed++;
        end
      end
    endfunction

    static function automatic bit finite(real x);
      return (x == x) && (x < 1.0e30) && (x > -1.0e30);
    endfunction

    static function automatic string params_path();
      string p;
      if (!$value$plusargs("params=%s", p)) begin
        check(0, "no +params=PATH given");
        p = "model_params.txt";
      end
      return p;
    endfunction

    // Read array NAME into q; returns its count, -1 if absent, -2 if the file cannot be opened.
    static function automatic int rd(string path, string name);
      int fd, n, r;
      string tok, rest;
      real v;
      q.delete();
      fd = $fopen(path, "r");
      if (fd == 0) return -2;
      while (!$feof(fd)) begin
        r = $fscanf(fd, "%s", tok);
        if (r != 1) break;
        if (tok.substr(0, 0) == "#" || tok != name) begin
          r = $fgets(rest, fd);
          continue;
        end
        r = $fscanf(fd, "%d", n);
        if (r != 1) begin $fclose(fd); return -3; end
        for (int i = 0; i < n; i++) begin
          r = $fscanf(fd, "%e", v);
          if (r != 1) begin $fclose(fd); return -3; end
          q.push_back(v);
        end
        $fclose(fd);
        return n;
      end
      $fclose(fd);
      return -1;
    endfunction

    // A required array: present, non-empty, of count n_expect (if > 0, else at most n_max), all finite.
    static function automatic int need(string path, string name, int n_expect, int n_max);
      int n;
      n = rd(path, name);
      check(n > 0, $sformatf("parameter %s present and non-empty in %s (read %0d)", name, path, n));
      if (n_expect > 0) check(n == n_expect, $sformatf("parameter %s has %0d values, %0d expected", name, n, n_expect));
      check(n <= n_max, $sformatf("parameter %s has %0d values, the model holds %0d", name, n, n_max));
      foreach (q[i]) check(finite(q[i]), $sformatf("parameter %s[%0d] finite", name, i));
      if (n < 1) begin q.delete(); q.push_back(0.0); n = 1; end
      if (n > n_max) n = n_max;
      return n;
    endfunction

    static function automatic real need1(string path, string name);
      void'(need(path, name, 1, 1));
      return q[0];
    endfunction

    // xorshift64* uniform in (0, 1)
    static function automatic real urand(inout longint unsigned s);
      s = s ^ (s >> 12);
      s = s ^ (s << 25);
      s = s ^ (s >> 27);
      return (real'((s * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    static function automatic real gauss(inout longint unsigned s);
      real u1, u2;
      u1 = urand(s);
      u2 = urand(s);
      return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    static function automatic longint unsigned seed_of(int seed, int stream);
      longint unsigned s;
      s = 64'h9E3779B97F4A7C15 * (longint'(seed) + 1) ^ (64'hD1B54A32D192ED03 * (longint'(stream) + 7));
      if (s == 0) s = 1;
      return s;
    endfunction
  endclass
endpackage
