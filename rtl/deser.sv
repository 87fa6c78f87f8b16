// deser: 8:32 deserialiser and the 500 MHz word clock of eurus-span.
// A 2-bit counter on ck2g numbers the four bytes of a word (k = 0..3). Byte k, as registered by
// capture, lands in word bits 8k+7..8k: bit 8k+j of a word is d[j] of the k-th ck2g cycle of that word,
// so word bit 0 is the earliest bit received and bit 31 the latest. Only latency is arbitrary (which
// ck2g cycle counts as k = 0); the order is never changed.
// wck = ck2g/4 comes from a register (the divider), high for two ck2g cycles and low for two. The
// assembled word (wbuf) is loaded on the ck2g edge where k = 3 ends, and wck rises one ck2g edge
// later, so wbuf is stable for 0.5 ns before and 1.5 ns after the wck edge that registers it into
// `word`; nothing in the wck domain samples a value that changes on the same edge.
// Resets: k and the divider take the ck2g domain's reset (rst_n); `word`, a wck-domain register, takes
// the wck domain's (wrst_n), which holds it at 0 through the first two wck edges after the release.
// The first of them comes before wbuf holds a whole word (wck rises one ck2g edge after the release,
// wbuf loads three edges later), so under the ck2g domain's reset `word` would take an unknown wbuf.
// sh and wbuf have no reset: data registers, each written before `word` takes it.
// The edge samples (eq, from their own capture) take the same path beside the data (esh, ebuf, eword),
// so eword bit i is the edge sample taken before word bit i.
// The divider register is wck_q; wck leaves it through one buffer cell, u_wck_buf (under `SYNTHESIS`
// an ASAP7 LVT BUFx4, the flow's library in flow/config.mk; a plain assign in simulation and lint), so
// that the flow's SDC can create the generated word clock on a gate after the register
// (flow/constraint.sdc): one created on the divider register's own output crashes the clock-tree
// builder (signoff help closing).
module deser (
  input  logic        ck2g,    // 2 GHz capture clock
  input  logic        rst_n,   // ck2g-domain reset: asynchronous assertion, synchronous release
  input  logic        wrst_n,  // wck-domain reset: asynchronous assertion, release synchronous to wck
  input  logic [7:0]  q,       // byte from capture, q[0] the earliest bit
  input  logic [7:0]  eq,      // the edge samples' byte, eq[j] the one before q[j]
  output logic        wck,     // 500 MHz word clock: the divider register through one buffer
  output logic [31:0] word,    // the word on wck, bit 0 the earliest bit
  output logic [31:0] eword    // the edge samples' word, bit i the one before word bit i
);
  logic [1:0]  k;       // byte number within the word
  logic [23:0] sh;      // bytes 0..2 of the word being assembled
  logic [31:0] wbuf;    // the last whole word, ck2g domain
  logic [23:0] esh;     // the same for the edge samples
  logic [31:0] ebuf;
  logic        wck_q;   // the divider register (ck2g / 4)

  always_ff @(posedge ck2g or negedge rst_n) begin
    if (!rst_n) begin
      k     <= 2'd0;
      wck_q <= 1'b0;
    end else begin
      k     <= k + 2'd1;
      wck_q <= (k == 2'd0) || (k == 2'd1);  // rises on the edge after wbuf is loaded, 2 cycles high
    end
  end

  always_ff @(posedge ck2g) begin
    case (k)
      2'd0: sh[7:0]   <= q;
      2'd1: sh[15:8]  <= q;
      2'd2: sh[23:16] <= q;
      default: wbuf   <= {q, sh};         // k = 3: the fourth byte is the latest, bits 31..24
    endcase
    case (k)
      2'd0: esh[7:0]   <= eq;
      2'd1: esh[15:8]  <= eq;
      2'd2: esh[23:16] <= eq;
      default: ebuf    <= {eq, esh};
    endcase
  end

`ifdef SYNTHESIS
  BUFx4_ASAP7_75t_L u_wck_buf (.A(wck_q), .Y(wck));  // kept by synthesis: a library cell instance
`else
  assign wck = wck_q;
`endif

  always_ff @(posedge wck or negedge wrst_n)
    if (!wrst_n) begin word <= '0; eword <= '0; end
    else begin word <= wbuf; eword <= ebuf; end
endmodule
