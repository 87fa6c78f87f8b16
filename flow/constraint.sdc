# eurus-span: the SDC of rx_logic (the logic top), read by the ORFS flow (flow/config.mk) and by the
# flow bench's own OpenSTA sessions (flow/flow.py). Units of the asap7 Liberty: ps and fF.
# Before the clock tree the clocks are ideal; once ::clock_tree_built is 1 (flow/post_cts.tcl, and the
# bench's sessions on the routed layout) they are propagated, so the tree's insertion delay is timed
# against the port budgets below.

# ---- clocks
# ck2g: the 2 GHz capture clock from the lane's divider (500 ps).
set clk_period 500
create_clock -name ck2g -period $clk_period [get_ports ck2g]

# wck: the 500 MHz word clock, ck2g divided by 4 in deser (register u_deser.wck_q). Created on the output
# of the buffer cell after that register (u_deser.u_wck_buf, a BUFx4 instance in rtl/deser.sv), not on
# the register's own output, which crashes the clock-tree builder (signoff help closing).
create_generated_clock -name wck -source [get_ports ck2g] -divide_by 4 [get_pins {u_deser.u_wck_buf/Y}]

# Jitter of the lane's clocks beyond what the tree adds: 10 ps on setup, 5 ps on hold (a tightening).
set wck_unc_setup_ps 10
set wck_unc_hold_ps 5
set_clock_uncertainty -setup $wck_unc_setup_ps [all_clocks]
set_clock_uncertainty -hold $wck_unc_hold_ps [all_clocks]

# ---- drivers and loads
# ck2g and d[7:0] come from the slice's CMOS demultiplexer and divider outputs; a BUFx4 stands for them.
# e[7:0], the edge samples, are captured beside d on the same ck2g edge (rtl/rx_logic.sv): the same driver.
set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y [get_ports {ck2g d[*] e[*]}]
# The register bus comes from the host's logic on wck; a BUFx2 stands for its driver.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [get_ports {rst_n reg_addr[*] reg_we reg_wdata[*]}]
# Every output drives a few gate inputs and a short wire, in the host's logic or the lane's code
# switches: 5 fF (about five ASAP7 inputs and 10 um of wire).
set_load 5 [all_outputs]

# ---- derates: 5 % on cell and net delays, late and early, on clock and data paths alike, here in the
# SDC so that the flow's repair runs with them too.
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay

# ---- d[7:0] (and e[7:0] with it) against ck2g
# The data are launched by the FALLING edge of ck2g (rtl/capture.sv registers them on the rising edge).
# The lane bench prints when d changes at the port relative to that falling edge (d_to_ck2g_min_ps,
# d_to_ck2g_max_ps): the CI run on commit 6913171 of `signoff sim signoff/eurus_span.toml lane
# --corner tt,ss,ff` gave -3.6 / -0.1 ps at tt, -5.4 / +0.1 ps at ss, -2.8 / -0.4 ps at ff. Over the
# corners min -5.4, max +0.1 ps, a spread of 5.5 ps; widened by that spread on each side: -10.9 and
# +5.6 ps. They are relative to ck2g at the port (no -reference_pin), so the routed tree's insertion
# delay to the capture registers is timed against them (second review, case 5). The project rows
# d_ck2g_min and d_ck2g_max (signoff/eurus_span.toml) hold the lane's figures inside this window at every
# corner, so a circuit change that moves them fails a row; tests/test_sdc_rows.py keeps the two equal.
# e[7:0], the edge samples, are launched on the same falling edge and captured on the same rising edge as d
# (rtl/capture.sv, a second instance beside d's): the same window. The lane has no edge path yet (neither
# in transistors nor in the model), so no lane figure bears on e's window; it is d's by design.
set d_min_ps -10.9
set d_max_ps 5.6
set_input_delay -clock ck2g -clock_fall -max $d_max_ps [get_ports {d[*] e[*]}]
set_input_delay -clock ck2g -clock_fall -min $d_min_ps [get_ports {d[*] e[*]}]

# ---- the register bus and the code and status outputs against wck (2000 ps)
# The host's registers run on the word clock in step with ours: the budgets below count from the mean
# arrival of wck at this block's registers (signoff help timing: '-clock wck' before the tree, with a
# -reference_pin on the register nearest that mean after it).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival wck]
# reg_addr, reg_we and reg_wdata: the host's clock-to-output and wire take at most 30 % of the word
# period (600 ps); the earliest change is taken at that mean arrival itself (0 ps: no credit for the
# host's clock-to-output).
set_input_delay {*}$outside -max 600 [get_ports {reg_addr[*] reg_we reg_wdata[*]}]
set_input_delay {*}$outside -min 0 [get_ports {reg_addr[*] reg_we reg_wdata[*]}]
# reg_rdata, word, the flags and the codes go to the host's registers on wck (and the codes to the
# lane's switches, which settle for whole words): wire and the host's setup take at most 30 % of the
# period (600 ps); the host's hold needs nothing after the edge (0 ps).
set wck_outputs [get_ports {reg_rdata[*] word[*] done cal_err train_err lock_err boost[*] dac_code[*] iso}]
set_output_delay {*}$outside -max 600 $wck_outputs
set_output_delay {*}$outside -min 0 $wck_outputs

# ---- the PIs' 36 code lines against wck: one window after the edge (R7-5)
# pi_t[15:0], pi_ni and pi_nq (the data PI's 18 lines) and pe_t[15:0], pe_ni and pe_nq (the edge PI's 18)
# leave one bank of flip-flops (rtl/pi_lines.sv) on one wck edge; a code jump's runt on ck grows with the
# lines' spread at the PI, so every line must arrive inside one window after the wck edge at the
# registers' mean arrival, 25 ps wide (bench/pi_step.sp applies it); one bank, one window for all 36. The
# lines' delay scales with the corner (about 90 ps at WC, 45 at BC), so the window is the corner's: a
# session that reads one corner's Liberty (the sessions of flow/flow.py and flow/place.py) times that
# window. One that reads both (the flow's own repair and final report) cannot: it times the lines as the
# other outputs on wck (below 1400 ps, 0 ps hold). A line is one flip-flop's QN on its port, which no
# repair makes faster: timed against the span of the two windows, the repair put a buffer after the QN
# of each line, and one line's rise and fall then came 16 ps apart at WC instead of 10. The clock
# uncertainty moves all 36 together (one edge, one bank): it is added back, so the timer's checks are
# exactly arrival <= hi (setup) and arrival >= lo (hold).
# The routed lines (flow bench, 5 % derates), the 36 of the bank with the edge PI's, arrived 87.9 to
# 103.9 ps after the edge at WC and 44.3 to 55.2 ps at BC (`signoff sim signoff/eurus_span.toml flow` on
# the RTL of issue "Tracking mode in the logic", with the windows then at 75-100 and 30-55 ps: spreads of
# 16.0 and 10.9 ps); each corner's window, moved 8 ps later, is 25 ps wide round them. The 18 data-PI
# lines alone had arrived 80.8 to 93.3 and 39.1 to 46.1 ps; the wider bank loads the word clock's tree more.
#                corner  lo   hi  (ps after the wck edge)
set pi_windows {{slow  83 108} {fast  38  63}}
set pi_slow [expr {[llength [get_libs -quiet *_SS_*]] > 0}]
set pi_fast [expr {[llength [get_libs -quiet *_FF_*]] > 0}]
set pi_win_lo_ps 1e9
set pi_win_hi_ps -1e9
foreach w $pi_windows {
  lassign $w corner lo hi
  if {($corner eq "slow" && $pi_slow) || ($corner eq "fast" && $pi_fast)} {
    set pi_win_lo_ps [expr {min($pi_win_lo_ps, $lo)}]
    set pi_win_hi_ps [expr {max($pi_win_hi_ps, $hi)}]
  }
}
if {$pi_win_lo_ps > $pi_win_hi_ps} { error "constraint.sdc: the session reads neither corner's Liberty (SS, FF)" }
set pi_lines [get_ports {pi_t[*] pi_ni pi_nq pe_t[*] pe_ni pe_nq}]
if {$pi_slow && $pi_fast} {
  set_output_delay {*}$outside -max 600 $pi_lines
  set_output_delay {*}$outside -min 0 $pi_lines
} else {
  set_output_delay {*}$outside -max [expr {2000 - $pi_win_hi_ps - $wck_unc_setup_ps}] $pi_lines
  set_output_delay {*}$outside -min [expr {$wck_unc_hold_ps - $pi_win_lo_ps}] $pi_lines
}

# ---- the word handover, ck2g to wck
# wbuf (ck2g) -> word (wck) in rtl/deser.sv: wbuf loads only on the ck2g edge where k = 3 ends, and
# wck_q rises on the next ck2g edge (k counts from reset, so the two never meet on one edge): a word is
# launched 500 ps before the wck edge that registers it and held until 1500 ps after it. The timer
# pairs the setup check right (the ck2g edge 500 ps before); for hold it takes the ck2g edge that
# coincides with wck's, on which wbuf never changes, so the hold check moves three ck2g cycles on, to
# the edge where the next word is launched. The edge samples' word takes the same handover beside it
# (ebuf -> eword, loaded on the same edges): only the 32 word and the 32 eword registers are its endpoints.
set_multicycle_path -hold 3 -start -from [get_clocks ck2g] -to [get_cells {u_deser.word* u_deser.eword*}]

# ---- rst_n, asynchronous
# rst_n asserts asynchronously and is released through two-flop synchronisers on ck2g and on wck
# (rtl/rx_logic.sv), so no clock edge relates to it: its path to every reset pin is bounded to one ck2g
# period, clock latency aside, instead of a clocked check ...
set_max_delay 500 -ignore_clock_latency -from [get_ports rst_n]
# ... and its hold check is dropped: an asynchronous input has no hold relation to either clock.
set_false_path -hold -from [get_ports rst_n]

# ---- after the tree: propagated clocks
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
