v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctle_stage: source-degenerated CML stage, NMOS pair N1/N2, 200 ohm loads, split tails N3/N4 (0.6 mA a side at tt from vbn, the bias cell's CTLE branch vbnc; the current goes as 1/R, so I x R holds over the R spread).
Between the sources sp/sn: RS (always in) in parallel with a binary R bank (r0..r3, r0 the LSB) and a binary C bank
(c0..c3). Stronger boost = lower R code (more degeneration, lower DC gain) with enough C to short it at 8 GHz.
Each R branch is split round its switch (symmetric); each C bit is two mirrored half branches (switch at one source,
cap to the other), each switched node held at DC by a 100 kohm bleeder across its switch.
Two stages in series (netlist/ctle.sp), 16 settings in netlist/boost_table.txt. Output CM vdd - 0.12 V (stage 1, tt).} -1000 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=inp}
C {iopin.sym} -900 -660 0 0 {name=p2 lab=inn}
C {iopin.sym} -900 -620 0 0 {name=p3 lab=outp}
C {iopin.sym} -900 -580 0 0 {name=p4 lab=outn}
C {iopin.sym} -900 -540 0 0 {name=p5 lab=r0}
C {iopin.sym} -900 -500 0 0 {name=p6 lab=r1}
C {iopin.sym} -900 -460 0 0 {name=p7 lab=r2}
C {iopin.sym} -900 -420 0 0 {name=p8 lab=r3}
C {iopin.sym} -900 -380 0 0 {name=p9 lab=c0}
C {iopin.sym} -900 -340 0 0 {name=p10 lab=c1}
C {iopin.sym} -900 -300 0 0 {name=p11 lab=c2}
C {iopin.sym} -900 -260 0 0 {name=p12 lab=c3}
C {iopin.sym} -900 -220 0 0 {name=p13 lab=vbn}
C {iopin.sym} -900 -180 0 0 {name=p14 lab=vdd}
C {iopin.sym} -900 -140 0 0 {name=p15 lab=vss}

T {load: 200 ohm x 0.6 mA = 0.12 V, output CM vdd - 0.12 V for the LA input; pole > 40 GHz} 20 -660 0 0 0.2 0.2 {}
C {res.sym} 0 -600 0 0 {name=RL1 value="\{200*rscale\}" m=1}
C {lab_pin.sym} 0 -630 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -570 0 0 {name=l2 lab=outp}
T {load: as RL1} 320 -660 0 0 0.2 0.2 {}
C {res.sym} 300 -600 0 0 {name=RL2 value="\{200*rscale\}" m=1}
C {lab_pin.sym} 300 -630 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -570 0 0 {name=l4 lab=outn}

T {input pair: 224 fins at 2.7 uA/fin at tt (gm/Id about 19, 11.6 mS), so its Vgs is low (0.29 V at ss) and the sources sit
at 0.24 V at ss under vcm 0.532 V (0.8 x vdd): each stage's tail keeps Vds - Vdsat >= 105 mV at ss and >= 64 mV at the
worst crossing (ss with R 20 % low, 0.74 mA a side), where 128 fins (4.7 uA/fin) left 23 mV (stage 1) and 40 mV (stage 2;
its input is stage 1's output CM, which vcm does not move); gate load about 8 fF a side, 17 fF beyond the pad at ss} 60 -420 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 -400 0 0 {name=N1 model=nmos_lvt nfin=224}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=vss}
T {input pair: as N1} 360 -420 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 300 -400 0 0 {name=N2 model=nmos_lvt nfin=224}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=vss}

T {tail: 120 fins x 5 uA (vbnc) = 0.6 mA a side at tt, 1.2 mA a stage; half the density of a 10 uA fin, so Vdsat is about 50 mV lower at ss and the tail stays out of triode (design review R4-1)} 60 -220 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 -200 0 0 {name=N3 model=nmos_lvt nfin=120}
C {lab_pin.sym} 20 -230 0 0 {name=l13 lab=sp}
C {lab_pin.sym} -20 -200 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l16 lab=vss}
T {tail: as N3} 360 -220 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 300 -200 0 0 {name=N4 model=nmos_lvt nfin=120}
C {lab_pin.sym} 320 -230 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 320 -170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l20 lab=vss}

T {base degeneration, always in: 900 ohm (1080 at ss) gives 1 + gm R/2 near 5.5 at ss (gm 8.3 mS); with the tails out of
triode (R4-1) R code 0 gives -16.3 dB DC gain for two stages and up to 21 dB boost at ss, so the table's 14 dB at ss
needs only R code 1 (-11.0 dB DC gain)} 620 -260 0 0 0.2 0.2 {}
C {res.sym} 600 -200 0 0 {name=RS value="\{900*rscale\}" m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 600 -170 0 0 {name=l22 lab=sn}

T {R bank bit 0: 2 x 560 ohm + switch about 0.26 kohm = 1.4 kohm, the unit conductance 0.71 mS} 0 -60 0 0 0.2 0.2 {}
C {res.sym} 0 0 0 0 {name=R0A value="\{560*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 0 30 0 0 {name=l24 lab=ra0}
T {switch bit 0: 24 fins, about 260 ohm on at tt (6.2 kohm a fin at Vgs 0.55 V), 20 % of the branch} 200 60 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 200 0 0 0 {name=NR0 model=nmos_lvt nfin=24}
C {lab_pin.sym} 220 -30 0 0 {name=l25 lab=ra0}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=r0}
C {lab_pin.sym} 220 30 0 0 {name=l27 lab=rb0}
C {lab_pin.sym} 220 0 0 0 {name=l28 lab=vss}
T {R bank bit 0: second half, keeps the branch symmetric} 420 -60 0 0 0.2 0.2 {}
C {res.sym} 400 0 0 0 {name=R0B value="\{560*rscale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l29 lab=rb0}
C {lab_pin.sym} 400 30 0 0 {name=l30 lab=sn}

T {R bank bit 1: 2 x 280 ohm, twice bit 0's conductance} 700 -60 0 0 0.2 0.2 {}
C {res.sym} 700 0 0 0 {name=R1A value="\{280*rscale\}" m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 700 30 0 0 {name=l32 lab=ra1}
T {switch bit 1: 48 fins, twice bit 0} 900 60 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 900 0 0 0 {name=NR1 model=nmos_lvt nfin=48}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=ra1}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=r1}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=rb1}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vss}
T {R bank bit 1: second half} 1120 -60 0 0 0.2 0.2 {}
C {res.sym} 1100 0 0 0 {name=R1B value="\{280*rscale\}" m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l37 lab=rb1}
C {lab_pin.sym} 1100 30 0 0 {name=l38 lab=sn}

T {R bank bit 2: 2 x 140 ohm, four times bit 0's conductance} 1400 -60 0 0 0.2 0.2 {}
C {res.sym} 1400 0 0 0 {name=R2A value="\{140*rscale\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l39 lab=sp}
C {lab_pin.sym} 1400 30 0 0 {name=l40 lab=ra2}
T {switch bit 2: 96 fins, four times bit 0} 1600 60 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1600 0 0 0 {name=NR2 model=nmos_lvt nfin=96}
C {lab_pin.sym} 1620 -30 0 0 {name=l41 lab=ra2}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=r2}
C {lab_pin.sym} 1620 30 0 0 {name=l43 lab=rb2}
C {lab_pin.sym} 1620 0 0 0 {name=l44 lab=vss}
T {R bank bit 2: second half} 1820 -60 0 0 0.2 0.2 {}
C {res.sym} 1800 0 0 0 {name=R2B value="\{140*rscale\}" m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l45 lab=rb2}
C {lab_pin.sym} 1800 30 0 0 {name=l46 lab=sn}

T {R bank bit 3: 2 x 70 ohm, eight times bit 0; all bits on leave about 80 ohm (weakest degeneration)} 2100 -60 0 0 0.2 0.2 {}
C {res.sym} 2100 0 0 0 {name=R3A value="\{70*rscale\}" m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l47 lab=sp}
C {lab_pin.sym} 2100 30 0 0 {name=l48 lab=ra3}
T {switch bit 3: 192 fins, about 32 ohm on at tt} 2300 60 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 2300 0 0 0 {name=NR3 model=nmos_lvt nfin=192}
C {lab_pin.sym} 2320 -30 0 0 {name=l49 lab=ra3}
C {lab_pin.sym} 2280 0 0 0 {name=l50 lab=r3}
C {lab_pin.sym} 2320 30 0 0 {name=l51 lab=rb3}
C {lab_pin.sym} 2320 0 0 0 {name=l52 lab=vss}
T {R bank bit 3: second half} 2520 -60 0 0 0.2 0.2 {}
C {res.sym} 2500 0 0 0 {name=R3B value="\{70*rscale\}" m=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l53 lab=rb3}
C {lab_pin.sym} 2500 30 0 0 {name=l54 lab=sn}

T {C switch bit 0, half a: 15 fins, about 0.4 kohm on; with 7.5 fF its pole is near 50 GHz (switches scale with their C)} 60 320 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 300 0 0 {name=NC0A model=nmos_lvt nfin=15}
C {lab_pin.sym} 20 270 0 0 {name=l55 lab=sp}
C {lab_pin.sym} -20 300 0 0 {name=l56 lab=c0}
C {lab_pin.sym} 20 330 0 0 {name=l57 lab=xa0}
C {lab_pin.sym} 20 300 0 0 {name=l58 lab=vss}
T {bleeder: 100 kohm holds xa0 at DC with the switch off (else the operating point is singular);
100 x the degeneration, so its effect is negligible} 220 240 0 0 0.2 0.2 {}
C {res.sym} 200 300 0 0 {name=RB0A value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 200 270 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 200 330 0 0 {name=l60 lab=xa0}
T {C bank bit 0, half a: 7.5 fF; both halves give the 15 fF unit between the sources} 420 240 0 0 0.2 0.2 {}
C {capa.sym} 400 300 0 0 {name=C0A value="\{7.5f*cscale\}" m=1}
C {lab_pin.sym} 400 270 0 0 {name=l61 lab=xa0}
C {lab_pin.sym} 400 330 0 0 {name=l62 lab=sn}

T {C switch bit 1, half a: 30 fins for 15 fF} 760 320 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 700 300 0 0 {name=NC1A model=nmos_lvt nfin=30}
C {lab_pin.sym} 720 270 0 0 {name=l63 lab=sp}
C {lab_pin.sym} 680 300 0 0 {name=l64 lab=c1}
C {lab_pin.sym} 720 330 0 0 {name=l65 lab=xa1}
C {lab_pin.sym} 720 300 0 0 {name=l66 lab=vss}
T {bleeder: as RB0A} 920 240 0 0 0.2 0.2 {}
C {res.sym} 900 300 0 0 {name=RB1A value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 900 270 0 0 {name=l67 lab=sp}
C {lab_pin.sym} 900 330 0 0 {name=l68 lab=xa1}
T {C bank bit 1, half a: 15 fF (30 fF the bit)} 1120 240 0 0 0.2 0.2 {}
C {capa.sym} 1100 300 0 0 {name=C1A value="\{15f*cscale\}" m=1}
C {lab_pin.sym} 1100 270 0 0 {name=l69 lab=xa1}
C {lab_pin.sym} 1100 330 0 0 {name=l70 lab=sn}

T {C switch bit 2, half a: 60 fins for 30 fF} 1460 320 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1400 300 0 0 {name=NC2A model=nmos_lvt nfin=60}
C {lab_pin.sym} 1420 270 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 1380 300 0 0 {name=l72 lab=c2}
C {lab_pin.sym} 1420 330 0 0 {name=l73 lab=xa2}
C {lab_pin.sym} 1420 300 0 0 {name=l74 lab=vss}
T {bleeder: as RB0A} 1620 240 0 0 0.2 0.2 {}
C {res.sym} 1600 300 0 0 {name=RB2A value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l75 lab=sp}
C {lab_pin.sym} 1600 330 0 0 {name=l76 lab=xa2}
T {C bank bit 2, half a: 30 fF (60 fF the bit)} 1820 240 0 0 0.2 0.2 {}
C {capa.sym} 1800 300 0 0 {name=C2A value="\{30f*cscale\}" m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l77 lab=xa2}
C {lab_pin.sym} 1800 330 0 0 {name=l78 lab=sn}

T {C switch bit 3, half a: 120 fins, about 52 ohm on at tt, pole near 50 GHz with 60 fF} 2160 320 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 2100 300 0 0 {name=NC3A model=nmos_lvt nfin=120}
C {lab_pin.sym} 2120 270 0 0 {name=l79 lab=sp}
C {lab_pin.sym} 2080 300 0 0 {name=l80 lab=c3}
C {lab_pin.sym} 2120 330 0 0 {name=l81 lab=xa3}
C {lab_pin.sym} 2120 300 0 0 {name=l82 lab=vss}
T {bleeder: as RB0A} 2320 240 0 0 0.2 0.2 {}
C {res.sym} 2300 300 0 0 {name=RB3A value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 2300 270 0 0 {name=l83 lab=sp}
C {lab_pin.sym} 2300 330 0 0 {name=l84 lab=xa3}
T {C bank bit 3, half a: 60 fF (120 fF the bit; 225 fF in all: with R and C both 20 % low at ff the zeros sit 1.56 x higher, and this bank brings the long channel's setting back within reach: model at ff, setting 9 (R 3 C 15), 0.198 UI)} 2520 240 0 0 0.2 0.2 {}
C {capa.sym} 2500 300 0 0 {name=C3A value="\{60f*cscale\}" m=1}
C {lab_pin.sym} 2500 270 0 0 {name=l85 lab=xa3}
C {lab_pin.sym} 2500 330 0 0 {name=l86 lab=sn}

T {C switch bit 0, half b: mirror of NC0A (switch at sn, cap to sp)} 60 620 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 600 0 0 {name=NC0B model=nmos_lvt nfin=15}
C {lab_pin.sym} 20 570 0 0 {name=l87 lab=sn}
C {lab_pin.sym} -20 600 0 0 {name=l88 lab=c0}
C {lab_pin.sym} 20 630 0 0 {name=l89 lab=xb0}
C {lab_pin.sym} 20 600 0 0 {name=l90 lab=vss}
T {bleeder: as RB0A} 220 540 0 0 0.2 0.2 {}
C {res.sym} 200 600 0 0 {name=RB0B value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 200 570 0 0 {name=l91 lab=sn}
C {lab_pin.sym} 200 630 0 0 {name=l92 lab=xb0}
T {C bank bit 0, half b: 7.5 fF} 420 540 0 0 0.2 0.2 {}
C {capa.sym} 400 600 0 0 {name=C0B value="\{7.5f*cscale\}" m=1}
C {lab_pin.sym} 400 570 0 0 {name=l93 lab=xb0}
C {lab_pin.sym} 400 630 0 0 {name=l94 lab=sp}

T {C switch bit 1, half b: mirror of NC1A} 760 620 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 700 600 0 0 {name=NC1B model=nmos_lvt nfin=30}
C {lab_pin.sym} 720 570 0 0 {name=l95 lab=sn}
C {lab_pin.sym} 680 600 0 0 {name=l96 lab=c1}
C {lab_pin.sym} 720 630 0 0 {name=l97 lab=xb1}
C {lab_pin.sym} 720 600 0 0 {name=l98 lab=vss}
T {bleeder: as RB0A} 920 540 0 0 0.2 0.2 {}
C {res.sym} 900 600 0 0 {name=RB1B value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 900 570 0 0 {name=l99 lab=sn}
C {lab_pin.sym} 900 630 0 0 {name=l100 lab=xb1}
T {C bank bit 1, half b: 15 fF} 1120 540 0 0 0.2 0.2 {}
C {capa.sym} 1100 600 0 0 {name=C1B value="\{15f*cscale\}" m=1}
C {lab_pin.sym} 1100 570 0 0 {name=l101 lab=xb1}
C {lab_pin.sym} 1100 630 0 0 {name=l102 lab=sp}

T {C switch bit 2, half b: mirror of NC2A} 1460 620 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1400 600 0 0 {name=NC2B model=nmos_lvt nfin=60}
C {lab_pin.sym} 1420 570 0 0 {name=l103 lab=sn}
C {lab_pin.sym} 1380 600 0 0 {name=l104 lab=c2}
C {lab_pin.sym} 1420 630 0 0 {name=l105 lab=xb2}
C {lab_pin.sym} 1420 600 0 0 {name=l106 lab=vss}
T {bleeder: as RB0A} 1620 540 0 0 0.2 0.2 {}
C {res.sym} 1600 600 0 0 {name=RB2B value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l107 lab=sn}
C {lab_pin.sym} 1600 630 0 0 {name=l108 lab=xb2}
T {C bank bit 2, half b: 30 fF} 1820 540 0 0 0.2 0.2 {}
C {capa.sym} 1800 600 0 0 {name=C2B value="\{30f*cscale\}" m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l109 lab=xb2}
C {lab_pin.sym} 1800 630 0 0 {name=l110 lab=sp}

T {C switch bit 3, half b: mirror of NC3A} 2160 620 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 2100 600 0 0 {name=NC3B model=nmos_lvt nfin=120}
C {lab_pin.sym} 2120 570 0 0 {name=l111 lab=sn}
C {lab_pin.sym} 2080 600 0 0 {name=l112 lab=c3}
C {lab_pin.sym} 2120 630 0 0 {name=l113 lab=xb3}
C {lab_pin.sym} 2120 600 0 0 {name=l114 lab=vss}
T {bleeder: as RB0A} 2320 540 0 0 0.2 0.2 {}
C {res.sym} 2300 600 0 0 {name=RB3B value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 2300 570 0 0 {name=l115 lab=sn}
C {lab_pin.sym} 2300 630 0 0 {name=l116 lab=xb3}
T {C bank bit 3, half b: 60 fF} 2520 540 0 0 0.2 0.2 {}
C {capa.sym} 2500 600 0 0 {name=C3B value="\{60f*cscale\}" m=1}
C {lab_pin.sym} 2500 570 0 0 {name=l117 lab=xb3}
C {lab_pin.sym} 2500 630 0 0 {name=l118 lab=sp}

T {wire loads: 0.15 fF x wire on every local net (sp sn, ra0..ra3 rb0..rb3, xa0..xa3 xb0..xb3)} 0 820 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=l119 lab=sp}
C {lab_pin.sym} 0 930 0 0 {name=l120 lab=vss}
C {capa.sym} 150 900 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 150 870 0 0 {name=l121 lab=sn}
C {lab_pin.sym} 150 930 0 0 {name=l122 lab=vss}
C {capa.sym} 300 900 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 300 870 0 0 {name=l123 lab=ra0}
C {lab_pin.sym} 300 930 0 0 {name=l124 lab=vss}
C {capa.sym} 450 900 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 450 870 0 0 {name=l125 lab=rb0}
C {lab_pin.sym} 450 930 0 0 {name=l126 lab=vss}
C {capa.sym} 600 900 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 600 870 0 0 {name=l127 lab=ra1}
C {lab_pin.sym} 600 930 0 0 {name=l128 lab=vss}
C {capa.sym} 750 900 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 750 870 0 0 {name=l129 lab=rb1}
C {lab_pin.sym} 750 930 0 0 {name=l130 lab=vss}
C {capa.sym} 900 900 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 900 870 0 0 {name=l131 lab=ra2}
C {lab_pin.sym} 900 930 0 0 {name=l132 lab=vss}
C {capa.sym} 1050 900 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1050 870 0 0 {name=l133 lab=rb2}
C {lab_pin.sym} 1050 930 0 0 {name=l134 lab=vss}
C {capa.sym} 1200 900 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l135 lab=ra3}
C {lab_pin.sym} 1200 930 0 0 {name=l136 lab=vss}
C {capa.sym} 1350 900 0 0 {name=CW10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1350 870 0 0 {name=l137 lab=rb3}
C {lab_pin.sym} 1350 930 0 0 {name=l138 lab=vss}
C {capa.sym} 1500 900 0 0 {name=CW11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l139 lab=xa0}
C {lab_pin.sym} 1500 930 0 0 {name=l140 lab=vss}
C {capa.sym} 1650 900 0 0 {name=CW12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1650 870 0 0 {name=l141 lab=xa1}
C {lab_pin.sym} 1650 930 0 0 {name=l142 lab=vss}
C {capa.sym} 1800 900 0 0 {name=CW13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l143 lab=xa2}
C {lab_pin.sym} 1800 930 0 0 {name=l144 lab=vss}
C {capa.sym} 1950 900 0 0 {name=CW14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1950 870 0 0 {name=l145 lab=xa3}
C {lab_pin.sym} 1950 930 0 0 {name=l146 lab=vss}
C {capa.sym} 2100 900 0 0 {name=CW15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2100 870 0 0 {name=l147 lab=xb0}
C {lab_pin.sym} 2100 930 0 0 {name=l148 lab=vss}
C {capa.sym} 2250 900 0 0 {name=CW16 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2250 870 0 0 {name=l149 lab=xb1}
C {lab_pin.sym} 2250 930 0 0 {name=l150 lab=vss}
C {capa.sym} 2400 900 0 0 {name=CW17 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2400 870 0 0 {name=l151 lab=xb2}
C {lab_pin.sym} 2400 930 0 0 {name=l152 lab=vss}
C {capa.sym} 2550 900 0 0 {name=CW18 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2550 870 0 0 {name=l153 lab=xb3}
C {lab_pin.sym} 2550 930 0 0 {name=l154 lab=vss}
T {band limit: 40 fF from each output to vss; with the stage's own load (next input pair, drains, wires, about
23 fF by hand) the load pole sits near 13 GHz at tt (hand estimate), so the pad noise above Nyquist is not amplified:
the long channel's timing margin at ff is noise-limited (model at ff, each on its own table of the same rules:
0.131 UI with 30 fF, 0.155 with 40 fF)} 2800 -660 0 0 0.2 0.2 {}
C {capa.sym} 3000 -500 0 0 {name=CLP value="\{40f*cscale\}" m=1}
C {lab_pin.sym} 3000 -530 0 0 {name=l155 lab=outp}
C {lab_pin.sym} 3000 -470 0 0 {name=l156 lab=vss}
T {band limit: as CLP} 3200 -560 0 0 0.2 0.2 {}
C {capa.sym} 3200 -500 0 0 {name=CLN value="\{40f*cscale\}" m=1}
C {lab_pin.sym} 3200 -530 0 0 {name=l157 lab=outn}
C {lab_pin.sym} 3200 -470 0 0 {name=l158 lab=vss}
