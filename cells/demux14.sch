v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {demux14: nine TSPC flip-flops (positive edge; each = 9-transistor TSPC core, o = not D, then an inverter, Q = D)} -400 -700 0 0 0.3 0.3 {}
T {F1: d on ck4 rise -> fa ; F2: d on ck4 fall (ck4b rise) -> fb ; F3: fa on ck4 fall -> fa2 (fa2 and fb now both change after ck4 falls)} -400 -660 0 0 0.3 0.3 {}
T {F4: fa2 on ck2 fall -> f4 ; F5: fb on ck2 fall -> f5 ; F6: fa2 on ck2 rise -> q2 ; F7: fb on ck2 rise -> q3 ; F8: f4 on ck2 rise -> q0 ; F9: f5 on ck2 rise -> q1} -400 -620 0 0 0.3 0.3 {}
T {so at each ck2 rise q0..q3 change together and hold d sampled at the ck4 rise 500 ps, fall 375 ps, rise 250 ps, fall 125 ps before it: q0 earliest} -400 -580 0 0 0.3 0.3 {}
T {d must change mid-way between ck4 edges (the slice retimes it on the 8 GHz clock's falling edge); ck2 edges fall mid-way in fa2 and fb} -400 -540 0 0 0.3 0.3 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=d}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=ck4}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=ck2}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=q0}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=q1}
C {iopin.sym} -400 -260 0 0 {name=p6 lab=q2}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=q3}
C {iopin.sym} -400 -180 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vss}
T {F1: D = d, clock ck4, Q = fa} 0 -120 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 0 0 0 0 {name=N101 model=pmos_lvt nfin=2}
T {2 fins: stage-1 series pull-up from D, settles x in a quarter of the 250 ps period} 40 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l101d lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l101g lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l101s lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l101b lab=vdd}
C {cells/sym/pfet.sym} 0 200 0 0 {name=N102 model=pmos_lvt nfin=2}
T {2 fins: stage-1 clocked pull-up, as above} 40 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 0 {name=l102d lab=x1}
C {lab_pin.sym} -20 200 0 0 {name=l102g lab=ck4}
C {lab_pin.sym} 20 230 0 0 {name=l102s lab=a1}
C {lab_pin.sym} 20 200 0 0 {name=l102b lab=vdd}
C {cells/sym/nfet.sym} 0 400 0 0 {name=N103 model=nmos_lvt nfin=2}
T {2 fins: stage-1 pull-down from D} 40 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l103d lab=x1}
C {lab_pin.sym} -20 400 0 0 {name=l103g lab=d}
C {lab_pin.sym} 20 430 0 0 {name=l103s lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l103b lab=vss}
C {cells/sym/pfet.sym} 300 0 0 0 {name=N104 model=pmos_lvt nfin=2}
T {2 fins: precharges y while the clock is low} 340 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 {name=l104d lab=y1}
C {lab_pin.sym} 280 0 0 0 {name=l104g lab=ck4}
C {lab_pin.sym} 320 30 0 0 {name=l104s lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l104b lab=vdd}
C {cells/sym/nfet.sym} 300 200 0 0 {name=N105 model=nmos_lvt nfin=3}
T {3 fins: evaluates y from x, faster than stage 3 so o hardly glitches} 340 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 0 {name=l105d lab=y1}
C {lab_pin.sym} 280 200 0 0 {name=l105g lab=x1}
C {lab_pin.sym} 320 230 0 0 {name=l105s lab=b1}
C {lab_pin.sym} 320 200 0 0 {name=l105b lab=vss}
C {cells/sym/nfet.sym} 300 400 0 0 {name=N106 model=nmos_lvt nfin=3}
T {3 fins: clocked foot of stage 2, as above} 340 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 370 0 0 {name=l106d lab=b1}
C {lab_pin.sym} 280 400 0 0 {name=l106g lab=ck4}
C {lab_pin.sym} 320 430 0 0 {name=l106s lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l106b lab=vss}
C {cells/sym/pfet.sym} 600 0 0 0 {name=N107 model=pmos_lvt nfin=2}
T {2 fins: stage-3 pull-up from y} 640 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l107d lab=o1}
C {lab_pin.sym} 580 0 0 0 {name=l107g lab=y1}
C {lab_pin.sym} 620 30 0 0 {name=l107s lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l107b lab=vdd}
C {cells/sym/nfet.sym} 600 200 0 0 {name=N108 model=nmos_lvt nfin=2}
T {2 fins: stage-3 clocked pull-down, weaker than stage 2 (limits the TSPC glitch)} 640 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 0 {name=l108d lab=o1}
C {lab_pin.sym} 580 200 0 0 {name=l108g lab=ck4}
C {lab_pin.sym} 620 230 0 0 {name=l108s lab=e1}
C {lab_pin.sym} 620 200 0 0 {name=l108b lab=vss}
C {cells/sym/nfet.sym} 600 400 0 0 {name=N109 model=nmos_lvt nfin=2}
T {2 fins: stage-3 pull-down from y, as above} 640 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 0 {name=l109d lab=e1}
C {lab_pin.sym} 580 400 0 0 {name=l109g lab=y1}
C {lab_pin.sym} 620 430 0 0 {name=l109s lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l109b lab=vss}
C {cells/sym/pfet.sym} 900 0 0 0 {name=N110 model=pmos_lvt nfin=3}
T {3 fins: output inverter pull-up, drives the next flops or the port} 940 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 {name=l110d lab=fa}
C {lab_pin.sym} 880 0 0 0 {name=l110g lab=o1}
C {lab_pin.sym} 920 30 0 0 {name=l110s lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l110b lab=vdd}
C {cells/sym/nfet.sym} 900 200 0 0 {name=N111 model=nmos_lvt nfin=3}
T {3 fins: output inverter pull-down, as the pull-up} 940 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 0 {name=l111d lab=fa}
C {lab_pin.sym} 880 200 0 0 {name=l111g lab=o1}
C {lab_pin.sym} 920 230 0 0 {name=l111s lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l111b lab=vss}
T {F2: D = d, clock ck4b, Q = fb} 1300 -120 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 1300 0 0 0 {name=N201 model=pmos_lvt nfin=2}
T {2 fins: stage-1 series pull-up from D, settles x in a quarter of the 250 ps period} 1340 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l201d lab=a2}
C {lab_pin.sym} 1280 0 0 0 {name=l201g lab=d}
C {lab_pin.sym} 1320 30 0 0 {name=l201s lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l201b lab=vdd}
C {cells/sym/pfet.sym} 1300 200 0 0 {name=N202 model=pmos_lvt nfin=2}
T {2 fins: stage-1 clocked pull-up, as above} 1340 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 170 0 0 {name=l202d lab=x2}
C {lab_pin.sym} 1280 200 0 0 {name=l202g lab=ck4b}
C {lab_pin.sym} 1320 230 0 0 {name=l202s lab=a2}
C {lab_pin.sym} 1320 200 0 0 {name=l202b lab=vdd}
C {cells/sym/nfet.sym} 1300 400 0 0 {name=N203 model=nmos_lvt nfin=2}
T {2 fins: stage-1 pull-down from D} 1340 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 370 0 0 {name=l203d lab=x2}
C {lab_pin.sym} 1280 400 0 0 {name=l203g lab=d}
C {lab_pin.sym} 1320 430 0 0 {name=l203s lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l203b lab=vss}
C {cells/sym/pfet.sym} 1600 0 0 0 {name=N204 model=pmos_lvt nfin=2}
T {2 fins: precharges y while the clock is low} 1640 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l204d lab=y2}
C {lab_pin.sym} 1580 0 0 0 {name=l204g lab=ck4b}
C {lab_pin.sym} 1620 30 0 0 {name=l204s lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l204b lab=vdd}
C {cells/sym/nfet.sym} 1600 200 0 0 {name=N205 model=nmos_lvt nfin=3}
T {3 fins: evaluates y from x, faster than stage 3 so o hardly glitches} 1640 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 170 0 0 {name=l205d lab=y2}
C {lab_pin.sym} 1580 200 0 0 {name=l205g lab=x2}
C {lab_pin.sym} 1620 230 0 0 {name=l205s lab=b2}
C {lab_pin.sym} 1620 200 0 0 {name=l205b lab=vss}
C {cells/sym/nfet.sym} 1600 400 0 0 {name=N206 model=nmos_lvt nfin=3}
T {3 fins: clocked foot of stage 2, as above} 1640 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 0 {name=l206d lab=b2}
C {lab_pin.sym} 1580 400 0 0 {name=l206g lab=ck4b}
C {lab_pin.sym} 1620 430 0 0 {name=l206s lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l206b lab=vss}
C {cells/sym/pfet.sym} 1900 0 0 0 {name=N207 model=pmos_lvt nfin=2}
T {2 fins: stage-3 pull-up from y} 1940 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -30 0 0 {name=l207d lab=o2}
C {lab_pin.sym} 1880 0 0 0 {name=l207g lab=y2}
C {lab_pin.sym} 1920 30 0 0 {name=l207s lab=vdd}
C {lab_pin.sym} 1920 0 0 0 {name=l207b lab=vdd}
C {cells/sym/nfet.sym} 1900 200 0 0 {name=N208 model=nmos_lvt nfin=2}
T {2 fins: stage-3 clocked pull-down, weaker than stage 2 (limits the TSPC glitch)} 1940 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 170 0 0 {name=l208d lab=o2}
C {lab_pin.sym} 1880 200 0 0 {name=l208g lab=ck4b}
C {lab_pin.sym} 1920 230 0 0 {name=l208s lab=e2}
C {lab_pin.sym} 1920 200 0 0 {name=l208b lab=vss}
C {cells/sym/nfet.sym} 1900 400 0 0 {name=N209 model=nmos_lvt nfin=2}
T {2 fins: stage-3 pull-down from y, as above} 1940 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 370 0 0 {name=l209d lab=e2}
C {lab_pin.sym} 1880 400 0 0 {name=l209g lab=y2}
C {lab_pin.sym} 1920 430 0 0 {name=l209s lab=vss}
C {lab_pin.sym} 1920 400 0 0 {name=l209b lab=vss}
C {cells/sym/pfet.sym} 2200 0 0 0 {name=N210 model=pmos_lvt nfin=3}
T {3 fins: output inverter pull-up, drives the next flops or the port} 2240 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -30 0 0 {name=l210d lab=fb}
C {lab_pin.sym} 2180 0 0 0 {name=l210g lab=o2}
C {lab_pin.sym} 2220 30 0 0 {name=l210s lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l210b lab=vdd}
C {cells/sym/nfet.sym} 2200 200 0 0 {name=N211 model=nmos_lvt nfin=3}
T {3 fins: output inverter pull-down, as the pull-up} 2240 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 170 0 0 {name=l211d lab=fb}
C {lab_pin.sym} 2180 200 0 0 {name=l211g lab=o2}
C {lab_pin.sym} 2220 230 0 0 {name=l211s lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l211b lab=vss}
T {F3: D = fa, clock ck4b, Q = fa2} 2600 -120 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 2600 0 0 0 {name=N301 model=pmos_lvt nfin=2}
T {2 fins: stage-1 series pull-up from D, settles x in a quarter of the 250 ps period} 2640 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -30 0 0 {name=l301d lab=a3}
C {lab_pin.sym} 2580 0 0 0 {name=l301g lab=fa}
C {lab_pin.sym} 2620 30 0 0 {name=l301s lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l301b lab=vdd}
C {cells/sym/pfet.sym} 2600 200 0 0 {name=N302 model=pmos_lvt nfin=2}
T {2 fins: stage-1 clocked pull-up, as above} 2640 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 170 0 0 {name=l302d lab=x3}
C {lab_pin.sym} 2580 200 0 0 {name=l302g lab=ck4b}
C {lab_pin.sym} 2620 230 0 0 {name=l302s lab=a3}
C {lab_pin.sym} 2620 200 0 0 {name=l302b lab=vdd}
C {cells/sym/nfet.sym} 2600 400 0 0 {name=N303 model=nmos_lvt nfin=2}
T {2 fins: stage-1 pull-down from D} 2640 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 370 0 0 {name=l303d lab=x3}
C {lab_pin.sym} 2580 400 0 0 {name=l303g lab=fa}
C {lab_pin.sym} 2620 430 0 0 {name=l303s lab=vss}
C {lab_pin.sym} 2620 400 0 0 {name=l303b lab=vss}
C {cells/sym/pfet.sym} 2900 0 0 0 {name=N304 model=pmos_lvt nfin=2}
T {2 fins: precharges y while the clock is low} 2940 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 -30 0 0 {name=l304d lab=y3}
C {lab_pin.sym} 2880 0 0 0 {name=l304g lab=ck4b}
C {lab_pin.sym} 2920 30 0 0 {name=l304s lab=vdd}
C {lab_pin.sym} 2920 0 0 0 {name=l304b lab=vdd}
C {cells/sym/nfet.sym} 2900 200 0 0 {name=N305 model=nmos_lvt nfin=3}
T {3 fins: evaluates y from x, faster than stage 3 so o hardly glitches} 2940 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 170 0 0 {name=l305d lab=y3}
C {lab_pin.sym} 2880 200 0 0 {name=l305g lab=x3}
C {lab_pin.sym} 2920 230 0 0 {name=l305s lab=b3}
C {lab_pin.sym} 2920 200 0 0 {name=l305b lab=vss}
C {cells/sym/nfet.sym} 2900 400 0 0 {name=N306 model=nmos_lvt nfin=3}
T {3 fins: clocked foot of stage 2, as above} 2940 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 370 0 0 {name=l306d lab=b3}
C {lab_pin.sym} 2880 400 0 0 {name=l306g lab=ck4b}
C {lab_pin.sym} 2920 430 0 0 {name=l306s lab=vss}
C {lab_pin.sym} 2920 400 0 0 {name=l306b lab=vss}
C {cells/sym/pfet.sym} 3200 0 0 0 {name=N307 model=pmos_lvt nfin=2}
T {2 fins: stage-3 pull-up from y} 3240 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -30 0 0 {name=l307d lab=o3}
C {lab_pin.sym} 3180 0 0 0 {name=l307g lab=y3}
C {lab_pin.sym} 3220 30 0 0 {name=l307s lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=l307b lab=vdd}
C {cells/sym/nfet.sym} 3200 200 0 0 {name=N308 model=nmos_lvt nfin=2}
T {2 fins: stage-3 clocked pull-down, weaker than stage 2 (limits the TSPC glitch)} 3240 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 170 0 0 {name=l308d lab=o3}
C {lab_pin.sym} 3180 200 0 0 {name=l308g lab=ck4b}
C {lab_pin.sym} 3220 230 0 0 {name=l308s lab=e3}
C {lab_pin.sym} 3220 200 0 0 {name=l308b lab=vss}
C {cells/sym/nfet.sym} 3200 400 0 0 {name=N309 model=nmos_lvt nfin=2}
T {2 fins: stage-3 pull-down from y, as above} 3240 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 370 0 0 {name=l309d lab=e3}
C {lab_pin.sym} 3180 400 0 0 {name=l309g lab=y3}
C {lab_pin.sym} 3220 430 0 0 {name=l309s lab=vss}
C {lab_pin.sym} 3220 400 0 0 {name=l309b lab=vss}
C {cells/sym/pfet.sym} 3500 0 0 0 {name=N310 model=pmos_lvt nfin=3}
T {3 fins: output inverter pull-up, drives the next flops or the port} 3540 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 -30 0 0 {name=l310d lab=fa2}
C {lab_pin.sym} 3480 0 0 0 {name=l310g lab=o3}
C {lab_pin.sym} 3520 30 0 0 {name=l310s lab=vdd}
C {lab_pin.sym} 3520 0 0 0 {name=l310b lab=vdd}
C {cells/sym/nfet.sym} 3500 200 0 0 {name=N311 model=nmos_lvt nfin=3}
T {3 fins: output inverter pull-down, as the pull-up} 3540 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 170 0 0 {name=l311d lab=fa2}
C {lab_pin.sym} 3480 200 0 0 {name=l311g lab=o3}
C {lab_pin.sym} 3520 230 0 0 {name=l311s lab=vss}
C {lab_pin.sym} 3520 200 0 0 {name=l311b lab=vss}
T {F4: D = fa2, clock ck2b, Q = f4} 3900 -120 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 3900 0 0 0 {name=N401 model=pmos_lvt nfin=2}
T {2 fins: stage-1 series pull-up from D, settles x in a quarter of the 250 ps period} 3940 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 -30 0 0 {name=l401d lab=a4}
C {lab_pin.sym} 3880 0 0 0 {name=l401g lab=fa2}
C {lab_pin.sym} 3920 30 0 0 {name=l401s lab=vdd}
C {lab_pin.sym} 3920 0 0 0 {name=l401b lab=vdd}
C {cells/sym/pfet.sym} 3900 200 0 0 {name=N402 model=pmos_lvt nfin=2}
T {2 fins: stage-1 clocked pull-up, as above} 3940 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 170 0 0 {name=l402d lab=x4}
C {lab_pin.sym} 3880 200 0 0 {name=l402g lab=ck2b}
C {lab_pin.sym} 3920 230 0 0 {name=l402s lab=a4}
C {lab_pin.sym} 3920 200 0 0 {name=l402b lab=vdd}
C {cells/sym/nfet.sym} 3900 400 0 0 {name=N403 model=nmos_lvt nfin=2}
T {2 fins: stage-1 pull-down from D} 3940 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 370 0 0 {name=l403d lab=x4}
C {lab_pin.sym} 3880 400 0 0 {name=l403g lab=fa2}
C {lab_pin.sym} 3920 430 0 0 {name=l403s lab=vss}
C {lab_pin.sym} 3920 400 0 0 {name=l403b lab=vss}
C {cells/sym/pfet.sym} 4200 0 0 0 {name=N404 model=pmos_lvt nfin=2}
T {2 fins: precharges y while the clock is low} 4240 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 -30 0 0 {name=l404d lab=y4}
C {lab_pin.sym} 4180 0 0 0 {name=l404g lab=ck2b}
C {lab_pin.sym} 4220 30 0 0 {name=l404s lab=vdd}
C {lab_pin.sym} 4220 0 0 0 {name=l404b lab=vdd}
C {cells/sym/nfet.sym} 4200 200 0 0 {name=N405 model=nmos_lvt nfin=3}
T {3 fins: evaluates y from x, faster than stage 3 so o hardly glitches} 4240 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 170 0 0 {name=l405d lab=y4}
C {lab_pin.sym} 4180 200 0 0 {name=l405g lab=x4}
C {lab_pin.sym} 4220 230 0 0 {name=l405s lab=b4}
C {lab_pin.sym} 4220 200 0 0 {name=l405b lab=vss}
C {cells/sym/nfet.sym} 4200 400 0 0 {name=N406 model=nmos_lvt nfin=3}
T {3 fins: clocked foot of stage 2, as above} 4240 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 370 0 0 {name=l406d lab=b4}
C {lab_pin.sym} 4180 400 0 0 {name=l406g lab=ck2b}
C {lab_pin.sym} 4220 430 0 0 {name=l406s lab=vss}
C {lab_pin.sym} 4220 400 0 0 {name=l406b lab=vss}
C {cells/sym/pfet.sym} 4500 0 0 0 {name=N407 model=pmos_lvt nfin=2}
T {2 fins: stage-3 pull-up from y} 4540 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 -30 0 0 {name=l407d lab=o4}
C {lab_pin.sym} 4480 0 0 0 {name=l407g lab=y4}
C {lab_pin.sym} 4520 30 0 0 {name=l407s lab=vdd}
C {lab_pin.sym} 4520 0 0 0 {name=l407b lab=vdd}
C {cells/sym/nfet.sym} 4500 200 0 0 {name=N408 model=nmos_lvt nfin=2}
T {2 fins: stage-3 clocked pull-down, weaker than stage 2 (limits the TSPC glitch)} 4540 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 170 0 0 {name=l408d lab=o4}
C {lab_pin.sym} 4480 200 0 0 {name=l408g lab=ck2b}
C {lab_pin.sym} 4520 230 0 0 {name=l408s lab=e4}
C {lab_pin.sym} 4520 200 0 0 {name=l408b lab=vss}
C {cells/sym/nfet.sym} 4500 400 0 0 {name=N409 model=nmos_lvt nfin=2}
T {2 fins: stage-3 pull-down from y, as above} 4540 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 370 0 0 {name=l409d lab=e4}
C {lab_pin.sym} 4480 400 0 0 {name=l409g lab=y4}
C {lab_pin.sym} 4520 430 0 0 {name=l409s lab=vss}
C {lab_pin.sym} 4520 400 0 0 {name=l409b lab=vss}
C {cells/sym/pfet.sym} 4800 0 0 0 {name=N410 model=pmos_lvt nfin=3}
T {3 fins: output inverter pull-up, drives the next flops or the port} 4840 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 4820 -30 0 0 {name=l410d lab=f4}
C {lab_pin.sym} 4780 0 0 0 {name=l410g lab=o4}
C {lab_pin.sym} 4820 30 0 0 {name=l410s lab=vdd}
C {lab_pin.sym} 4820 0 0 0 {name=l410b lab=vdd}
C {cells/sym/nfet.sym} 4800 200 0 0 {name=N411 model=nmos_lvt nfin=3}
T {3 fins: output inverter pull-down, as the pull-up} 4840 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 4820 170 0 0 {name=l411d lab=f4}
C {lab_pin.sym} 4780 200 0 0 {name=l411g lab=o4}
C {lab_pin.sym} 4820 230 0 0 {name=l411s lab=vss}
C {lab_pin.sym} 4820 200 0 0 {name=l411b lab=vss}
T {F5: D = fb, clock ck2b, Q = f5} 5200 -120 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 5200 0 0 0 {name=N501 model=pmos_lvt nfin=2}
T {2 fins: stage-1 series pull-up from D, settles x in a quarter of the 250 ps period} 5240 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 5220 -30 0 0 {name=l501d lab=a5}
C {lab_pin.sym} 5180 0 0 0 {name=l501g lab=fb}
C {lab_pin.sym} 5220 30 0 0 {name=l501s lab=vdd}
C {lab_pin.sym} 5220 0 0 0 {name=l501b lab=vdd}
C {cells/sym/pfet.sym} 5200 200 0 0 {name=N502 model=pmos_lvt nfin=2}
T {2 fins: stage-1 clocked pull-up, as above} 5240 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 5220 170 0 0 {name=l502d lab=x5}
C {lab_pin.sym} 5180 200 0 0 {name=l502g lab=ck2b}
C {lab_pin.sym} 5220 230 0 0 {name=l502s lab=a5}
C {lab_pin.sym} 5220 200 0 0 {name=l502b lab=vdd}
C {cells/sym/nfet.sym} 5200 400 0 0 {name=N503 model=nmos_lvt nfin=2}
T {2 fins: stage-1 pull-down from D} 5240 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 5220 370 0 0 {name=l503d lab=x5}
C {lab_pin.sym} 5180 400 0 0 {name=l503g lab=fb}
C {lab_pin.sym} 5220 430 0 0 {name=l503s lab=vss}
C {lab_pin.sym} 5220 400 0 0 {name=l503b lab=vss}
C {cells/sym/pfet.sym} 5500 0 0 0 {name=N504 model=pmos_lvt nfin=2}
T {2 fins: precharges y while the clock is low} 5540 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 5520 -30 0 0 {name=l504d lab=y5}
C {lab_pin.sym} 5480 0 0 0 {name=l504g lab=ck2b}
C {lab_pin.sym} 5520 30 0 0 {name=l504s lab=vdd}
C {lab_pin.sym} 5520 0 0 0 {name=l504b lab=vdd}
C {cells/sym/nfet.sym} 5500 200 0 0 {name=N505 model=nmos_lvt nfin=3}
T {3 fins: evaluates y from x, faster than stage 3 so o hardly glitches} 5540 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 5520 170 0 0 {name=l505d lab=y5}
C {lab_pin.sym} 5480 200 0 0 {name=l505g lab=x5}
C {lab_pin.sym} 5520 230 0 0 {name=l505s lab=b5}
C {lab_pin.sym} 5520 200 0 0 {name=l505b lab=vss}
C {cells/sym/nfet.sym} 5500 400 0 0 {name=N506 model=nmos_lvt nfin=3}
T {3 fins: clocked foot of stage 2, as above} 5540 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 5520 370 0 0 {name=l506d lab=b5}
C {lab_pin.sym} 5480 400 0 0 {name=l506g lab=ck2b}
C {lab_pin.sym} 5520 430 0 0 {name=l506s lab=vss}
C {lab_pin.sym} 5520 400 0 0 {name=l506b lab=vss}
C {cells/sym/pfet.sym} 5800 0 0 0 {name=N507 model=pmos_lvt nfin=2}
T {2 fins: stage-3 pull-up from y} 5840 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 5820 -30 0 0 {name=l507d lab=o5}
C {lab_pin.sym} 5780 0 0 0 {name=l507g lab=y5}
C {lab_pin.sym} 5820 30 0 0 {name=l507s lab=vdd}
C {lab_pin.sym} 5820 0 0 0 {name=l507b lab=vdd}
C {cells/sym/nfet.sym} 5800 200 0 0 {name=N508 model=nmos_lvt nfin=2}
T {2 fins: stage-3 clocked pull-down, weaker than stage 2 (limits the TSPC glitch)} 5840 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 5820 170 0 0 {name=l508d lab=o5}
C {lab_pin.sym} 5780 200 0 0 {name=l508g lab=ck2b}
C {lab_pin.sym} 5820 230 0 0 {name=l508s lab=e5}
C {lab_pin.sym} 5820 200 0 0 {name=l508b lab=vss}
C {cells/sym/nfet.sym} 5800 400 0 0 {name=N509 model=nmos_lvt nfin=2}
T {2 fins: stage-3 pull-down from y, as above} 5840 435 0 0 0.15 0.15 {}
C {lab_pin.sym} 5820 370 0 0 {name=l509d lab=e5}
C {lab_pin.sym} 5780 400 0 0 {name=l509g lab=y5}
C {lab_pin.sym} 5820 430 0 0 {name=l509s lab=vss}
C {lab_pin.sym} 5820 400 0 0 {name=l509b lab=vss}
C {cells/sym/pfet.sym} 6100 0 0 0 {name=N510 model=pmos_lvt nfin=3}
T {3 fins: output inverter pull-up, drives the next flops or the port} 6140 35 0 0 0.15 0.15 {}
C {lab_pin.sym} 6120 -30 0 0 {name=l510d lab=f5}
C {lab_pin.sym} 6080 0 0 0 {name=l510g lab=o5}
C {lab_pin.sym} 6120 30 0 0 {name=l510s lab=vdd}
C {lab_pin.sym} 6120 0 0 0 {name=l510b lab=vdd}
C {cells/sym/nfet.sym} 6100 200 0 0 {name=N511 model=nmos_lvt nfin=3}
T {3 fins: output inverter pull-down, as the pull-up} 6140 235 0 0 0.15 0.15 {}
C {lab_pin.sym} 6120 170 0 0 {name=l511d lab=f5}
C {lab_pin.sym} 6080 200 0 0 {name=l511g lab=o5}
C {lab_pin.sym} 6120 230 0 0 {name=l511s lab=vss}
C {lab_pin.sym} 6120 200 0 0 {name=l511b lab=vss}
T {F6: D = fa2, clock ck2, Q = q2} 0 680 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 0 800 0 0 {name=N601 model=pmos_lvt nfin=2}
T {2 fins: stage-1 series pull-up from D, settles x in a quarter of the 250 ps period} 40 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 0 {name=l601d lab=a6}
C {lab_pin.sym} -20 800 0 0 {name=l601g lab=fa2}
C {lab_pin.sym} 20 830 0 0 {name=l601s lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l601b lab=vdd}
C {cells/sym/pfet.sym} 0 1000 0 0 {name=N602 model=pmos_lvt nfin=2}
T {2 fins: stage-1 clocked pull-up, as above} 40 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l602d lab=x6}
C {lab_pin.sym} -20 1000 0 0 {name=l602g lab=ck2}
C {lab_pin.sym} 20 1030 0 0 {name=l602s lab=a6}
C {lab_pin.sym} 20 1000 0 0 {name=l602b lab=vdd}
C {cells/sym/nfet.sym} 0 1200 0 0 {name=N603 model=nmos_lvt nfin=2}
T {2 fins: stage-1 pull-down from D} 40 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=l603d lab=x6}
C {lab_pin.sym} -20 1200 0 0 {name=l603g lab=fa2}
C {lab_pin.sym} 20 1230 0 0 {name=l603s lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l603b lab=vss}
C {cells/sym/pfet.sym} 300 800 0 0 {name=N604 model=pmos_lvt nfin=2}
T {2 fins: precharges y while the clock is low} 340 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 770 0 0 {name=l604d lab=y6}
C {lab_pin.sym} 280 800 0 0 {name=l604g lab=ck2}
C {lab_pin.sym} 320 830 0 0 {name=l604s lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l604b lab=vdd}
C {cells/sym/nfet.sym} 300 1000 0 0 {name=N605 model=nmos_lvt nfin=3}
T {3 fins: evaluates y from x, faster than stage 3 so o hardly glitches} 340 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 970 0 0 {name=l605d lab=y6}
C {lab_pin.sym} 280 1000 0 0 {name=l605g lab=x6}
C {lab_pin.sym} 320 1030 0 0 {name=l605s lab=b6}
C {lab_pin.sym} 320 1000 0 0 {name=l605b lab=vss}
C {cells/sym/nfet.sym} 300 1200 0 0 {name=N606 model=nmos_lvt nfin=3}
T {3 fins: clocked foot of stage 2, as above} 340 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1170 0 0 {name=l606d lab=b6}
C {lab_pin.sym} 280 1200 0 0 {name=l606g lab=ck2}
C {lab_pin.sym} 320 1230 0 0 {name=l606s lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l606b lab=vss}
C {cells/sym/pfet.sym} 600 800 0 0 {name=N607 model=pmos_lvt nfin=2}
T {2 fins: stage-3 pull-up from y} 640 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 770 0 0 {name=l607d lab=o6}
C {lab_pin.sym} 580 800 0 0 {name=l607g lab=y6}
C {lab_pin.sym} 620 830 0 0 {name=l607s lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l607b lab=vdd}
C {cells/sym/nfet.sym} 600 1000 0 0 {name=N608 model=nmos_lvt nfin=2}
T {2 fins: stage-3 clocked pull-down, weaker than stage 2 (limits the TSPC glitch)} 640 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 970 0 0 {name=l608d lab=o6}
C {lab_pin.sym} 580 1000 0 0 {name=l608g lab=ck2}
C {lab_pin.sym} 620 1030 0 0 {name=l608s lab=e6}
C {lab_pin.sym} 620 1000 0 0 {name=l608b lab=vss}
C {cells/sym/nfet.sym} 600 1200 0 0 {name=N609 model=nmos_lvt nfin=2}
T {2 fins: stage-3 pull-down from y, as above} 640 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 0 {name=l609d lab=e6}
C {lab_pin.sym} 580 1200 0 0 {name=l609g lab=y6}
C {lab_pin.sym} 620 1230 0 0 {name=l609s lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l609b lab=vss}
C {cells/sym/pfet.sym} 900 800 0 0 {name=N610 model=pmos_lvt nfin=3}
T {3 fins: output inverter pull-up, drives the port (d net, wire and the capture flop)} 940 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 770 0 0 {name=l610d lab=q2}
C {lab_pin.sym} 880 800 0 0 {name=l610g lab=o6}
C {lab_pin.sym} 920 830 0 0 {name=l610s lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l610b lab=vdd}
C {cells/sym/nfet.sym} 900 1000 0 0 {name=N611 model=nmos_lvt nfin=3}
T {3 fins: output inverter pull-down, as the pull-up} 940 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 970 0 0 {name=l611d lab=q2}
C {lab_pin.sym} 880 1000 0 0 {name=l611g lab=o6}
C {lab_pin.sym} 920 1030 0 0 {name=l611s lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l611b lab=vss}
T {F7: D = fb, clock ck2, Q = q3} 1300 680 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 1300 800 0 0 {name=N701 model=pmos_lvt nfin=2}
T {2 fins: stage-1 series pull-up from D, settles x in a quarter of the 250 ps period} 1340 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 770 0 0 {name=l701d lab=a7}
C {lab_pin.sym} 1280 800 0 0 {name=l701g lab=fb}
C {lab_pin.sym} 1320 830 0 0 {name=l701s lab=vdd}
C {lab_pin.sym} 1320 800 0 0 {name=l701b lab=vdd}
C {cells/sym/pfet.sym} 1300 1000 0 0 {name=N702 model=pmos_lvt nfin=2}
T {2 fins: stage-1 clocked pull-up, as above} 1340 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 970 0 0 {name=l702d lab=x7}
C {lab_pin.sym} 1280 1000 0 0 {name=l702g lab=ck2}
C {lab_pin.sym} 1320 1030 0 0 {name=l702s lab=a7}
C {lab_pin.sym} 1320 1000 0 0 {name=l702b lab=vdd}
C {cells/sym/nfet.sym} 1300 1200 0 0 {name=N703 model=nmos_lvt nfin=2}
T {2 fins: stage-1 pull-down from D} 1340 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 1170 0 0 {name=l703d lab=x7}
C {lab_pin.sym} 1280 1200 0 0 {name=l703g lab=fb}
C {lab_pin.sym} 1320 1230 0 0 {name=l703s lab=vss}
C {lab_pin.sym} 1320 1200 0 0 {name=l703b lab=vss}
C {cells/sym/pfet.sym} 1600 800 0 0 {name=N704 model=pmos_lvt nfin=2}
T {2 fins: precharges y while the clock is low} 1640 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 770 0 0 {name=l704d lab=y7}
C {lab_pin.sym} 1580 800 0 0 {name=l704g lab=ck2}
C {lab_pin.sym} 1620 830 0 0 {name=l704s lab=vdd}
C {lab_pin.sym} 1620 800 0 0 {name=l704b lab=vdd}
C {cells/sym/nfet.sym} 1600 1000 0 0 {name=N705 model=nmos_lvt nfin=3}
T {3 fins: evaluates y from x, faster than stage 3 so o hardly glitches} 1640 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 970 0 0 {name=l705d lab=y7}
C {lab_pin.sym} 1580 1000 0 0 {name=l705g lab=x7}
C {lab_pin.sym} 1620 1030 0 0 {name=l705s lab=b7}
C {lab_pin.sym} 1620 1000 0 0 {name=l705b lab=vss}
C {cells/sym/nfet.sym} 1600 1200 0 0 {name=N706 model=nmos_lvt nfin=3}
T {3 fins: clocked foot of stage 2, as above} 1640 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=l706d lab=b7}
C {lab_pin.sym} 1580 1200 0 0 {name=l706g lab=ck2}
C {lab_pin.sym} 1620 1230 0 0 {name=l706s lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l706b lab=vss}
C {cells/sym/pfet.sym} 1900 800 0 0 {name=N707 model=pmos_lvt nfin=2}
T {2 fins: stage-3 pull-up from y} 1940 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 770 0 0 {name=l707d lab=o7}
C {lab_pin.sym} 1880 800 0 0 {name=l707g lab=y7}
C {lab_pin.sym} 1920 830 0 0 {name=l707s lab=vdd}
C {lab_pin.sym} 1920 800 0 0 {name=l707b lab=vdd}
C {cells/sym/nfet.sym} 1900 1000 0 0 {name=N708 model=nmos_lvt nfin=2}
T {2 fins: stage-3 clocked pull-down, weaker than stage 2 (limits the TSPC glitch)} 1940 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 970 0 0 {name=l708d lab=o7}
C {lab_pin.sym} 1880 1000 0 0 {name=l708g lab=ck2}
C {lab_pin.sym} 1920 1030 0 0 {name=l708s lab=e7}
C {lab_pin.sym} 1920 1000 0 0 {name=l708b lab=vss}
C {cells/sym/nfet.sym} 1900 1200 0 0 {name=N709 model=nmos_lvt nfin=2}
T {2 fins: stage-3 pull-down from y, as above} 1940 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 1170 0 0 {name=l709d lab=e7}
C {lab_pin.sym} 1880 1200 0 0 {name=l709g lab=y7}
C {lab_pin.sym} 1920 1230 0 0 {name=l709s lab=vss}
C {lab_pin.sym} 1920 1200 0 0 {name=l709b lab=vss}
C {cells/sym/pfet.sym} 2200 800 0 0 {name=N710 model=pmos_lvt nfin=3}
T {3 fins: output inverter pull-up, drives the port (d net, wire and the capture flop)} 2240 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 770 0 0 {name=l710d lab=q3}
C {lab_pin.sym} 2180 800 0 0 {name=l710g lab=o7}
C {lab_pin.sym} 2220 830 0 0 {name=l710s lab=vdd}
C {lab_pin.sym} 2220 800 0 0 {name=l710b lab=vdd}
C {cells/sym/nfet.sym} 2200 1000 0 0 {name=N711 model=nmos_lvt nfin=3}
T {3 fins: output inverter pull-down, as the pull-up} 2240 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 970 0 0 {name=l711d lab=q3}
C {lab_pin.sym} 2180 1000 0 0 {name=l711g lab=o7}
C {lab_pin.sym} 2220 1030 0 0 {name=l711s lab=vss}
C {lab_pin.sym} 2220 1000 0 0 {name=l711b lab=vss}
T {F8: D = f4, clock ck2, Q = q0} 2600 680 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 2600 800 0 0 {name=N801 model=pmos_lvt nfin=2}
T {2 fins: stage-1 series pull-up from D, settles x in a quarter of the 250 ps period} 2640 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 770 0 0 {name=l801d lab=a8}
C {lab_pin.sym} 2580 800 0 0 {name=l801g lab=f4}
C {lab_pin.sym} 2620 830 0 0 {name=l801s lab=vdd}
C {lab_pin.sym} 2620 800 0 0 {name=l801b lab=vdd}
C {cells/sym/pfet.sym} 2600 1000 0 0 {name=N802 model=pmos_lvt nfin=2}
T {2 fins: stage-1 clocked pull-up, as above} 2640 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 970 0 0 {name=l802d lab=x8}
C {lab_pin.sym} 2580 1000 0 0 {name=l802g lab=ck2}
C {lab_pin.sym} 2620 1030 0 0 {name=l802s lab=a8}
C {lab_pin.sym} 2620 1000 0 0 {name=l802b lab=vdd}
C {cells/sym/nfet.sym} 2600 1200 0 0 {name=N803 model=nmos_lvt nfin=2}
T {2 fins: stage-1 pull-down from D} 2640 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 1170 0 0 {name=l803d lab=x8}
C {lab_pin.sym} 2580 1200 0 0 {name=l803g lab=f4}
C {lab_pin.sym} 2620 1230 0 0 {name=l803s lab=vss}
C {lab_pin.sym} 2620 1200 0 0 {name=l803b lab=vss}
C {cells/sym/pfet.sym} 2900 800 0 0 {name=N804 model=pmos_lvt nfin=2}
T {2 fins: precharges y while the clock is low} 2940 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 770 0 0 {name=l804d lab=y8}
C {lab_pin.sym} 2880 800 0 0 {name=l804g lab=ck2}
C {lab_pin.sym} 2920 830 0 0 {name=l804s lab=vdd}
C {lab_pin.sym} 2920 800 0 0 {name=l804b lab=vdd}
C {cells/sym/nfet.sym} 2900 1000 0 0 {name=N805 model=nmos_lvt nfin=3}
T {3 fins: evaluates y from x, faster than stage 3 so o hardly glitches} 2940 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 970 0 0 {name=l805d lab=y8}
C {lab_pin.sym} 2880 1000 0 0 {name=l805g lab=x8}
C {lab_pin.sym} 2920 1030 0 0 {name=l805s lab=b8}
C {lab_pin.sym} 2920 1000 0 0 {name=l805b lab=vss}
C {cells/sym/nfet.sym} 2900 1200 0 0 {name=N806 model=nmos_lvt nfin=3}
T {3 fins: clocked foot of stage 2, as above} 2940 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 1170 0 0 {name=l806d lab=b8}
C {lab_pin.sym} 2880 1200 0 0 {name=l806g lab=ck2}
C {lab_pin.sym} 2920 1230 0 0 {name=l806s lab=vss}
C {lab_pin.sym} 2920 1200 0 0 {name=l806b lab=vss}
C {cells/sym/pfet.sym} 3200 800 0 0 {name=N807 model=pmos_lvt nfin=2}
T {2 fins: stage-3 pull-up from y} 3240 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 770 0 0 {name=l807d lab=o8}
C {lab_pin.sym} 3180 800 0 0 {name=l807g lab=y8}
C {lab_pin.sym} 3220 830 0 0 {name=l807s lab=vdd}
C {lab_pin.sym} 3220 800 0 0 {name=l807b lab=vdd}
C {cells/sym/nfet.sym} 3200 1000 0 0 {name=N808 model=nmos_lvt nfin=2}
T {2 fins: stage-3 clocked pull-down, weaker than stage 2 (limits the TSPC glitch)} 3240 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 970 0 0 {name=l808d lab=o8}
C {lab_pin.sym} 3180 1000 0 0 {name=l808g lab=ck2}
C {lab_pin.sym} 3220 1030 0 0 {name=l808s lab=e8}
C {lab_pin.sym} 3220 1000 0 0 {name=l808b lab=vss}
C {cells/sym/nfet.sym} 3200 1200 0 0 {name=N809 model=nmos_lvt nfin=2}
T {2 fins: stage-3 pull-down from y, as above} 3240 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 1170 0 0 {name=l809d lab=e8}
C {lab_pin.sym} 3180 1200 0 0 {name=l809g lab=y8}
C {lab_pin.sym} 3220 1230 0 0 {name=l809s lab=vss}
C {lab_pin.sym} 3220 1200 0 0 {name=l809b lab=vss}
C {cells/sym/pfet.sym} 3500 800 0 0 {name=N810 model=pmos_lvt nfin=3}
T {3 fins: output inverter pull-up, drives the port (d net, wire and the capture flop)} 3540 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 770 0 0 {name=l810d lab=q0}
C {lab_pin.sym} 3480 800 0 0 {name=l810g lab=o8}
C {lab_pin.sym} 3520 830 0 0 {name=l810s lab=vdd}
C {lab_pin.sym} 3520 800 0 0 {name=l810b lab=vdd}
C {cells/sym/nfet.sym} 3500 1000 0 0 {name=N811 model=nmos_lvt nfin=3}
T {3 fins: output inverter pull-down, as the pull-up} 3540 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 3520 970 0 0 {name=l811d lab=q0}
C {lab_pin.sym} 3480 1000 0 0 {name=l811g lab=o8}
C {lab_pin.sym} 3520 1030 0 0 {name=l811s lab=vss}
C {lab_pin.sym} 3520 1000 0 0 {name=l811b lab=vss}
T {F9: D = f5, clock ck2, Q = q1} 3900 680 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 3900 800 0 0 {name=N901 model=pmos_lvt nfin=2}
T {2 fins: stage-1 series pull-up from D, settles x in a quarter of the 250 ps period} 3940 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 770 0 0 {name=l901d lab=a9}
C {lab_pin.sym} 3880 800 0 0 {name=l901g lab=f5}
C {lab_pin.sym} 3920 830 0 0 {name=l901s lab=vdd}
C {lab_pin.sym} 3920 800 0 0 {name=l901b lab=vdd}
C {cells/sym/pfet.sym} 3900 1000 0 0 {name=N902 model=pmos_lvt nfin=2}
T {2 fins: stage-1 clocked pull-up, as above} 3940 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 970 0 0 {name=l902d lab=x9}
C {lab_pin.sym} 3880 1000 0 0 {name=l902g lab=ck2}
C {lab_pin.sym} 3920 1030 0 0 {name=l902s lab=a9}
C {lab_pin.sym} 3920 1000 0 0 {name=l902b lab=vdd}
C {cells/sym/nfet.sym} 3900 1200 0 0 {name=N903 model=nmos_lvt nfin=2}
T {2 fins: stage-1 pull-down from D} 3940 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 3920 1170 0 0 {name=l903d lab=x9}
C {lab_pin.sym} 3880 1200 0 0 {name=l903g lab=f5}
C {lab_pin.sym} 3920 1230 0 0 {name=l903s lab=vss}
C {lab_pin.sym} 3920 1200 0 0 {name=l903b lab=vss}
C {cells/sym/pfet.sym} 4200 800 0 0 {name=N904 model=pmos_lvt nfin=2}
T {2 fins: precharges y while the clock is low} 4240 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 770 0 0 {name=l904d lab=y9}
C {lab_pin.sym} 4180 800 0 0 {name=l904g lab=ck2}
C {lab_pin.sym} 4220 830 0 0 {name=l904s lab=vdd}
C {lab_pin.sym} 4220 800 0 0 {name=l904b lab=vdd}
C {cells/sym/nfet.sym} 4200 1000 0 0 {name=N905 model=nmos_lvt nfin=3}
T {3 fins: evaluates y from x, faster than stage 3 so o hardly glitches} 4240 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 970 0 0 {name=l905d lab=y9}
C {lab_pin.sym} 4180 1000 0 0 {name=l905g lab=x9}
C {lab_pin.sym} 4220 1030 0 0 {name=l905s lab=b9}
C {lab_pin.sym} 4220 1000 0 0 {name=l905b lab=vss}
C {cells/sym/nfet.sym} 4200 1200 0 0 {name=N906 model=nmos_lvt nfin=3}
T {3 fins: clocked foot of stage 2, as above} 4240 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 4220 1170 0 0 {name=l906d lab=b9}
C {lab_pin.sym} 4180 1200 0 0 {name=l906g lab=ck2}
C {lab_pin.sym} 4220 1230 0 0 {name=l906s lab=vss}
C {lab_pin.sym} 4220 1200 0 0 {name=l906b lab=vss}
C {cells/sym/pfet.sym} 4500 800 0 0 {name=N907 model=pmos_lvt nfin=2}
T {2 fins: stage-3 pull-up from y} 4540 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 770 0 0 {name=l907d lab=o9}
C {lab_pin.sym} 4480 800 0 0 {name=l907g lab=y9}
C {lab_pin.sym} 4520 830 0 0 {name=l907s lab=vdd}
C {lab_pin.sym} 4520 800 0 0 {name=l907b lab=vdd}
C {cells/sym/nfet.sym} 4500 1000 0 0 {name=N908 model=nmos_lvt nfin=2}
T {2 fins: stage-3 clocked pull-down, weaker than stage 2 (limits the TSPC glitch)} 4540 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 970 0 0 {name=l908d lab=o9}
C {lab_pin.sym} 4480 1000 0 0 {name=l908g lab=ck2}
C {lab_pin.sym} 4520 1030 0 0 {name=l908s lab=e9}
C {lab_pin.sym} 4520 1000 0 0 {name=l908b lab=vss}
C {cells/sym/nfet.sym} 4500 1200 0 0 {name=N909 model=nmos_lvt nfin=2}
T {2 fins: stage-3 pull-down from y, as above} 4540 1235 0 0 0.15 0.15 {}
C {lab_pin.sym} 4520 1170 0 0 {name=l909d lab=e9}
C {lab_pin.sym} 4480 1200 0 0 {name=l909g lab=y9}
C {lab_pin.sym} 4520 1230 0 0 {name=l909s lab=vss}
C {lab_pin.sym} 4520 1200 0 0 {name=l909b lab=vss}
C {cells/sym/pfet.sym} 4800 800 0 0 {name=N910 model=pmos_lvt nfin=3}
T {3 fins: output inverter pull-up, drives the port (d net, wire and the capture flop)} 4840 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 4820 770 0 0 {name=l910d lab=q1}
C {lab_pin.sym} 4780 800 0 0 {name=l910g lab=o9}
C {lab_pin.sym} 4820 830 0 0 {name=l910s lab=vdd}
C {lab_pin.sym} 4820 800 0 0 {name=l910b lab=vdd}
C {cells/sym/nfet.sym} 4800 1000 0 0 {name=N911 model=nmos_lvt nfin=3}
T {3 fins: output inverter pull-down, as the pull-up} 4840 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 4820 970 0 0 {name=l911d lab=q1}
C {lab_pin.sym} 4780 1000 0 0 {name=l911g lab=o9}
C {lab_pin.sym} 4820 1030 0 0 {name=l911s lab=vss}
C {lab_pin.sym} 4820 1000 0 0 {name=l911b lab=vss}
T {local clock inverters: ck4b for F2 F3, ck2b for F4 F5} 5200 680 0 0 0.3 0.3 {}
C {cells/sym/pfet.sym} 5200 800 0 0 {name=N1001 model=pmos_lvt nfin=3}
T {3 fins: ck4b pull-up; two flops' clocks (16 fins, about 1.2 fF with wire) in about 5 ps} 5240 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 5220 770 0 0 {name=l1001d lab=ck4b}
C {lab_pin.sym} 5180 800 0 0 {name=l1001g lab=ck4}
C {lab_pin.sym} 5220 830 0 0 {name=l1001s lab=vdd}
C {lab_pin.sym} 5220 800 0 0 {name=l1001b lab=vdd}
C {cells/sym/nfet.sym} 5200 1000 0 0 {name=N1002 model=nmos_lvt nfin=3}
T {3 fins: ck4b pull-down, as the pull-up} 5240 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 5220 970 0 0 {name=l1002d lab=ck4b}
C {lab_pin.sym} 5180 1000 0 0 {name=l1002g lab=ck4}
C {lab_pin.sym} 5220 1030 0 0 {name=l1002s lab=vss}
C {lab_pin.sym} 5220 1000 0 0 {name=l1002b lab=vss}
C {cells/sym/pfet.sym} 5500 800 0 0 {name=N1003 model=pmos_lvt nfin=3}
T {3 fins: ck2b pull-up, as ck4b} 5540 835 0 0 0.15 0.15 {}
C {lab_pin.sym} 5520 770 0 0 {name=l1003d lab=ck2b}
C {lab_pin.sym} 5480 800 0 0 {name=l1003g lab=ck2}
C {lab_pin.sym} 5520 830 0 0 {name=l1003s lab=vdd}
C {lab_pin.sym} 5520 800 0 0 {name=l1003b lab=vdd}
C {cells/sym/nfet.sym} 5500 1000 0 0 {name=N1004 model=nmos_lvt nfin=3}
T {3 fins: ck2b pull-down, as the pull-up} 5540 1035 0 0 0.15 0.15 {}
C {lab_pin.sym} 5520 970 0 0 {name=l1004d lab=ck2b}
C {lab_pin.sym} 5480 1000 0 0 {name=l1004g lab=ck2}
C {lab_pin.sym} 5520 1030 0 0 {name=l1004s lab=vss}
C {lab_pin.sym} 5520 1000 0 0 {name=l1004b lab=vss}
T {wire load 0.15 fF on every local net: ck4b ck2b fa fb fa2 f4 f5 and a x y b o e of each flop} -400 1400 0 0 0.3 0.3 {}
C {capa.sym} -400 1500 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -400 1470 0 0 {name=lc1p lab=ck4b}
C {lab_pin.sym} -400 1530 0 0 {name=lc1m lab=vss}
C {capa.sym} -300 1500 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -300 1470 0 0 {name=lc2p lab=ck2b}
C {lab_pin.sym} -300 1530 0 0 {name=lc2m lab=vss}
C {capa.sym} -200 1500 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -200 1470 0 0 {name=lc3p lab=fa}
C {lab_pin.sym} -200 1530 0 0 {name=lc3m lab=vss}
C {capa.sym} -100 1500 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -100 1470 0 0 {name=lc4p lab=fb}
C {lab_pin.sym} -100 1530 0 0 {name=lc4m lab=vss}
C {capa.sym} 0 1500 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1470 0 0 {name=lc5p lab=fa2}
C {lab_pin.sym} 0 1530 0 0 {name=lc5m lab=vss}
C {capa.sym} 100 1500 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 100 1470 0 0 {name=lc6p lab=f4}
C {lab_pin.sym} 100 1530 0 0 {name=lc6m lab=vss}
C {capa.sym} 200 1500 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 200 1470 0 0 {name=lc7p lab=f5}
C {lab_pin.sym} 200 1530 0 0 {name=lc7m lab=vss}
C {capa.sym} 0 1700 0 0 {name=CW11 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1670 0 0 {name=lc11p lab=a1}
C {lab_pin.sym} 0 1730 0 0 {name=lc11m lab=vss}
C {capa.sym} 100 1700 0 0 {name=CW12 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 100 1670 0 0 {name=lc12p lab=x1}
C {lab_pin.sym} 100 1730 0 0 {name=lc12m lab=vss}
C {capa.sym} 200 1700 0 0 {name=CW13 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 200 1670 0 0 {name=lc13p lab=y1}
C {lab_pin.sym} 200 1730 0 0 {name=lc13m lab=vss}
C {capa.sym} 300 1700 0 0 {name=CW14 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 300 1670 0 0 {name=lc14p lab=b1}
C {lab_pin.sym} 300 1730 0 0 {name=lc14m lab=vss}
C {capa.sym} 400 1700 0 0 {name=CW15 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1670 0 0 {name=lc15p lab=o1}
C {lab_pin.sym} 400 1730 0 0 {name=lc15m lab=vss}
C {capa.sym} 500 1700 0 0 {name=CW16 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 500 1670 0 0 {name=lc16p lab=e1}
C {lab_pin.sym} 500 1730 0 0 {name=lc16m lab=vss}
C {capa.sym} 1300 1700 0 0 {name=CW21 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 1670 0 0 {name=lc21p lab=a2}
C {lab_pin.sym} 1300 1730 0 0 {name=lc21m lab=vss}
C {capa.sym} 1400 1700 0 0 {name=CW22 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1400 1670 0 0 {name=lc22p lab=x2}
C {lab_pin.sym} 1400 1730 0 0 {name=lc22m lab=vss}
C {capa.sym} 1500 1700 0 0 {name=CW23 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1500 1670 0 0 {name=lc23p lab=y2}
C {lab_pin.sym} 1500 1730 0 0 {name=lc23m lab=vss}
C {capa.sym} 1600 1700 0 0 {name=CW24 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1670 0 0 {name=lc24p lab=b2}
C {lab_pin.sym} 1600 1730 0 0 {name=lc24m lab=vss}
C {capa.sym} 1700 1700 0 0 {name=CW25 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1700 1670 0 0 {name=lc25p lab=o2}
C {lab_pin.sym} 1700 1730 0 0 {name=lc25m lab=vss}
C {capa.sym} 1800 1700 0 0 {name=CW26 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 1670 0 0 {name=lc26p lab=e2}
C {lab_pin.sym} 1800 1730 0 0 {name=lc26m lab=vss}
C {capa.sym} 2600 1700 0 0 {name=CW31 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2600 1670 0 0 {name=lc31p lab=a3}
C {lab_pin.sym} 2600 1730 0 0 {name=lc31m lab=vss}
C {capa.sym} 2700 1700 0 0 {name=CW32 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2700 1670 0 0 {name=lc32p lab=x3}
C {lab_pin.sym} 2700 1730 0 0 {name=lc32m lab=vss}
C {capa.sym} 2800 1700 0 0 {name=CW33 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2800 1670 0 0 {name=lc33p lab=y3}
C {lab_pin.sym} 2800 1730 0 0 {name=lc33m lab=vss}
C {capa.sym} 2900 1700 0 0 {name=CW34 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2900 1670 0 0 {name=lc34p lab=b3}
C {lab_pin.sym} 2900 1730 0 0 {name=lc34m lab=vss}
C {capa.sym} 3000 1700 0 0 {name=CW35 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3000 1670 0 0 {name=lc35p lab=o3}
C {lab_pin.sym} 3000 1730 0 0 {name=lc35m lab=vss}
C {capa.sym} 3100 1700 0 0 {name=CW36 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3100 1670 0 0 {name=lc36p lab=e3}
C {lab_pin.sym} 3100 1730 0 0 {name=lc36m lab=vss}
C {capa.sym} 3900 1700 0 0 {name=CW41 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3900 1670 0 0 {name=lc41p lab=a4}
C {lab_pin.sym} 3900 1730 0 0 {name=lc41m lab=vss}
C {capa.sym} 4000 1700 0 0 {name=CW42 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 1670 0 0 {name=lc42p lab=x4}
C {lab_pin.sym} 4000 1730 0 0 {name=lc42m lab=vss}
C {capa.sym} 4100 1700 0 0 {name=CW43 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4100 1670 0 0 {name=lc43p lab=y4}
C {lab_pin.sym} 4100 1730 0 0 {name=lc43m lab=vss}
C {capa.sym} 4200 1700 0 0 {name=CW44 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4200 1670 0 0 {name=lc44p lab=b4}
C {lab_pin.sym} 4200 1730 0 0 {name=lc44m lab=vss}
C {capa.sym} 4300 1700 0 0 {name=CW45 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4300 1670 0 0 {name=lc45p lab=o4}
C {lab_pin.sym} 4300 1730 0 0 {name=lc45m lab=vss}
C {capa.sym} 4400 1700 0 0 {name=CW46 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4400 1670 0 0 {name=lc46p lab=e4}
C {lab_pin.sym} 4400 1730 0 0 {name=lc46m lab=vss}
C {capa.sym} 5200 1700 0 0 {name=CW51 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5200 1670 0 0 {name=lc51p lab=a5}
C {lab_pin.sym} 5200 1730 0 0 {name=lc51m lab=vss}
C {capa.sym} 5300 1700 0 0 {name=CW52 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5300 1670 0 0 {name=lc52p lab=x5}
C {lab_pin.sym} 5300 1730 0 0 {name=lc52m lab=vss}
C {capa.sym} 5400 1700 0 0 {name=CW53 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5400 1670 0 0 {name=lc53p lab=y5}
C {lab_pin.sym} 5400 1730 0 0 {name=lc53m lab=vss}
C {capa.sym} 5500 1700 0 0 {name=CW54 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5500 1670 0 0 {name=lc54p lab=b5}
C {lab_pin.sym} 5500 1730 0 0 {name=lc54m lab=vss}
C {capa.sym} 5600 1700 0 0 {name=CW55 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5600 1670 0 0 {name=lc55p lab=o5}
C {lab_pin.sym} 5600 1730 0 0 {name=lc55m lab=vss}
C {capa.sym} 5700 1700 0 0 {name=CW56 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 5700 1670 0 0 {name=lc56p lab=e5}
C {lab_pin.sym} 5700 1730 0 0 {name=lc56m lab=vss}
C {capa.sym} 0 1900 0 0 {name=CW61 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 1870 0 0 {name=lc61p lab=a6}
C {lab_pin.sym} 0 1930 0 0 {name=lc61m lab=vss}
C {capa.sym} 100 1900 0 0 {name=CW62 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 100 1870 0 0 {name=lc62p lab=x6}
C {lab_pin.sym} 100 1930 0 0 {name=lc62m lab=vss}
C {capa.sym} 200 1900 0 0 {name=CW63 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 200 1870 0 0 {name=lc63p lab=y6}
C {lab_pin.sym} 200 1930 0 0 {name=lc63m lab=vss}
C {capa.sym} 300 1900 0 0 {name=CW64 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 300 1870 0 0 {name=lc64p lab=b6}
C {lab_pin.sym} 300 1930 0 0 {name=lc64m lab=vss}
C {capa.sym} 400 1900 0 0 {name=CW65 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 1870 0 0 {name=lc65p lab=o6}
C {lab_pin.sym} 400 1930 0 0 {name=lc65m lab=vss}
C {capa.sym} 500 1900 0 0 {name=CW66 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 500 1870 0 0 {name=lc66p lab=e6}
C {lab_pin.sym} 500 1930 0 0 {name=lc66m lab=vss}
C {capa.sym} 1300 1900 0 0 {name=CW71 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 1870 0 0 {name=lc71p lab=a7}
C {lab_pin.sym} 1300 1930 0 0 {name=lc71m lab=vss}
C {capa.sym} 1400 1900 0 0 {name=CW72 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1400 1870 0 0 {name=lc72p lab=x7}
C {lab_pin.sym} 1400 1930 0 0 {name=lc72m lab=vss}
C {capa.sym} 1500 1900 0 0 {name=CW73 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1500 1870 0 0 {name=lc73p lab=y7}
C {lab_pin.sym} 1500 1930 0 0 {name=lc73m lab=vss}
C {capa.sym} 1600 1900 0 0 {name=CW74 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1600 1870 0 0 {name=lc74p lab=b7}
C {lab_pin.sym} 1600 1930 0 0 {name=lc74m lab=vss}
C {capa.sym} 1700 1900 0 0 {name=CW75 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1700 1870 0 0 {name=lc75p lab=o7}
C {lab_pin.sym} 1700 1930 0 0 {name=lc75m lab=vss}
C {capa.sym} 1800 1900 0 0 {name=CW76 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1800 1870 0 0 {name=lc76p lab=e7}
C {lab_pin.sym} 1800 1930 0 0 {name=lc76m lab=vss}
C {capa.sym} 2600 1900 0 0 {name=CW81 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2600 1870 0 0 {name=lc81p lab=a8}
C {lab_pin.sym} 2600 1930 0 0 {name=lc81m lab=vss}
C {capa.sym} 2700 1900 0 0 {name=CW82 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2700 1870 0 0 {name=lc82p lab=x8}
C {lab_pin.sym} 2700 1930 0 0 {name=lc82m lab=vss}
C {capa.sym} 2800 1900 0 0 {name=CW83 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2800 1870 0 0 {name=lc83p lab=y8}
C {lab_pin.sym} 2800 1930 0 0 {name=lc83m lab=vss}
C {capa.sym} 2900 1900 0 0 {name=CW84 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2900 1870 0 0 {name=lc84p lab=b8}
C {lab_pin.sym} 2900 1930 0 0 {name=lc84m lab=vss}
C {capa.sym} 3000 1900 0 0 {name=CW85 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3000 1870 0 0 {name=lc85p lab=o8}
C {lab_pin.sym} 3000 1930 0 0 {name=lc85m lab=vss}
C {capa.sym} 3100 1900 0 0 {name=CW86 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3100 1870 0 0 {name=lc86p lab=e8}
C {lab_pin.sym} 3100 1930 0 0 {name=lc86m lab=vss}
C {capa.sym} 3900 1900 0 0 {name=CW91 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3900 1870 0 0 {name=lc91p lab=a9}
C {lab_pin.sym} 3900 1930 0 0 {name=lc91m lab=vss}
C {capa.sym} 4000 1900 0 0 {name=CW92 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4000 1870 0 0 {name=lc92p lab=x9}
C {lab_pin.sym} 4000 1930 0 0 {name=lc92m lab=vss}
C {capa.sym} 4100 1900 0 0 {name=CW93 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4100 1870 0 0 {name=lc93p lab=y9}
C {lab_pin.sym} 4100 1930 0 0 {name=lc93m lab=vss}
C {capa.sym} 4200 1900 0 0 {name=CW94 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4200 1870 0 0 {name=lc94p lab=b9}
C {lab_pin.sym} 4200 1930 0 0 {name=lc94m lab=vss}
C {capa.sym} 4300 1900 0 0 {name=CW95 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4300 1870 0 0 {name=lc95p lab=o9}
C {lab_pin.sym} 4300 1930 0 0 {name=lc95m lab=vss}
C {capa.sym} 4400 1900 0 0 {name=CW96 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 4400 1870 0 0 {name=lc96p lab=e9}
C {lab_pin.sym} 4400 1930 0 0 {name=lc96m lab=vss}
