// eurus-span model: the 6-bit offset DAC. dac_v[code] (V, differential) is added at the LA input;
// offset binary, code 32 = zero, a higher code gives more ones.
`timescale 1ps/1fs
module os_dac (
  input logic [5:0] code
);
  import rnm_pkg::*;
  real dac [64];

  function automatic void load(string path);
    void'(rnm::need(path, "dac_v", 64, 64));
    for (int i = 0; i < 64; i++) dac[i] = rnm::q[i];
    for (int i = 1; i < 64; i++)
      rnm::check(dac[i] > dac[i-1], $sformatf("dac_v increasing at code %0d (%.4g -> %.4g)", i, dac[i-1], dac[i]));
    rnm::check(dac[32] > -0.01 && dac[32] < 0.01, $sformatf("dac_v[32] = %.4g V near zero", dac[32]));
  endfunction

  function automatic real v();
    return dac[code];
  endfunction

  always @(code) rnm::check(!$isunknown(code) && code <= 6'd63, "os_dac code known, 0..63");
endmodule
