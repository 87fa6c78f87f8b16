* rx_lane: the whole receive lane, pad to d[7:0] at 2 GHz (hand-written level, eurus-span).
* afe (rx_term, rx_iso, ctle, la, bias) -> sp/sn -> slice (samplers, retiming, 2 x demux14) -> d[7:0], ck2g;
* clkgen (two ckrx, pi, cml_lim, c2mos, 2 x tspc_div2) makes ck/ckb (8 GHz), ck4 (4 GHz) and ck2 (2 GHz) from
* the bench quadrature clocks, which arrive at ip, in, qp, qn through 50 ohm a side; the PI's code arrives as
* its 18 thermometer and polarity lines pt0..pt15, pni, pnq, static CMOS levels from the logic's one register
* bank (netlist/clkgen.sp gives the decode); bias's vbnp (the clock path's tail bias) is exported by afe for
* clkgen. d0 is the earliest bit (netlist/slice.sp).
* Three supply pins, one a level, all at vdd: vdda (afe: termination, isolation, CTLE, LA, DAC, bias),
* vddc (clkgen: clock receivers, PI, limiter, c2mos, dividers) and vddd (slice: samplers, retiming,
* demultiplexers, ck2g), so that the analog front end, the clock path and the data slice each draw on their own supply (as they would
* be routed apart on a die, to keep the clock path's and the slice's switching off the front end), and
* the lane bench measures each level's current apart (energy per bit by block). One ground, vss.
* Every net between the blocks carries a wire load of 0.15 fF x wire to vss.
.subckt rx_lane padp padn vref ip in qp qn r0 r1 r2 r3 c0 c1 c2 c3 os0 os1 os2 os3 os4 os5
+ pt0 pt1 pt2 pt3 pt4 pt5 pt6 pt7 pt8 pt9 pt10 pt11 pt12 pt13 pt14 pt15 pni pnq
+ iso d0 d1 d2 d3 d4 d5 d6 d7 ck2g vdda vddc vddd vss
Xafe padp padn vref sp sn r0 r1 r2 r3 c0 c1 c2 c3 os0 os1 os2 os3 os4 os5 iso vbnp vdda vss afe
Xclk ip in qp qn pt0 pt1 pt2 pt3 pt4 pt5 pt6 pt7 pt8 pt9 pt10 pt11 pt12 pt13 pt14 pt15 pni pnq vbnp
+ ck ckb ck4 ck2 vddc vss clkgen
Xslc sp sn ck ckb ck4 ck2 d0 d1 d2 d3 d4 d5 d6 d7 ck2g vddd vss slice
* wire loads on the nets between the blocks
Cwsp sp vss {0.15f*wire}
Cwsn sn vss {0.15f*wire}
Cwvbnp vbnp vss {0.15f*wire}
Cwck ck vss {0.15f*wire}
Cwckb ckb vss {0.15f*wire}
Cwck4 ck4 vss {0.15f*wire}
Cwck2 ck2 vss {0.15f*wire}
.ends rx_lane
