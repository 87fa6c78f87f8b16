// deser: 8:32 deserialiser and the 500 MHz word clock of eurus-span.
// A 2-bit counter on ck2g numbers the four bytes of a word (k = 0..3). Byte k, as registered by
// capture, lands in word bits 8k+7..8k: bit 8k+j of a word is d[j] of the k-th ck2g cycle of that word,
// so word bit 0 is the earliest bit received and bit 31 the latest. Only latency is arbitrary (which
// ck2g cycle counts as k = 0); the order is never changed.
// wck = ck2g/4 comes from a register (the divider), high for two ck2g cycles and low for two. The
// assembled word (wbuf) is loaded on the ck2g edge where k = 3 ends, and wck rises one ck2g edge
// later, so wbuf is stable for 0.5 ns before and 1.5 ns after the wck edge that registers it into
// `word`; nothing in the wck domain samples a value that changes on the same edge.
module deser (
  input  logic        ck2g,    // 2 GHz capture clock
  input  logic        rst_n,   // ck2g-domain reset: asynchronous assertion, synchronous release
  input  logic [7:0]  q,       // byte from capture, q[0] the earliest bit
  output logic        wck,     // 500 MHz word clock, a register output
  output logic [31:0] word     // the word on wck, bit 0 the earliest bit
);
  logic [1:0]  k;       // byte number within the word
  logic [23:0] sh;      // bytes 0..2 of the word being assembled
  logic [31:0] wbuf;    // the last whole word, ck2g domain

  always_ff @(posedge ck2g or negedge rst_n) begin
    if (!rst_n) begin
      k   <= 2'd0;
      wck <= 1'b0;
    end else begin
      k   <= k + 2'd1;
      wck <= (k == 2'd0) || (k == 2'd1);  // rises on the edge after wbuf is loaded, 2 cycles high
    end
  end

  always_ff @(posedge ck2g) begin
    case (k)
      2'd0: sh[7:0]   <= q;
      2'd1: sh[15:8]  <= q;
      2'd2: sh[23:16] <= q;
      default: wbuf   <= {q, sh};         // k = 3: the fourth byte is the latest, bits 31..24
    endcase
  end

  always_ff @(posedge wck) word <= wbuf;
endmodule
