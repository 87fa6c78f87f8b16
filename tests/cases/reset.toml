# Stimulus of the reset bench (tests/reset/tb.sv, run by tests/reset/run.py; bench `reset` in
# signoff/eurus_span.toml). Times in ps.

ck2g_period_ps = 500        # 2 GHz, the lane's capture clock; it runs through the reset
reset_assert_ps = 100       # rst_n falls here, before the first ck2g edge (250 ps)
reset_hold_ck2g = 16        # rst_n stays low for 16 ck2g cycles (8 ns), then rises mid-cycle
# Word-clock cycles run after the release: the synchronisers (two ck2g and two wck edges), the whole
# trim of the 16 settings at the reset values (2096 words, docs/reference.md "Timing"), the wait for
# data, and the first settings of the eye scan (a setting's scan is 32 points x 68 words, then its
# ring walk and the tie rule's update, at about 4400 words). At 5000 words the bench makes 7,642,585
# checks (R7-2: the row reset_checks asks for 6,000,000), 191 signals a sample with the PI lines' bank
# and the tracking loop (15 outputs, 64 read-backs, 112 flip-flops).
run_wck_cycles = 5000
sample_delay_ps = 20        # each sample is taken this long after the edge
seed = 0x5EED0001           # the xorshift32 seed of the random bytes on d and e (tb.sv draws d, then e)

# The flip-flops the RTL deliberately leaves without reset: data registers whose first value is
# overwritten before it is used (capture's byte; deser's bytes being assembled and its word buffer,
# which `word` takes only after the wck domain's reset, rtl/deser.sv; and the same three for the edge
# samples beside them: the second capture's byte u_ecapture.q, deser's esh and ebuf, which `eword`
# takes only after the wck domain's reset, as `word` does). Every other flip-flop of rx_logic that
# yosys lists is sampled, with a reset or without one, so a register that loses its reset stays in
# the sampled set. A name here that yosys does not list as a flip-flop without reset is an error.
no_reset = ["u_capture.q", "u_deser.sh", "u_deser.wbuf", "u_ecapture.q", "u_deser.esh", "u_deser.ebuf"]
