* slice: two StrongARM samplers (0 deg on ck, 180 deg on ckb), retiming onto the falling edge of ck,
* two 1:4 demultiplexers clocked by ck4 (4 GHz) and ck2 (2 GHz), and ck2g, the 2 GHz capture clock.
*
* ---- BIT ORDER (written once, here; the RTL uses the same) ----------------------------------------
* d0 is the earliest bit received and d7 the latest, within each 8-bit word:
*   d0 = 180 deg sample, d1 = 0 deg sample one UI later, d2 = 180 deg, d3 = 0 deg, ... d6 = 180 deg,
*   d7 = 0 deg (the pair in each demux slot is 180 deg first: the retimer below pairs the 180 deg bit
*   sampled on ck fall with the 0 deg bit sampled on the following ck rise).
*   demux on the 180 deg path (r1): q0 q1 q2 q3 -> d0 d2 d4 d6; on the 0 deg path (r0): -> d1 d3 d5 d7.
* ---- ck2g EDGE CONVENTION -------------------------------------------------------------------------
* ck2g = NOT ck2, buffered (three inverters). d[7:0] are LAUNCHED by the FALLING edge of ck2g (the
* demux flip-flops fire on the ck2 rise; d[7:0] change together within 2 to 7 ps BEFORE ck2g falls,
* all corners, since the buffer is a little slower than the flip-flops); the SAFE CAPTURE edge is the
* RISING edge of ck2g, mid-way (about 250 ps) between launches. The capture edge the benches use is
* written once, as CAPTURE_EDGE in bench/benchlib.py; the lane bench fails if the d changes lie nearer it
* than the launching edge.
* -------------------------------------------------------------------------------------------------
*
* Retiming (C2MOS latches, written here as devices; each is a clocked inverter, then an inverter):
*   0 deg:   s0p --[latch transparent while ck low]-- r0x --[inv]-- r0     (r0 changes after ck falls)
*   180 deg: s1n --[latch transparent while ck high]-- m1 --[latch transparent while ck low]-- r1x
*            --[inv]-- r1                                                    (r1 changes after ck falls)
* The sampler outputs change about 30-40 ps after their clock rises and hold (SR latch) until the
* next decision, so both latches capture them half a period later; r0 and r1 both change just after
* ck falls, mid-way between the ck4 edges (ck4 follows ck rises), where the demux samples them.
* At each ck fall r1 takes the 180 deg bit from the ck fall before and r0 the 0 deg bit from the ck
* rise between: the 180 deg bit of the pair is the earlier one.
*
* Wire caps {0.15f*wire} on every net between leaves and on every inner net of the gates written
* here; the ports get theirs from the level above.

.subckt slice inp inn ck ckb ck4 ck2 d0 d1 d2 d3 d4 d5 d6 d7 ck2g vdd vss

Xs0   inp inn ck  s0p s0n vdd vss sampler
Xs180 inp inn ckb s1p s1n vdd vss sampler

* ---- 0 deg retime latch (transparent while ck low), input s0p ----
* 2 fins: clocked-inverter data pull-up; moves r0x (one inverter gate and wire) in about 10 ps
N1 n01 s0p vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: clock pull-up (ck low = transparent), at the output side to limit charge sharing
N2 r0x ck n01 vdd pmos_lvt l=20n nfin=2
* 2 fins: clock pull-down (ckb high = transparent), as N2
N3 r0x ckb n02 vss nmos_lvt l=20n nfin=2
* 2 fins: data pull-down, as N1
N4 n02 s0p vss vss nmos_lvt l=20n nfin=2
* 2 fins: output inverter pull-up; drives one demux14 d input (8 fins) and wire
N5 r0 r0x vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: output inverter pull-down, as N5
N6 r0 r0x vss vss nmos_lvt l=20n nfin=2

* ---- 180 deg first latch (transparent while ck high), input s1n ----
* 2 fins: clocked-inverter data pull-up, as N1
N7 n11 s1n vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: clock pull-up (ckb low = transparent)
N8 m1 ckb n11 vdd pmos_lvt l=20n nfin=2
* 2 fins: clock pull-down (ck high = transparent)
N9 m1 ck n12 vss nmos_lvt l=20n nfin=2
* 2 fins: data pull-down, as N7
N10 n12 s1n vss vss nmos_lvt l=20n nfin=2

* ---- 180 deg second latch (transparent while ck low), input m1; the same as the 0 deg latch ----
* 2 fins: as N1, so r1 and r0 change at the same time after ck falls
N11 n21 m1 vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: as N2
N12 r1x ck n21 vdd pmos_lvt l=20n nfin=2
* 2 fins: as N3
N13 r1x ckb n22 vss nmos_lvt l=20n nfin=2
* 2 fins: as N4
N14 n22 m1 vss vss nmos_lvt l=20n nfin=2
* 2 fins: output inverter pull-up, as N5
N15 r1 r1x vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: output inverter pull-down, as N6
N16 r1 r1x vss vss nmos_lvt l=20n nfin=2

* ---- demultiplexers (q0 earliest); see the bit order above ----
Xd180 r1 ck4 ck2 d0 d2 d4 d6 vdd vss demux14
Xd0   r0 ck4 ck2 d1 d3 d5 d7 vdd vss demux14

* ---- ck2g = NOT ck2, three inverters (1:2:4 taper) ----
* 2 fins: first buffer stage pull-up, a light load on ck2
N17 g1 ck2 vdd vdd pmos_lvt l=20n nfin=2
* 2 fins: first stage pull-down
N18 g1 ck2 vss vss nmos_lvt l=20n nfin=2
* 4 fins: second stage pull-up (taper of 2)
N19 g2 g1 vdd vdd pmos_lvt l=20n nfin=4
* 4 fins: second stage pull-down
N20 g2 g1 vss vss nmos_lvt l=20n nfin=4
* 8 fins: output stage pull-up; drives the capture flops' clock net (about 5 fF) in about 10 ps
N21 ck2g g2 vdd vdd pmos_lvt l=20n nfin=8
* 8 fins: output stage pull-down
N22 ck2g g2 vss vss nmos_lvt l=20n nfin=8

* ---- wire caps on the nets between leaves and the inner nets of the gates above ----
CW1 s0p vss {0.15f*wire}
CW2 s0n vss {0.15f*wire}
CW3 s1p vss {0.15f*wire}
CW4 s1n vss {0.15f*wire}
CW5 n01 vss {0.15f*wire}
CW6 n02 vss {0.15f*wire}
CW7 r0x vss {0.15f*wire}
CW8 r0 vss {0.15f*wire}
CW9 n11 vss {0.15f*wire}
CW10 n12 vss {0.15f*wire}
CW11 m1 vss {0.15f*wire}
CW12 n21 vss {0.15f*wire}
CW13 n22 vss {0.15f*wire}
CW14 r1x vss {0.15f*wire}
CW15 r1 vss {0.15f*wire}
CW16 g1 vss {0.15f*wire}
CW17 g2 vss {0.15f*wire}
.ends slice
