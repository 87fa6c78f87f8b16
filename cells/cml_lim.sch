v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_lim: three resistively loaded CML stages between the PI and c2mos (R6-2, R7-4), so c2mos sees nearly the
same swing at every code and corner. Each stage's input is AC-coupled (CC, RB) onto vcl, a common mode set for the
stack, not the stage before's output common mode: a pair whose gate came straight from a fully switched stage had its
gate at vdd while its drain sat at vdd - I x R, 39-43 mV from triode. On vcl = vdd - 0.17 V the pairs and tails all
keep over 60 mV (headroom bench, tt / ss / ff). The AC coupling also frees the PI's output common mode from stage 1.
Stages 1 and 2 (N1-N3, N4-N6): 150 uA at tt, I x R = 0.25 V; stage 3 (N7-N9) drives c2mos: 270 uA, I x R = 0.24 V.
The tails go as 1/rscale (the bias cell), the loads as rscale, so I x R holds at every corner.
Gain budget (R7-4; AC, input at the PI's output common mode, c2mos as the load): chain gain at 8 GHz 8.6 (tt),
5.8 (ss), 9.8 (ff), by stage 1.94 / 1.95 / 1.53 at ss; the last stage's full-switching input (90 % of its output)
0.29 / 0.34 / 0.28 Vppd. The PI's smallest output at ss is 0.14 Vppd, so the chain gives 0.81 Vppd, 2.4 times the
last stage's full-switching input (the rule asks 2). Why three: a stage gains (gm/Id)(I x R)/2, near 1.9 at ss, and
I x R cannot grow (the next pair's headroom); two stages give 3.0 (1.2 times at the PI's 0.14 Vppd).} -1400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -600 100 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 200 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 300 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 400 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 500 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 600 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 700 0 0 {name=p7 lab=vss}
T {RR, N10: the gates' common mode vcl = vdd - 16 kohm x 11 uA = vdd - 0.17 V (both as rscale, so at every corner); it splits the supply so the tails (at the crossing) and the pairs (fully switched) keep about the same headroom} 100 80 0 0 0.2 0.2 {}
C {res.sym} 0 100 0 0 {name=RR value="\{16k*rscale\}" m=1}
C {lab_pin.sym} 0 70 0 0 {name=pa1 lab=vdd}
C {lab_pin.sym} 0 130 0 0 {name=pb1 lab=vcl}
C {cells/sym/nfet.sym} 0 300 0 0 {name=N10 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 270 0 0 {name=d2 lab=vcl}
C {lab_pin.sym} -20 300 0 0 {name=g2 lab=vbn}
C {lab_pin.sym} 20 330 0 0 {name=s2 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=b2 lab=vss}
T {CC1-CC6: 50 fF coupling into each stage, about twenty times the gate behind it, so 4-5 % of the swing is lost at 8 GHz; with RB a 1 ns time constant (160 MHz), far under 8 GHz} 100 480 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=CC1 value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=pa3 lab=inp}
C {lab_pin.sym} 0 530 0 0 {name=pb3 lab=g1p}
C {capa.sym} 0 700 0 0 {name=CC2 value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=pa4 lab=inn}
C {lab_pin.sym} 0 730 0 0 {name=pb4 lab=g1n}
C {capa.sym} 0 900 0 0 {name=CC3 value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=pa5 lab=x1p}
C {lab_pin.sym} 0 930 0 0 {name=pb5 lab=g2p}
C {capa.sym} 0 1100 0 0 {name=CC4 value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 1070 0 0 {name=pa6 lab=x1n}
C {lab_pin.sym} 0 1130 0 0 {name=pb6 lab=g2n}
C {capa.sym} 0 1300 0 0 {name=CC5 value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 1270 0 0 {name=pa7 lab=x2p}
C {lab_pin.sym} 0 1330 0 0 {name=pb7 lab=g3p}
C {capa.sym} 0 1500 0 0 {name=CC6 value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 1470 0 0 {name=pa8 lab=x2n}
C {lab_pin.sym} 0 1530 0 0 {name=pb8 lab=g3n}
T {RB1-RB6: 20 kohm from vcl, no DC current; far above the stages' loads, so they take no signal} 100 1680 0 0 0.2 0.2 {}
C {res.sym} 0 1700 0 0 {name=RB1 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 1670 0 0 {name=pa9 lab=vcl}
C {lab_pin.sym} 0 1730 0 0 {name=pb9 lab=g1p}
C {res.sym} 0 1900 0 0 {name=RB2 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 1870 0 0 {name=pa10 lab=vcl}
C {lab_pin.sym} 0 1930 0 0 {name=pb10 lab=g1n}
C {res.sym} 0 2100 0 0 {name=RB3 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 2070 0 0 {name=pa11 lab=vcl}
C {lab_pin.sym} 0 2130 0 0 {name=pb11 lab=g2p}
C {res.sym} 0 2300 0 0 {name=RB4 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 2270 0 0 {name=pa12 lab=vcl}
C {lab_pin.sym} 0 2330 0 0 {name=pb12 lab=g2n}
C {res.sym} 0 2500 0 0 {name=RB5 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 2470 0 0 {name=pa13 lab=vcl}
C {lab_pin.sym} 0 2530 0 0 {name=pb13 lab=g3p}
C {res.sym} 0 2700 0 0 {name=RB6 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 2670 0 0 {name=pa14 lab=vcl}
C {lab_pin.sym} 0 2730 0 0 {name=pb14 lab=g3n}
T {R1 R2: stage 1 loads, 1650 ohm x rscale: I x R = 0.25 V with its 150 uA, the most the next pair's headroom allows} 100 2880 0 0 0.2 0.2 {}
C {res.sym} 0 2900 0 0 {name=R1 value="\{1650*rscale\}" m=1}
C {lab_pin.sym} 0 2870 0 0 {name=pa15 lab=vdd}
C {lab_pin.sym} 0 2930 0 0 {name=pb15 lab=x1n}
C {res.sym} 0 3100 0 0 {name=R2 value="\{1650*rscale\}" m=1}
C {lab_pin.sym} 0 3070 0 0 {name=pa16 lab=vdd}
C {lab_pin.sym} 0 3130 0 0 {name=pb16 lab=x1p}
T {stage 1 pair, 48 fins: 1.6 uA a fin balanced, low enough for a stage gain near 1.9 at 8 GHz at ss; on vcl, with the PI's smaller swing at its gates, it keeps over 110 mV of headroom} 100 3280 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 3300 0 0 {name=N1 model=nmos_lvt nfin=48}
C {lab_pin.sym} 20 3270 0 0 {name=d17 lab=x1n}
C {lab_pin.sym} -20 3300 0 0 {name=g17 lab=g1p}
C {lab_pin.sym} 20 3330 0 0 {name=s17 lab=s1}
C {lab_pin.sym} 20 3300 0 0 {name=b17 lab=vss}
C {cells/sym/nfet.sym} 0 3500 0 0 {name=N2 model=nmos_lvt nfin=48}
C {lab_pin.sym} 20 3470 0 0 {name=d18 lab=x1p}
C {lab_pin.sym} -20 3500 0 0 {name=g18 lab=g1n}
C {lab_pin.sym} 20 3530 0 0 {name=s18 lab=s1}
C {lab_pin.sym} 20 3500 0 0 {name=b18 lab=vss}
T {stage 1 tail, 56 fins at vbn (2.7 uA a fin): 150 uA at tt, enough for the 8 GHz gain into the next stage's small gate} 100 3680 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 3700 0 0 {name=N3 model=nmos_lvt nfin=56}
C {lab_pin.sym} 20 3670 0 0 {name=d19 lab=s1}
C {lab_pin.sym} -20 3700 0 0 {name=g19 lab=vbn}
C {lab_pin.sym} 20 3730 0 0 {name=s19 lab=vss}
C {lab_pin.sym} 20 3700 0 0 {name=b19 lab=vss}
T {R3 R4: stage 2 loads, as stage 1} 1100 80 0 0 0.2 0.2 {}
C {res.sym} 1000 100 0 0 {name=R3 value="\{1650*rscale\}" m=1}
C {lab_pin.sym} 1000 70 0 0 {name=pa20 lab=vdd}
C {lab_pin.sym} 1000 130 0 0 {name=pb20 lab=x2n}
C {res.sym} 1000 300 0 0 {name=R4 value="\{1650*rscale\}" m=1}
C {lab_pin.sym} 1000 270 0 0 {name=pa21 lab=vdd}
C {lab_pin.sym} 1000 330 0 0 {name=pb21 lab=x2p}
T {stage 2 pair, 48 fins: as stage 1; fed by a fully switched stage 1, its worst headroom is 65 / 74 / 63 mV (tt / ss / ff)} 1100 480 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1000 500 0 0 {name=N4 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1020 470 0 0 {name=d22 lab=x2n}
C {lab_pin.sym} 980 500 0 0 {name=g22 lab=g2p}
C {lab_pin.sym} 1020 530 0 0 {name=s22 lab=s2}
C {lab_pin.sym} 1020 500 0 0 {name=b22 lab=vss}
C {cells/sym/nfet.sym} 1000 700 0 0 {name=N5 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1020 670 0 0 {name=d23 lab=x2p}
C {lab_pin.sym} 980 700 0 0 {name=g23 lab=g2n}
C {lab_pin.sym} 1020 730 0 0 {name=s23 lab=s2}
C {lab_pin.sym} 1020 700 0 0 {name=b23 lab=vss}
T {stage 2 tail, 56 fins at vbn: 150 uA at tt} 1100 880 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1000 900 0 0 {name=N6 model=nmos_lvt nfin=56}
C {lab_pin.sym} 1020 870 0 0 {name=d24 lab=s2}
C {lab_pin.sym} 980 900 0 0 {name=g24 lab=vbn}
C {lab_pin.sym} 1020 930 0 0 {name=s24 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=b24 lab=vss}
T {R5 R6: stage 3 loads, 880 ohm x rscale: I x R = 0.24 V with 270 uA, 0.48 Vppd when fully switched, so c2mos gets over 0.37 Vppd at every code and corner} 1100 1080 0 0 0.2 0.2 {}
C {res.sym} 1000 1100 0 0 {name=R5 value="\{880*rscale\}" m=1}
C {lab_pin.sym} 1000 1070 0 0 {name=pa25 lab=vdd}
C {lab_pin.sym} 1000 1130 0 0 {name=pb25 lab=outn}
C {res.sym} 1000 1300 0 0 {name=R6 value="\{880*rscale\}" m=1}
C {lab_pin.sym} 1000 1270 0 0 {name=pa26 lab=vdd}
C {lab_pin.sym} 1000 1330 0 0 {name=pb26 lab=outp}
T {stage 3 pair, 64 fins: 2.1 uA a fin balanced, so the full-switching input the gain budget counts is small (0.34 Vppd at ss); fully switched it keeps 79 / 64 / 85 mV (tt / ss / ff)} 1100 1480 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1000 1500 0 0 {name=N7 model=nmos_lvt nfin=64}
C {lab_pin.sym} 1020 1470 0 0 {name=d27 lab=outn}
C {lab_pin.sym} 980 1500 0 0 {name=g27 lab=g3p}
C {lab_pin.sym} 1020 1530 0 0 {name=s27 lab=s3}
C {lab_pin.sym} 1020 1500 0 0 {name=b27 lab=vss}
C {cells/sym/nfet.sym} 1000 1700 0 0 {name=N8 model=nmos_lvt nfin=64}
C {lab_pin.sym} 1020 1670 0 0 {name=d28 lab=outp}
C {lab_pin.sym} 980 1700 0 0 {name=g28 lab=g3n}
C {lab_pin.sym} 1020 1730 0 0 {name=s28 lab=s3}
C {lab_pin.sym} 1020 1700 0 0 {name=b28 lab=vss}
T {stage 3 tail, 100 fins at vbn: 270 uA at tt, the swing and edge c2mos needs into its coupling capacitors} 1100 1880 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1000 1900 0 0 {name=N9 model=nmos_lvt nfin=100}
C {lab_pin.sym} 1020 1870 0 0 {name=d29 lab=s3}
C {lab_pin.sym} 980 1900 0 0 {name=g29 lab=vbn}
C {lab_pin.sym} 1020 1930 0 0 {name=s29 lab=vss}
C {lab_pin.sym} 1020 1900 0 0 {name=b29 lab=vss}
T {local nets: wire loads} 1100 2080 0 0 0.2 0.2 {}
C {capa.sym} 1000 2100 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 2070 0 0 {name=pa30 lab=x1p}
C {lab_pin.sym} 1000 2130 0 0 {name=pb30 lab=vss}
C {capa.sym} 1000 2300 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 2270 0 0 {name=pa31 lab=x1n}
C {lab_pin.sym} 1000 2330 0 0 {name=pb31 lab=vss}
C {capa.sym} 1000 2500 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 2470 0 0 {name=pa32 lab=x2p}
C {lab_pin.sym} 1000 2530 0 0 {name=pb32 lab=vss}
C {capa.sym} 1000 2700 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 2670 0 0 {name=pa33 lab=x2n}
C {lab_pin.sym} 1000 2730 0 0 {name=pb33 lab=vss}
C {capa.sym} 1000 2900 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 2870 0 0 {name=pa34 lab=g1p}
C {lab_pin.sym} 1000 2930 0 0 {name=pb34 lab=vss}
C {capa.sym} 1000 3100 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 3070 0 0 {name=pa35 lab=g1n}
C {lab_pin.sym} 1000 3130 0 0 {name=pb35 lab=vss}
C {capa.sym} 1000 3300 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 3270 0 0 {name=pa36 lab=g2p}
C {lab_pin.sym} 1000 3330 0 0 {name=pb36 lab=vss}
C {capa.sym} 1000 3500 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 3470 0 0 {name=pa37 lab=g2n}
C {lab_pin.sym} 1000 3530 0 0 {name=pb37 lab=vss}
C {capa.sym} 1000 3700 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 3670 0 0 {name=pa38 lab=g3p}
C {lab_pin.sym} 1000 3730 0 0 {name=pb38 lab=vss}
C {capa.sym} 1000 3900 0 0 {name=CW10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 3870 0 0 {name=pa39 lab=g3n}
C {lab_pin.sym} 1000 3930 0 0 {name=pb39 lab=vss}
C {capa.sym} 2000 100 0 0 {name=CW11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 70 0 0 {name=pa40 lab=s1}
C {lab_pin.sym} 2000 130 0 0 {name=pb40 lab=vss}
C {capa.sym} 2000 300 0 0 {name=CW12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 270 0 0 {name=pa41 lab=s2}
C {lab_pin.sym} 2000 330 0 0 {name=pb41 lab=vss}
C {capa.sym} 2000 500 0 0 {name=CW13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 470 0 0 {name=pa42 lab=s3}
C {lab_pin.sym} 2000 530 0 0 {name=pb42 lab=vss}
C {capa.sym} 2000 700 0 0 {name=CW14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2000 670 0 0 {name=pa43 lab=vcl}
C {lab_pin.sym} 2000 730 0 0 {name=pb43 lab=vss}
