v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pi: current-mode phase interpolator, 64 steps over one 8 GHz period (1.953 ps, 5.625 deg a step), its code as the
logic's 18 lines (the architecture's pi row; rtl/pi_lines.sv decodes them): t_j = 1 steers DAC unit j to the Q side, ni / nq make the I / Q sign negative.
Four fixed pairs on the loads R1 R2: I+ (NIA1 NIA2: ip on outn's side, so outp follows ip), I- (NIB1 NIB2: the same gates,
drains crossed), Q+ (NQA*), Q- (NQB*). No switch in any pair/tail stack: each pair's tail (NT*) is a mirror output, 4 times its
diode, its gate fed through a sign pass device and an RC filter from the diode NDI (I side) or NDQ (Q side), whose current is the
I or Q share of a 16-unit PMOS current DAC (100 uA at tt, from vbn through NB and the PMOS diode NPB). Unit j carries
u_j = w(j+1) - w(j) of the DAC, w(k) = tan(th)/(1 + tan(th)), th = k x 5.625 deg, symmetric, so the Q share at step k is w(k)
and atan(Q/I) = k x 5.625 deg for pairs whose output goes as their tail current; then each unit corrected (its note) for the
pairs' real law, by the minimax of the per-quadrant phase error of bench/pi.sp at tt, ss, ff and X4 (ff devices, R and C 20 % high), the smallest such correction.
Each unit steers through a PMOS (NSP_j, to dI, on when t_j is low) and an NMOS (NSN_j, to dQ, on when t_j is high), both
driven by t_j itself: no inverter. The sign: ni low connects the I+ tail's filter to dI and the I- tail's to the keep-alive
diode dK, ni high the reverse (nq likewise for Q), through NMOS pass devices and a local inverter. Keep-alive: 4 uA into each
of dI, dQ and dK, so no diode runs dry (a side that takes its first unit settles as fast as any other); the off sign's tail
mirrors dK's 4 uA, which cancels the on sign's keep-alive in the output.
Smoothing: each tail's gate sits behind RF (15 kohm x rscale) on CF (3 fF) and its own gate (5 fF): the tails follow a line
change with a time constant near 220 ps at tt (about 300 ps at ss, 150 ps at ff), so a one-step change moves the phase over
one or two clock periods, a 16-code jump over about four, and a line skewed by 25 ps moves a tail by about a tenth of its change.
The tails total 400 uA at tt (as 1/rscale from the bias cell's vbnp) on 410 ohm x rscale: I x R = 0.165 V. 80 transistors
(the former PI: 293, 164 of them a static decode).} -1400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -600 100 0 0 {name=p1 lab=ip}
C {iopin.sym} -600 200 0 0 {name=p2 lab=in}
C {iopin.sym} -600 300 0 0 {name=p3 lab=qp}
C {iopin.sym} -600 400 0 0 {name=p4 lab=qn}
C {iopin.sym} -600 500 0 0 {name=p5 lab=t0}
C {iopin.sym} -600 600 0 0 {name=p6 lab=t1}
C {iopin.sym} -600 700 0 0 {name=p7 lab=t2}
C {iopin.sym} -600 800 0 0 {name=p8 lab=t3}
C {iopin.sym} -600 900 0 0 {name=p9 lab=t4}
C {iopin.sym} -600 1000 0 0 {name=p10 lab=t5}
C {iopin.sym} -600 1100 0 0 {name=p11 lab=t6}
C {iopin.sym} -600 1200 0 0 {name=p12 lab=t7}
C {iopin.sym} -600 1300 0 0 {name=p13 lab=t8}
C {iopin.sym} -600 1400 0 0 {name=p14 lab=t9}
C {iopin.sym} -600 1500 0 0 {name=p15 lab=t10}
C {iopin.sym} -600 1600 0 0 {name=p16 lab=t11}
C {iopin.sym} -600 1700 0 0 {name=p17 lab=t12}
C {iopin.sym} -600 1800 0 0 {name=p18 lab=t13}
C {iopin.sym} -600 1900 0 0 {name=p19 lab=t14}
C {iopin.sym} -600 2000 0 0 {name=p20 lab=t15}
C {iopin.sym} -600 2100 0 0 {name=p21 lab=ni}
C {iopin.sym} -600 2200 0 0 {name=p22 lab=nq}
C {iopin.sym} -600 2300 0 0 {name=p23 lab=outp}
C {iopin.sym} -600 2400 0 0 {name=p24 lab=outn}
C {iopin.sym} -600 2500 0 0 {name=p25 lab=vbn}
C {iopin.sym} -600 2600 0 0 {name=p26 lab=vdd}
C {iopin.sym} -600 2700 0 0 {name=p27 lab=vss}
T {R1 R2: loads, 410 ohm x rscale: I x R = 0.165 V with the tails' 400 uA at tt; a smaller drop keeps the pairs' drains high enough under their gates' peaks (a Q pair at code 0 with only the keep-alive current, ff, is the worst), and the three-stage limiter has the gain for the smaller swing} 100 80 0 0 0.2 0.2 {}
C {res.sym} 0 100 0 0 {name=R1 value="\{410*rscale\}" m=1}
C {lab_pin.sym} 0 70 0 0 {name=pa1 lab=vdd}
C {lab_pin.sym} 0 130 0 0 {name=pb1 lab=outp}
C {res.sym} 0 300 0 0 {name=R2 value="\{410*rscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=pa2 lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=pb2 lab=outn}
T {CO1 CO2: output filter, 41 fF: with R1 R2 a 17 ps pole (9.5 GHz), which takes the pairs' third harmonic down about twice as far as the fundamental (0.37 against 0.76), so the zero crossings follow the fundamental, whose phase is the current-weighted sum of I and Q whatever the pairs' switching; this much is what holds the INL under 0.5 step with ff devices and R and C 20 % high, where the pairs switch hardest} 100 480 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=CO1 value="\{41f*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=pa3 lab=outp}
C {lab_pin.sym} 0 530 0 0 {name=pb3 lab=vss}
C {capa.sym} 0 700 0 0 {name=CO2 value="\{41f*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=pa4 lab=outn}
C {lab_pin.sym} 0 730 0 0 {name=pb4 lab=vss}
T {pairs, 40 fins each: a device that carries the whole tail (400 uA at tt) runs at 10 uA a fin, so its Vgs - Vdsat leaves Vds - Vdsat over 90 mV with its drain low and its gate at its peak; balanced, 5 uA a fin leaves the tails their headroom (86 mV at ss) under the ckrx's common mode; worst pair: a Q pair at code 0 with only the keep-alive current (1 uA a fin, ff), its source high under its gate's peak, 59 mV} 100 880 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 900 0 0 {name=NIA1 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 870 0 0 {name=d5 lab=outn}
C {lab_pin.sym} -20 900 0 0 {name=g5 lab=ip}
C {lab_pin.sym} 20 930 0 0 {name=s5 lab=sia}
C {lab_pin.sym} 20 900 0 0 {name=b5 lab=vss}
C {cells/sym/nfet.sym} 0 1100 0 0 {name=NIA2 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 1070 0 0 {name=d6 lab=outp}
C {lab_pin.sym} -20 1100 0 0 {name=g6 lab=in}
C {lab_pin.sym} 20 1130 0 0 {name=s6 lab=sia}
C {lab_pin.sym} 20 1100 0 0 {name=b6 lab=vss}
C {cells/sym/nfet.sym} 0 1300 0 0 {name=NIB1 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 1270 0 0 {name=d7 lab=outp}
C {lab_pin.sym} -20 1300 0 0 {name=g7 lab=ip}
C {lab_pin.sym} 20 1330 0 0 {name=s7 lab=sib}
C {lab_pin.sym} 20 1300 0 0 {name=b7 lab=vss}
C {cells/sym/nfet.sym} 0 1500 0 0 {name=NIB2 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 1470 0 0 {name=d8 lab=outn}
C {lab_pin.sym} -20 1500 0 0 {name=g8 lab=in}
C {lab_pin.sym} 20 1530 0 0 {name=s8 lab=sib}
C {lab_pin.sym} 20 1500 0 0 {name=b8 lab=vss}
C {cells/sym/nfet.sym} 0 1700 0 0 {name=NQA1 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 1670 0 0 {name=d9 lab=outn}
C {lab_pin.sym} -20 1700 0 0 {name=g9 lab=qp}
C {lab_pin.sym} 20 1730 0 0 {name=s9 lab=sqa}
C {lab_pin.sym} 20 1700 0 0 {name=b9 lab=vss}
C {cells/sym/nfet.sym} 0 1900 0 0 {name=NQA2 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 1870 0 0 {name=d10 lab=outp}
C {lab_pin.sym} -20 1900 0 0 {name=g10 lab=qn}
C {lab_pin.sym} 20 1930 0 0 {name=s10 lab=sqa}
C {lab_pin.sym} 20 1900 0 0 {name=b10 lab=vss}
C {cells/sym/nfet.sym} 0 2100 0 0 {name=NQB1 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 2070 0 0 {name=d11 lab=outp}
C {lab_pin.sym} -20 2100 0 0 {name=g11 lab=qp}
C {lab_pin.sym} 20 2130 0 0 {name=s11 lab=sqb}
C {lab_pin.sym} 20 2100 0 0 {name=b11 lab=vss}
C {cells/sym/nfet.sym} 0 2300 0 0 {name=NQB2 model=nmos_lvt nfin=40}
C {lab_pin.sym} 20 2270 0 0 {name=d12 lab=outn}
C {lab_pin.sym} -20 2300 0 0 {name=g12 lab=qn}
C {lab_pin.sym} 20 2330 0 0 {name=s12 lab=sqb}
C {lab_pin.sym} 20 2300 0 0 {name=b12 lab=vss}
T {tails, 136 fins: 4 times the diode's 34 fins, so 400 uA at tt when a side has the whole DAC, at 3 uA a fin for a small Vdsat under the pairs' sources} 100 2480 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 2500 0 0 {name=NTIA model=nmos_lvt nfin=136}
C {lab_pin.sym} 20 2470 0 0 {name=d13 lab=sia}
C {lab_pin.sym} -20 2500 0 0 {name=g13 lab=gia}
C {lab_pin.sym} 20 2530 0 0 {name=s13 lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=b13 lab=vss}
C {cells/sym/nfet.sym} 0 2700 0 0 {name=NTIB model=nmos_lvt nfin=136}
C {lab_pin.sym} 20 2670 0 0 {name=d14 lab=sib}
C {lab_pin.sym} -20 2700 0 0 {name=g14 lab=gib}
C {lab_pin.sym} 20 2730 0 0 {name=s14 lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=b14 lab=vss}
C {cells/sym/nfet.sym} 0 2900 0 0 {name=NTQA model=nmos_lvt nfin=136}
C {lab_pin.sym} 20 2870 0 0 {name=d15 lab=sqa}
C {lab_pin.sym} -20 2900 0 0 {name=g15 lab=gqa}
C {lab_pin.sym} 20 2930 0 0 {name=s15 lab=vss}
C {lab_pin.sym} 20 2900 0 0 {name=b15 lab=vss}
C {cells/sym/nfet.sym} 0 3100 0 0 {name=NTQB model=nmos_lvt nfin=136}
C {lab_pin.sym} 20 3070 0 0 {name=d16 lab=sqb}
C {lab_pin.sym} -20 3100 0 0 {name=g16 lab=gqb}
C {lab_pin.sym} 20 3130 0 0 {name=s16 lab=vss}
C {lab_pin.sym} 20 3100 0 0 {name=b16 lab=vss}
T {NDI NDQ: the mirrors' diodes, 34 fins at the tails' density (3 uA a fin), a quarter of a tail} 100 3280 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 3300 0 0 {name=NDI model=nmos_lvt nfin=34}
C {lab_pin.sym} 20 3270 0 0 {name=d17 lab=di}
C {lab_pin.sym} -20 3300 0 0 {name=g17 lab=di}
C {lab_pin.sym} 20 3330 0 0 {name=s17 lab=vss}
C {lab_pin.sym} 20 3300 0 0 {name=b17 lab=vss}
C {cells/sym/nfet.sym} 0 3500 0 0 {name=NDQ model=nmos_lvt nfin=34}
C {lab_pin.sym} 20 3470 0 0 {name=d18 lab=dq}
C {lab_pin.sym} -20 3500 0 0 {name=g18 lab=dq}
C {lab_pin.sym} 20 3530 0 0 {name=s18 lab=vss}
C {lab_pin.sym} 20 3500 0 0 {name=b18 lab=vss}
T {RF*, CF*: the smoothing, 15 kohm x rscale with 3 fF x cscale and the tail's own 5 fF gate: about 220 ps at tt with the diode's own pole, so a code change moves a tail over one to four clock periods} 100 3680 0 0 0.2 0.2 {}
C {res.sym} 0 3700 0 0 {name=RFIA value="\{15k*rscale\}" m=1}
C {lab_pin.sym} 0 3670 0 0 {name=pa19 lab=mia}
C {lab_pin.sym} 0 3730 0 0 {name=pb19 lab=gia}
C {res.sym} 0 3900 0 0 {name=RFIB value="\{15k*rscale\}" m=1}
C {lab_pin.sym} 0 3870 0 0 {name=pa20 lab=mib}
C {lab_pin.sym} 0 3930 0 0 {name=pb20 lab=gib}
C {res.sym} 1000 100 0 0 {name=RFQA value="\{15k*rscale\}" m=1}
C {lab_pin.sym} 1000 70 0 0 {name=pa21 lab=mqa}
C {lab_pin.sym} 1000 130 0 0 {name=pb21 lab=gqa}
C {res.sym} 1000 300 0 0 {name=RFQB value="\{15k*rscale\}" m=1}
C {lab_pin.sym} 1000 270 0 0 {name=pa22 lab=mqb}
C {lab_pin.sym} 1000 330 0 0 {name=pb22 lab=gqb}
C {capa.sym} 1000 500 0 0 {name=CFIA value="\{3f*cscale\}" m=1}
C {lab_pin.sym} 1000 470 0 0 {name=pa23 lab=gia}
C {lab_pin.sym} 1000 530 0 0 {name=pb23 lab=vss}
C {capa.sym} 1000 700 0 0 {name=CFIB value="\{3f*cscale\}" m=1}
C {lab_pin.sym} 1000 670 0 0 {name=pa24 lab=gib}
C {lab_pin.sym} 1000 730 0 0 {name=pb24 lab=vss}
C {capa.sym} 1000 900 0 0 {name=CFQA value="\{3f*cscale\}" m=1}
C {lab_pin.sym} 1000 870 0 0 {name=pa25 lab=gqa}
C {lab_pin.sym} 1000 930 0 0 {name=pb25 lab=vss}
C {capa.sym} 1000 1100 0 0 {name=CFQB value="\{3f*cscale\}" m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=pa26 lab=gqb}
C {lab_pin.sym} 1000 1130 0 0 {name=pb26 lab=vss}
T {sign pass devices, 2 fins: each tail's gate network goes to its side's diode when that sign is on, to the keep-alive diode dK when off; far under RF's resistance, no DC current} 1100 1280 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1000 1300 0 0 {name=NSIA model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 1270 0 0 {name=d27 lab=di}
C {lab_pin.sym} 980 1300 0 0 {name=g27 lab=nib}
C {lab_pin.sym} 1020 1330 0 0 {name=s27 lab=mia}
C {lab_pin.sym} 1020 1300 0 0 {name=b27 lab=vss}
C {cells/sym/nfet.sym} 1000 1500 0 0 {name=NSIB model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 1470 0 0 {name=d28 lab=di}
C {lab_pin.sym} 980 1500 0 0 {name=g28 lab=ni}
C {lab_pin.sym} 1020 1530 0 0 {name=s28 lab=mib}
C {lab_pin.sym} 1020 1500 0 0 {name=b28 lab=vss}
C {cells/sym/nfet.sym} 1000 1700 0 0 {name=NSQA model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 1670 0 0 {name=d29 lab=dq}
C {lab_pin.sym} 980 1700 0 0 {name=g29 lab=nqb}
C {lab_pin.sym} 1020 1730 0 0 {name=s29 lab=mqa}
C {lab_pin.sym} 1020 1700 0 0 {name=b29 lab=vss}
C {cells/sym/nfet.sym} 1000 1900 0 0 {name=NSQB model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 1870 0 0 {name=d30 lab=dq}
C {lab_pin.sym} 980 1900 0 0 {name=g30 lab=nq}
C {lab_pin.sym} 1020 1930 0 0 {name=s30 lab=mqb}
C {lab_pin.sym} 1020 1900 0 0 {name=b30 lab=vss}
C {cells/sym/nfet.sym} 1000 2100 0 0 {name=NKIA model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 2070 0 0 {name=d31 lab=dk}
C {lab_pin.sym} 980 2100 0 0 {name=g31 lab=ni}
C {lab_pin.sym} 1020 2130 0 0 {name=s31 lab=mia}
C {lab_pin.sym} 1020 2100 0 0 {name=b31 lab=vss}
C {cells/sym/nfet.sym} 1000 2300 0 0 {name=NKIB model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 2270 0 0 {name=d32 lab=dk}
C {lab_pin.sym} 980 2300 0 0 {name=g32 lab=nib}
C {lab_pin.sym} 1020 2330 0 0 {name=s32 lab=mib}
C {lab_pin.sym} 1020 2300 0 0 {name=b32 lab=vss}
C {cells/sym/nfet.sym} 1000 2500 0 0 {name=NKQA model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 2470 0 0 {name=d33 lab=dk}
C {lab_pin.sym} 980 2500 0 0 {name=g33 lab=nq}
C {lab_pin.sym} 1020 2530 0 0 {name=s33 lab=mqa}
C {lab_pin.sym} 1020 2500 0 0 {name=b33 lab=vss}
C {cells/sym/nfet.sym} 1000 2700 0 0 {name=NKQB model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 2670 0 0 {name=d34 lab=dk}
C {lab_pin.sym} 980 2700 0 0 {name=g34 lab=nqb}
C {lab_pin.sym} 1020 2730 0 0 {name=s34 lab=mqb}
C {lab_pin.sym} 1020 2700 0 0 {name=b34 lab=vss}
T {local inverters for nib and nqb, 1 fin each: static lines, light loads} 1100 2880 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1000 2900 0 0 {name=NVI1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 2870 0 0 {name=d35 lab=nib}
C {lab_pin.sym} 980 2900 0 0 {name=g35 lab=ni}
C {lab_pin.sym} 1020 2930 0 0 {name=s35 lab=vss}
C {lab_pin.sym} 1020 2900 0 0 {name=b35 lab=vss}
C {cells/sym/pfet.sym} 1000 3100 0 0 {name=NVI2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 3070 0 0 {name=d36 lab=nib}
C {lab_pin.sym} 980 3100 0 0 {name=g36 lab=ni}
C {lab_pin.sym} 1020 3130 0 0 {name=s36 lab=vdd}
C {lab_pin.sym} 1020 3100 0 0 {name=b36 lab=vdd}
C {cells/sym/nfet.sym} 1000 3300 0 0 {name=NVQ1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 3270 0 0 {name=d37 lab=nqb}
C {lab_pin.sym} 980 3300 0 0 {name=g37 lab=nq}
C {lab_pin.sym} 1020 3330 0 0 {name=s37 lab=vss}
C {lab_pin.sym} 1020 3300 0 0 {name=b37 lab=vss}
C {cells/sym/pfet.sym} 1000 3500 0 0 {name=NVQ2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 3470 0 0 {name=d38 lab=nqb}
C {lab_pin.sym} 980 3500 0 0 {name=g38 lab=nq}
C {lab_pin.sym} 1020 3530 0 0 {name=s38 lab=vdd}
C {lab_pin.sym} 1020 3500 0 0 {name=b38 lab=vdd}
T {DAC reference: 10 fins at vbn (2.5 uA a fin, 25 uA at tt) into the PMOS diode NPB} 1100 3680 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1000 3700 0 0 {name=NB model=nmos_lvt nfin=10}
C {lab_pin.sym} 1020 3670 0 0 {name=d39 lab=pb}
C {lab_pin.sym} 980 3700 0 0 {name=g39 lab=vbn}
C {lab_pin.sym} 1020 3730 0 0 {name=s39 lab=vss}
C {lab_pin.sym} 1020 3700 0 0 {name=b39 lab=vss}
T {DAC PMOS diode, 106 fins: the units' 326 fins in all copy it 4 times (100 uA at tt; 81 fins would be exact but the units sit at a larger Vsd), 0.3 uA a fin, so the units keep Vsd - Vdsat well above 50 mV over the diodes' 0.3 V} 1100 3880 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 1000 3900 0 0 {name=NPB model=pmos_lvt nfin=106}
C {lab_pin.sym} 1020 3870 0 0 {name=d40 lab=pb}
C {lab_pin.sym} 980 3900 0 0 {name=g40 lab=pb}
C {lab_pin.sym} 1020 3930 0 0 {name=s40 lab=vdd}
C {lab_pin.sym} 1020 3900 0 0 {name=b40 lab=vdd}
T {keep-alive units, 14 fins each (4 uA at tt, 4 % of the DAC) into dI, dQ and dK: no diode ever runs dry, so a side that takes its first unit settles as fast as any other; the sign that is off mirrors dK's 4 uA, which cancels the keep-alive of the sign that is on} 2100 80 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 100 0 0 {name=NKI model=pmos_lvt nfin=14}
C {lab_pin.sym} 2020 70 0 0 {name=d41 lab=di}
C {lab_pin.sym} 1980 100 0 0 {name=g41 lab=pb}
C {lab_pin.sym} 2020 130 0 0 {name=s41 lab=vdd}
C {lab_pin.sym} 2020 100 0 0 {name=b41 lab=vdd}
C {cells/sym/pfet.sym} 2000 300 0 0 {name=NKQ model=pmos_lvt nfin=14}
C {lab_pin.sym} 2020 270 0 0 {name=d42 lab=dq}
C {lab_pin.sym} 1980 300 0 0 {name=g42 lab=pb}
C {lab_pin.sym} 2020 330 0 0 {name=s42 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=b42 lab=vdd}
C {cells/sym/pfet.sym} 2000 500 0 0 {name=NKK model=pmos_lvt nfin=14}
C {lab_pin.sym} 2020 470 0 0 {name=d43 lab=dk}
C {lab_pin.sym} 1980 500 0 0 {name=g43 lab=pb}
C {lab_pin.sym} 2020 530 0 0 {name=s43 lab=vdd}
C {lab_pin.sym} 2020 500 0 0 {name=b43 lab=vdd}
T {NDK: the keep-alive diode, as NDI} 2100 680 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 2000 700 0 0 {name=NDK model=nmos_lvt nfin=34}
C {lab_pin.sym} 2020 670 0 0 {name=d44 lab=dk}
C {lab_pin.sym} 1980 700 0 0 {name=g44 lab=dk}
C {lab_pin.sym} 2020 730 0 0 {name=s44 lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=b44 lab=vss}
T {unit 0: 22 fins for the weight 0.0897 (w(1) - w(0)), -24.7 % from 0.0897 x 326 fins, for the pairs' law} 2100 880 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 900 0 0 {name=NU0 model=pmos_lvt nfin=22}
C {lab_pin.sym} 2020 870 0 0 {name=d45 lab=u0}
C {lab_pin.sym} 1980 900 0 0 {name=g45 lab=pb}
C {lab_pin.sym} 2020 930 0 0 {name=s45 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=b45 lab=vdd}
T {unit 1: 20 fins for the weight 0.0763 (w(2) - w(1)), -19.5 % from 0.0763 x 326 fins, for the pairs' law} 2100 1080 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 1100 0 0 {name=NU1 model=pmos_lvt nfin=20}
C {lab_pin.sym} 2020 1070 0 0 {name=d46 lab=u1}
C {lab_pin.sym} 1980 1100 0 0 {name=g46 lab=pb}
C {lab_pin.sym} 2020 1130 0 0 {name=s46 lab=vdd}
C {lab_pin.sym} 2020 1100 0 0 {name=b46 lab=vdd}
T {unit 2: 18 fins for the weight 0.0668 (w(3) - w(2)), -17.4 % from 0.0668 x 326 fins, for the pairs' law} 2100 1280 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 1300 0 0 {name=NU2 model=pmos_lvt nfin=18}
C {lab_pin.sym} 2020 1270 0 0 {name=d47 lab=u2}
C {lab_pin.sym} 1980 1300 0 0 {name=g47 lab=pb}
C {lab_pin.sym} 2020 1330 0 0 {name=s47 lab=vdd}
C {lab_pin.sym} 2020 1300 0 0 {name=b47 lab=vdd}
T {unit 3: 19 fins for the weight 0.0601 (w(4) - w(3)), -3.1 % from 0.0601 x 326 fins, for the pairs' law} 2100 1480 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 1500 0 0 {name=NU3 model=pmos_lvt nfin=19}
C {lab_pin.sym} 2020 1470 0 0 {name=d48 lab=u3}
C {lab_pin.sym} 1980 1500 0 0 {name=g48 lab=pb}
C {lab_pin.sym} 2020 1530 0 0 {name=s48 lab=vdd}
C {lab_pin.sym} 2020 1500 0 0 {name=b48 lab=vdd}
T {unit 4: 20 fins for the weight 0.0554 (w(5) - w(4)), +10.7 % from 0.0554 x 326 fins, for the pairs' law} 2100 1680 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 1700 0 0 {name=NU4 model=pmos_lvt nfin=20}
C {lab_pin.sym} 2020 1670 0 0 {name=d49 lab=u4}
C {lab_pin.sym} 1980 1700 0 0 {name=g49 lab=pb}
C {lab_pin.sym} 2020 1730 0 0 {name=s49 lab=vdd}
C {lab_pin.sym} 2020 1700 0 0 {name=b49 lab=vdd}
T {unit 5: 17 fins for the weight 0.0522 (w(6) - w(5)), -0.1 % from 0.0522 x 326 fins, for the pairs' law} 2100 1880 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 1900 0 0 {name=NU5 model=pmos_lvt nfin=17}
C {lab_pin.sym} 2020 1870 0 0 {name=d50 lab=u5}
C {lab_pin.sym} 1980 1900 0 0 {name=g50 lab=pb}
C {lab_pin.sym} 2020 1930 0 0 {name=s50 lab=vdd}
C {lab_pin.sym} 2020 1900 0 0 {name=b50 lab=vdd}
T {unit 6: 17 fins for the weight 0.0502 (w(7) - w(6)), +3.9 % from 0.0502 x 326 fins, for the pairs' law} 2100 2080 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 2100 0 0 {name=NU6 model=pmos_lvt nfin=17}
C {lab_pin.sym} 2020 2070 0 0 {name=d51 lab=u6}
C {lab_pin.sym} 1980 2100 0 0 {name=g51 lab=pb}
C {lab_pin.sym} 2020 2130 0 0 {name=s51 lab=vdd}
C {lab_pin.sym} 2020 2100 0 0 {name=b51 lab=vdd}
T {unit 7: 18 fins for the weight 0.0492 (w(8) - w(7)), +12.1 % from 0.0492 x 326 fins, for the pairs' law} 2100 2280 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 2300 0 0 {name=NU7 model=pmos_lvt nfin=18}
C {lab_pin.sym} 2020 2270 0 0 {name=d52 lab=u7}
C {lab_pin.sym} 1980 2300 0 0 {name=g52 lab=pb}
C {lab_pin.sym} 2020 2330 0 0 {name=s52 lab=vdd}
C {lab_pin.sym} 2020 2300 0 0 {name=b52 lab=vdd}
T {unit 8: 19 fins for the weight 0.0492 (w(9) - w(8)), +18.3 % from 0.0492 x 326 fins, for the pairs' law} 2100 2480 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 2500 0 0 {name=NU8 model=pmos_lvt nfin=19}
C {lab_pin.sym} 2020 2470 0 0 {name=d53 lab=u8}
C {lab_pin.sym} 1980 2500 0 0 {name=g53 lab=pb}
C {lab_pin.sym} 2020 2530 0 0 {name=s53 lab=vdd}
C {lab_pin.sym} 2020 2500 0 0 {name=b53 lab=vdd}
T {unit 9: 19 fins for the weight 0.0502 (w(10) - w(9)), +16.1 % from 0.0502 x 326 fins, for the pairs' law} 2100 2680 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 2700 0 0 {name=NU9 model=pmos_lvt nfin=19}
C {lab_pin.sym} 2020 2670 0 0 {name=d54 lab=u9}
C {lab_pin.sym} 1980 2700 0 0 {name=g54 lab=pb}
C {lab_pin.sym} 2020 2730 0 0 {name=s54 lab=vdd}
C {lab_pin.sym} 2020 2700 0 0 {name=b54 lab=vdd}
T {unit 10: 22 fins for the weight 0.0522 (w(11) - w(10)), +29.2 % from 0.0522 x 326 fins, for the pairs' law} 2100 2880 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 2900 0 0 {name=NU10 model=pmos_lvt nfin=22}
C {lab_pin.sym} 2020 2870 0 0 {name=d55 lab=u10}
C {lab_pin.sym} 1980 2900 0 0 {name=g55 lab=pb}
C {lab_pin.sym} 2020 2930 0 0 {name=s55 lab=vdd}
C {lab_pin.sym} 2020 2900 0 0 {name=b55 lab=vdd}
T {unit 11: 22 fins for the weight 0.0554 (w(12) - w(11)), +21.7 % from 0.0554 x 326 fins, for the pairs' law} 2100 3080 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 3100 0 0 {name=NU11 model=pmos_lvt nfin=22}
C {lab_pin.sym} 2020 3070 0 0 {name=d56 lab=u11}
C {lab_pin.sym} 1980 3100 0 0 {name=g56 lab=pb}
C {lab_pin.sym} 2020 3130 0 0 {name=s56 lab=vdd}
C {lab_pin.sym} 2020 3100 0 0 {name=b56 lab=vdd}
T {unit 12: 22 fins for the weight 0.0601 (w(13) - w(12)), +12.2 % from 0.0601 x 326 fins, for the pairs' law} 2100 3280 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 3300 0 0 {name=NU12 model=pmos_lvt nfin=22}
C {lab_pin.sym} 2020 3270 0 0 {name=d57 lab=u12}
C {lab_pin.sym} 1980 3300 0 0 {name=g57 lab=pb}
C {lab_pin.sym} 2020 3330 0 0 {name=s57 lab=vdd}
C {lab_pin.sym} 2020 3300 0 0 {name=b57 lab=vdd}
T {unit 13: 24 fins for the weight 0.0668 (w(14) - w(13)), +10.2 % from 0.0668 x 326 fins, for the pairs' law} 2100 3480 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 3500 0 0 {name=NU13 model=pmos_lvt nfin=24}
C {lab_pin.sym} 2020 3470 0 0 {name=d58 lab=u13}
C {lab_pin.sym} 1980 3500 0 0 {name=g58 lab=pb}
C {lab_pin.sym} 2020 3530 0 0 {name=s58 lab=vdd}
C {lab_pin.sym} 2020 3500 0 0 {name=b58 lab=vdd}
T {unit 14: 24 fins for the weight 0.0763 (w(15) - w(14)), -3.4 % from 0.0763 x 326 fins, for the pairs' law} 2100 3680 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 3700 0 0 {name=NU14 model=pmos_lvt nfin=24}
C {lab_pin.sym} 2020 3670 0 0 {name=d59 lab=u14}
C {lab_pin.sym} 1980 3700 0 0 {name=g59 lab=pb}
C {lab_pin.sym} 2020 3730 0 0 {name=s59 lab=vdd}
C {lab_pin.sym} 2020 3700 0 0 {name=b59 lab=vdd}
T {unit 15: 23 fins for the weight 0.0897 (w(16) - w(15)), -21.3 % from 0.0897 x 326 fins, for the pairs' law} 2100 3880 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 3900 0 0 {name=NU15 model=pmos_lvt nfin=23}
C {lab_pin.sym} 2020 3870 0 0 {name=d60 lab=u15}
C {lab_pin.sym} 1980 3900 0 0 {name=g60 lab=pb}
C {lab_pin.sym} 2020 3930 0 0 {name=s60 lab=vdd}
C {lab_pin.sym} 2020 3900 0 0 {name=b60 lab=vdd}
T {unit switches, PMOS 4 fins to dI (t low), NMOS 2 fins to dQ (t high): 5-8 uA each at a few mV of drop} 3100 80 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 3000 100 0 0 {name=NSP0 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 70 0 0 {name=d61 lab=di}
C {lab_pin.sym} 2980 100 0 0 {name=g61 lab=t0}
C {lab_pin.sym} 3020 130 0 0 {name=s61 lab=u0}
C {lab_pin.sym} 3020 100 0 0 {name=b61 lab=vdd}
C {cells/sym/nfet.sym} 3000 300 0 0 {name=NSN0 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 270 0 0 {name=d62 lab=u0}
C {lab_pin.sym} 2980 300 0 0 {name=g62 lab=t0}
C {lab_pin.sym} 3020 330 0 0 {name=s62 lab=dq}
C {lab_pin.sym} 3020 300 0 0 {name=b62 lab=vss}
C {cells/sym/pfet.sym} 3000 500 0 0 {name=NSP1 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 470 0 0 {name=d63 lab=di}
C {lab_pin.sym} 2980 500 0 0 {name=g63 lab=t1}
C {lab_pin.sym} 3020 530 0 0 {name=s63 lab=u1}
C {lab_pin.sym} 3020 500 0 0 {name=b63 lab=vdd}
C {cells/sym/nfet.sym} 3000 700 0 0 {name=NSN1 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 670 0 0 {name=d64 lab=u1}
C {lab_pin.sym} 2980 700 0 0 {name=g64 lab=t1}
C {lab_pin.sym} 3020 730 0 0 {name=s64 lab=dq}
C {lab_pin.sym} 3020 700 0 0 {name=b64 lab=vss}
C {cells/sym/pfet.sym} 3000 900 0 0 {name=NSP2 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 870 0 0 {name=d65 lab=di}
C {lab_pin.sym} 2980 900 0 0 {name=g65 lab=t2}
C {lab_pin.sym} 3020 930 0 0 {name=s65 lab=u2}
C {lab_pin.sym} 3020 900 0 0 {name=b65 lab=vdd}
C {cells/sym/nfet.sym} 3000 1100 0 0 {name=NSN2 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 1070 0 0 {name=d66 lab=u2}
C {lab_pin.sym} 2980 1100 0 0 {name=g66 lab=t2}
C {lab_pin.sym} 3020 1130 0 0 {name=s66 lab=dq}
C {lab_pin.sym} 3020 1100 0 0 {name=b66 lab=vss}
C {cells/sym/pfet.sym} 3000 1300 0 0 {name=NSP3 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 1270 0 0 {name=d67 lab=di}
C {lab_pin.sym} 2980 1300 0 0 {name=g67 lab=t3}
C {lab_pin.sym} 3020 1330 0 0 {name=s67 lab=u3}
C {lab_pin.sym} 3020 1300 0 0 {name=b67 lab=vdd}
C {cells/sym/nfet.sym} 3000 1500 0 0 {name=NSN3 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 1470 0 0 {name=d68 lab=u3}
C {lab_pin.sym} 2980 1500 0 0 {name=g68 lab=t3}
C {lab_pin.sym} 3020 1530 0 0 {name=s68 lab=dq}
C {lab_pin.sym} 3020 1500 0 0 {name=b68 lab=vss}
C {cells/sym/pfet.sym} 3000 1700 0 0 {name=NSP4 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 1670 0 0 {name=d69 lab=di}
C {lab_pin.sym} 2980 1700 0 0 {name=g69 lab=t4}
C {lab_pin.sym} 3020 1730 0 0 {name=s69 lab=u4}
C {lab_pin.sym} 3020 1700 0 0 {name=b69 lab=vdd}
C {cells/sym/nfet.sym} 3000 1900 0 0 {name=NSN4 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 1870 0 0 {name=d70 lab=u4}
C {lab_pin.sym} 2980 1900 0 0 {name=g70 lab=t4}
C {lab_pin.sym} 3020 1930 0 0 {name=s70 lab=dq}
C {lab_pin.sym} 3020 1900 0 0 {name=b70 lab=vss}
C {cells/sym/pfet.sym} 3000 2100 0 0 {name=NSP5 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 2070 0 0 {name=d71 lab=di}
C {lab_pin.sym} 2980 2100 0 0 {name=g71 lab=t5}
C {lab_pin.sym} 3020 2130 0 0 {name=s71 lab=u5}
C {lab_pin.sym} 3020 2100 0 0 {name=b71 lab=vdd}
C {cells/sym/nfet.sym} 3000 2300 0 0 {name=NSN5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 2270 0 0 {name=d72 lab=u5}
C {lab_pin.sym} 2980 2300 0 0 {name=g72 lab=t5}
C {lab_pin.sym} 3020 2330 0 0 {name=s72 lab=dq}
C {lab_pin.sym} 3020 2300 0 0 {name=b72 lab=vss}
C {cells/sym/pfet.sym} 3000 2500 0 0 {name=NSP6 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 2470 0 0 {name=d73 lab=di}
C {lab_pin.sym} 2980 2500 0 0 {name=g73 lab=t6}
C {lab_pin.sym} 3020 2530 0 0 {name=s73 lab=u6}
C {lab_pin.sym} 3020 2500 0 0 {name=b73 lab=vdd}
C {cells/sym/nfet.sym} 3000 2700 0 0 {name=NSN6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 2670 0 0 {name=d74 lab=u6}
C {lab_pin.sym} 2980 2700 0 0 {name=g74 lab=t6}
C {lab_pin.sym} 3020 2730 0 0 {name=s74 lab=dq}
C {lab_pin.sym} 3020 2700 0 0 {name=b74 lab=vss}
C {cells/sym/pfet.sym} 3000 2900 0 0 {name=NSP7 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 2870 0 0 {name=d75 lab=di}
C {lab_pin.sym} 2980 2900 0 0 {name=g75 lab=t7}
C {lab_pin.sym} 3020 2930 0 0 {name=s75 lab=u7}
C {lab_pin.sym} 3020 2900 0 0 {name=b75 lab=vdd}
C {cells/sym/nfet.sym} 3000 3100 0 0 {name=NSN7 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 3070 0 0 {name=d76 lab=u7}
C {lab_pin.sym} 2980 3100 0 0 {name=g76 lab=t7}
C {lab_pin.sym} 3020 3130 0 0 {name=s76 lab=dq}
C {lab_pin.sym} 3020 3100 0 0 {name=b76 lab=vss}
C {cells/sym/pfet.sym} 3000 3300 0 0 {name=NSP8 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 3270 0 0 {name=d77 lab=di}
C {lab_pin.sym} 2980 3300 0 0 {name=g77 lab=t8}
C {lab_pin.sym} 3020 3330 0 0 {name=s77 lab=u8}
C {lab_pin.sym} 3020 3300 0 0 {name=b77 lab=vdd}
C {cells/sym/nfet.sym} 3000 3500 0 0 {name=NSN8 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 3470 0 0 {name=d78 lab=u8}
C {lab_pin.sym} 2980 3500 0 0 {name=g78 lab=t8}
C {lab_pin.sym} 3020 3530 0 0 {name=s78 lab=dq}
C {lab_pin.sym} 3020 3500 0 0 {name=b78 lab=vss}
C {cells/sym/pfet.sym} 3000 3700 0 0 {name=NSP9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 3020 3670 0 0 {name=d79 lab=di}
C {lab_pin.sym} 2980 3700 0 0 {name=g79 lab=t9}
C {lab_pin.sym} 3020 3730 0 0 {name=s79 lab=u9}
C {lab_pin.sym} 3020 3700 0 0 {name=b79 lab=vdd}
C {cells/sym/nfet.sym} 3000 3900 0 0 {name=NSN9 model=nmos_lvt nfin=2}
C {lab_pin.sym} 3020 3870 0 0 {name=d80 lab=u9}
C {lab_pin.sym} 2980 3900 0 0 {name=g80 lab=t9}
C {lab_pin.sym} 3020 3930 0 0 {name=s80 lab=dq}
C {lab_pin.sym} 3020 3900 0 0 {name=b80 lab=vss}
C {cells/sym/pfet.sym} 4000 100 0 0 {name=NSP10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 4020 70 0 0 {name=d81 lab=di}
C {lab_pin.sym} 3980 100 0 0 {name=g81 lab=t10}
C {lab_pin.sym} 4020 130 0 0 {name=s81 lab=u10}
C {lab_pin.sym} 4020 100 0 0 {name=b81 lab=vdd}
C {cells/sym/nfet.sym} 4000 300 0 0 {name=NSN10 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4020 270 0 0 {name=d82 lab=u10}
C {lab_pin.sym} 3980 300 0 0 {name=g82 lab=t10}
C {lab_pin.sym} 4020 330 0 0 {name=s82 lab=dq}
C {lab_pin.sym} 4020 300 0 0 {name=b82 lab=vss}
C {cells/sym/pfet.sym} 4000 500 0 0 {name=NSP11 model=pmos_lvt nfin=4}
C {lab_pin.sym} 4020 470 0 0 {name=d83 lab=di}
C {lab_pin.sym} 3980 500 0 0 {name=g83 lab=t11}
C {lab_pin.sym} 4020 530 0 0 {name=s83 lab=u11}
C {lab_pin.sym} 4020 500 0 0 {name=b83 lab=vdd}
C {cells/sym/nfet.sym} 4000 700 0 0 {name=NSN11 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4020 670 0 0 {name=d84 lab=u11}
C {lab_pin.sym} 3980 700 0 0 {name=g84 lab=t11}
C {lab_pin.sym} 4020 730 0 0 {name=s84 lab=dq}
C {lab_pin.sym} 4020 700 0 0 {name=b84 lab=vss}
C {cells/sym/pfet.sym} 4000 900 0 0 {name=NSP12 model=pmos_lvt nfin=4}
C {lab_pin.sym} 4020 870 0 0 {name=d85 lab=di}
C {lab_pin.sym} 3980 900 0 0 {name=g85 lab=t12}
C {lab_pin.sym} 4020 930 0 0 {name=s85 lab=u12}
C {lab_pin.sym} 4020 900 0 0 {name=b85 lab=vdd}
C {cells/sym/nfet.sym} 4000 1100 0 0 {name=NSN12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4020 1070 0 0 {name=d86 lab=u12}
C {lab_pin.sym} 3980 1100 0 0 {name=g86 lab=t12}
C {lab_pin.sym} 4020 1130 0 0 {name=s86 lab=dq}
C {lab_pin.sym} 4020 1100 0 0 {name=b86 lab=vss}
C {cells/sym/pfet.sym} 4000 1300 0 0 {name=NSP13 model=pmos_lvt nfin=4}
C {lab_pin.sym} 4020 1270 0 0 {name=d87 lab=di}
C {lab_pin.sym} 3980 1300 0 0 {name=g87 lab=t13}
C {lab_pin.sym} 4020 1330 0 0 {name=s87 lab=u13}
C {lab_pin.sym} 4020 1300 0 0 {name=b87 lab=vdd}
C {cells/sym/nfet.sym} 4000 1500 0 0 {name=NSN13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4020 1470 0 0 {name=d88 lab=u13}
C {lab_pin.sym} 3980 1500 0 0 {name=g88 lab=t13}
C {lab_pin.sym} 4020 1530 0 0 {name=s88 lab=dq}
C {lab_pin.sym} 4020 1500 0 0 {name=b88 lab=vss}
C {cells/sym/pfet.sym} 4000 1700 0 0 {name=NSP14 model=pmos_lvt nfin=4}
C {lab_pin.sym} 4020 1670 0 0 {name=d89 lab=di}
C {lab_pin.sym} 3980 1700 0 0 {name=g89 lab=t14}
C {lab_pin.sym} 4020 1730 0 0 {name=s89 lab=u14}
C {lab_pin.sym} 4020 1700 0 0 {name=b89 lab=vdd}
C {cells/sym/nfet.sym} 4000 1900 0 0 {name=NSN14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4020 1870 0 0 {name=d90 lab=u14}
C {lab_pin.sym} 3980 1900 0 0 {name=g90 lab=t14}
C {lab_pin.sym} 4020 1930 0 0 {name=s90 lab=dq}
C {lab_pin.sym} 4020 1900 0 0 {name=b90 lab=vss}
C {cells/sym/pfet.sym} 4000 2100 0 0 {name=NSP15 model=pmos_lvt nfin=4}
C {lab_pin.sym} 4020 2070 0 0 {name=d91 lab=di}
C {lab_pin.sym} 3980 2100 0 0 {name=g91 lab=t15}
C {lab_pin.sym} 4020 2130 0 0 {name=s91 lab=u15}
C {lab_pin.sym} 4020 2100 0 0 {name=b91 lab=vdd}
C {cells/sym/nfet.sym} 4000 2300 0 0 {name=NSN15 model=nmos_lvt nfin=2}
C {lab_pin.sym} 4020 2270 0 0 {name=d92 lab=u15}
C {lab_pin.sym} 3980 2300 0 0 {name=g92 lab=t15}
C {lab_pin.sym} 4020 2330 0 0 {name=s92 lab=dq}
C {lab_pin.sym} 4020 2300 0 0 {name=b92 lab=vss}
T {local nets: wire loads} 4100 2480 0 0 0.2 0.2 {}
C {capa.sym} 4000 2500 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 2470 0 0 {name=pa93 lab=sia}
C {lab_pin.sym} 4000 2530 0 0 {name=pb93 lab=vss}
C {capa.sym} 4000 2700 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 2670 0 0 {name=pa94 lab=sib}
C {lab_pin.sym} 4000 2730 0 0 {name=pb94 lab=vss}
C {capa.sym} 4000 2900 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 2870 0 0 {name=pa95 lab=sqa}
C {lab_pin.sym} 4000 2930 0 0 {name=pb95 lab=vss}
C {capa.sym} 4000 3100 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 3070 0 0 {name=pa96 lab=sqb}
C {lab_pin.sym} 4000 3130 0 0 {name=pb96 lab=vss}
C {capa.sym} 4000 3300 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 3270 0 0 {name=pa97 lab=di}
C {lab_pin.sym} 4000 3330 0 0 {name=pb97 lab=vss}
C {capa.sym} 4000 3500 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 3470 0 0 {name=pa98 lab=dq}
C {lab_pin.sym} 4000 3530 0 0 {name=pb98 lab=vss}
C {capa.sym} 4000 3700 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 3670 0 0 {name=pa99 lab=dk}
C {lab_pin.sym} 4000 3730 0 0 {name=pb99 lab=vss}
C {capa.sym} 4000 3900 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 3870 0 0 {name=pa100 lab=mia}
C {lab_pin.sym} 4000 3930 0 0 {name=pb100 lab=vss}
C {capa.sym} 5000 100 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 70 0 0 {name=pa101 lab=mib}
C {lab_pin.sym} 5000 130 0 0 {name=pb101 lab=vss}
C {capa.sym} 5000 300 0 0 {name=CW10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 270 0 0 {name=pa102 lab=mqa}
C {lab_pin.sym} 5000 330 0 0 {name=pb102 lab=vss}
C {capa.sym} 5000 500 0 0 {name=CW11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 470 0 0 {name=pa103 lab=mqb}
C {lab_pin.sym} 5000 530 0 0 {name=pb103 lab=vss}
C {capa.sym} 5000 700 0 0 {name=CW12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 670 0 0 {name=pa104 lab=gia}
C {lab_pin.sym} 5000 730 0 0 {name=pb104 lab=vss}
C {capa.sym} 5000 900 0 0 {name=CW13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 870 0 0 {name=pa105 lab=gib}
C {lab_pin.sym} 5000 930 0 0 {name=pb105 lab=vss}
C {capa.sym} 5000 1100 0 0 {name=CW14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 1070 0 0 {name=pa106 lab=gqa}
C {lab_pin.sym} 5000 1130 0 0 {name=pb106 lab=vss}
C {capa.sym} 5000 1300 0 0 {name=CW15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 1270 0 0 {name=pa107 lab=gqb}
C {lab_pin.sym} 5000 1330 0 0 {name=pb107 lab=vss}
C {capa.sym} 5000 1500 0 0 {name=CW16 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 1470 0 0 {name=pa108 lab=nib}
C {lab_pin.sym} 5000 1530 0 0 {name=pb108 lab=vss}
C {capa.sym} 5000 1700 0 0 {name=CW17 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 1670 0 0 {name=pa109 lab=nqb}
C {lab_pin.sym} 5000 1730 0 0 {name=pb109 lab=vss}
C {capa.sym} 5000 1900 0 0 {name=CW18 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 1870 0 0 {name=pa110 lab=pb}
C {lab_pin.sym} 5000 1930 0 0 {name=pb110 lab=vss}
C {capa.sym} 5000 2100 0 0 {name=CW19 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 2070 0 0 {name=pa111 lab=u0}
C {lab_pin.sym} 5000 2130 0 0 {name=pb111 lab=vss}
C {capa.sym} 5000 2300 0 0 {name=CW20 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 2270 0 0 {name=pa112 lab=u1}
C {lab_pin.sym} 5000 2330 0 0 {name=pb112 lab=vss}
C {capa.sym} 5000 2500 0 0 {name=CW21 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 2470 0 0 {name=pa113 lab=u2}
C {lab_pin.sym} 5000 2530 0 0 {name=pb113 lab=vss}
C {capa.sym} 5000 2700 0 0 {name=CW22 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 2670 0 0 {name=pa114 lab=u3}
C {lab_pin.sym} 5000 2730 0 0 {name=pb114 lab=vss}
C {capa.sym} 5000 2900 0 0 {name=CW23 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 2870 0 0 {name=pa115 lab=u4}
C {lab_pin.sym} 5000 2930 0 0 {name=pb115 lab=vss}
C {capa.sym} 5000 3100 0 0 {name=CW24 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 3070 0 0 {name=pa116 lab=u5}
C {lab_pin.sym} 5000 3130 0 0 {name=pb116 lab=vss}
C {capa.sym} 5000 3300 0 0 {name=CW25 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 3270 0 0 {name=pa117 lab=u6}
C {lab_pin.sym} 5000 3330 0 0 {name=pb117 lab=vss}
C {capa.sym} 5000 3500 0 0 {name=CW26 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 3470 0 0 {name=pa118 lab=u7}
C {lab_pin.sym} 5000 3530 0 0 {name=pb118 lab=vss}
C {capa.sym} 5000 3700 0 0 {name=CW27 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 3670 0 0 {name=pa119 lab=u8}
C {lab_pin.sym} 5000 3730 0 0 {name=pb119 lab=vss}
C {capa.sym} 5000 3900 0 0 {name=CW28 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5000 3870 0 0 {name=pa120 lab=u9}
C {lab_pin.sym} 5000 3930 0 0 {name=pb120 lab=vss}
C {capa.sym} 6000 100 0 0 {name=CW29 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 6000 70 0 0 {name=pa121 lab=u10}
C {lab_pin.sym} 6000 130 0 0 {name=pb121 lab=vss}
C {capa.sym} 6000 300 0 0 {name=CW30 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 6000 270 0 0 {name=pa122 lab=u11}
C {lab_pin.sym} 6000 330 0 0 {name=pb122 lab=vss}
C {capa.sym} 6000 500 0 0 {name=CW31 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 6000 470 0 0 {name=pa123 lab=u12}
C {lab_pin.sym} 6000 530 0 0 {name=pb123 lab=vss}
C {capa.sym} 6000 700 0 0 {name=CW32 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 6000 670 0 0 {name=pa124 lab=u13}
C {lab_pin.sym} 6000 730 0 0 {name=pb124 lab=vss}
C {capa.sym} 6000 900 0 0 {name=CW33 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 6000 870 0 0 {name=pa125 lab=u14}
C {lab_pin.sym} 6000 930 0 0 {name=pb125 lab=vss}
C {capa.sym} 6000 1100 0 0 {name=CW34 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 6000 1070 0 0 {name=pa126 lab=u15}
C {lab_pin.sym} 6000 1130 0 0 {name=pb126 lab=vss}
