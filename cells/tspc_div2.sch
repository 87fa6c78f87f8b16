v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2: a 9-transistor TSPC flip-flop (positive edge, inverting: o = not D) with D = o, so o toggles on each rising edge of ck} -400 -560 0 0 0.3 0.3 {}
T {stage 1 (ck low): x = not o; stage 2 (ck high): y = not x, precharged high while ck low; stage 3 (ck high): o = not y; q = not o, qb = not q} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=ck}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=q}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
T {stage 1 pull-up from D (= o): 3 fins, two PMOS in series must charge x within the ck-low half period (50 ps at 10 GHz)} -360 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} -200 0 0 0 {name=N1 model=pmos_lvt nfin=3}
C {lab_pin.sym} -180 -30 0 0 {name=l1d lab=a1}
C {lab_pin.sym} -220 0 0 0 {name=l1g lab=o}
C {lab_pin.sym} -180 30 0 0 {name=l1s lab=vdd}
C {lab_pin.sym} -180 0 0 0 {name=l1b lab=vdd}
T {stage 1 clocked pull-up: 3 fins, as N1} -360 240 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} -200 200 0 0 {name=N2 model=pmos_lvt nfin=3}
C {lab_pin.sym} -180 170 0 0 {name=l2d lab=x}
C {lab_pin.sym} -220 200 0 0 {name=l2g lab=ck}
C {lab_pin.sym} -180 230 0 0 {name=l2s lab=a1}
C {lab_pin.sym} -180 200 0 0 {name=l2b lab=vdd}
T {stage 1 pull-down from D: 2 fins, a single device against the 3-fin series pair} -360 440 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} -200 400 0 0 {name=N3 model=nmos_lvt nfin=2}
C {lab_pin.sym} -180 370 0 0 {name=l3d lab=x}
C {lab_pin.sym} -220 400 0 0 {name=l3g lab=o}
C {lab_pin.sym} -180 430 0 0 {name=l3s lab=vss}
C {lab_pin.sym} -180 400 0 0 {name=l3b lab=vss}
T {stage 2 precharge: 3 fins, recharges y within the ck-low half period} 260 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 200 0 0 0 {name=N4 model=pmos_lvt nfin=3}
C {lab_pin.sym} 220 -30 0 0 {name=l4d lab=y}
C {lab_pin.sym} 180 0 0 0 {name=l4g lab=ck}
C {lab_pin.sym} 220 30 0 0 {name=l4s lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l4b lab=vdd}
T {stage 2 evaluate from x: 3 fins (two in series) discharge y a few ps after ck rises} 260 240 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 200 200 0 0 {name=N5 model=nmos_lvt nfin=3}
C {lab_pin.sym} 220 170 0 0 {name=l5d lab=y}
C {lab_pin.sym} 180 200 0 0 {name=l5g lab=x}
C {lab_pin.sym} 220 230 0 0 {name=l5s lab=b1}
C {lab_pin.sym} 220 200 0 0 {name=l5b lab=vss}
T {stage 2 clocked foot: 3 fins, as N5} 260 440 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 200 400 0 0 {name=N6 model=nmos_lvt nfin=3}
C {lab_pin.sym} 220 370 0 0 {name=l6d lab=b1}
C {lab_pin.sym} 180 400 0 0 {name=l6g lab=ck}
C {lab_pin.sym} 220 430 0 0 {name=l6s lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l6b lab=vss}
T {stage 3 pull-up from y: 3 fins drive o, the feedback and the output inverter} 660 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 600 0 0 0 {name=N7 model=pmos_lvt nfin=3}
C {lab_pin.sym} 620 -30 0 0 {name=l7d lab=o}
C {lab_pin.sym} 580 0 0 0 {name=l7g lab=y}
C {lab_pin.sym} 620 30 0 0 {name=l7s lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l7b lab=vdd}
T {stage 3 clocked pull-down: 3 fins (two in series)} 660 240 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 600 200 0 0 {name=N8 model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 170 0 0 {name=l8d lab=o}
C {lab_pin.sym} 580 200 0 0 {name=l8g lab=ck}
C {lab_pin.sym} 620 230 0 0 {name=l8s lab=c1}
C {lab_pin.sym} 620 200 0 0 {name=l8b lab=vss}
T {stage 3 pull-down from y: 3 fins, as N8} 660 440 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 600 400 0 0 {name=N9 model=nmos_lvt nfin=3}
C {lab_pin.sym} 620 370 0 0 {name=l9d lab=c1}
C {lab_pin.sym} 580 400 0 0 {name=l9g lab=y}
C {lab_pin.sym} 620 430 0 0 {name=l9s lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l9b lab=vss}
T {output q pull-up: 6 fins drive two demux14 clock inputs, the next divider and wire (about 8 fF) in about 8 ps} 1060 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 1000 0 0 0 {name=N10 model=pmos_lvt nfin=6}
C {lab_pin.sym} 1020 -30 0 0 {name=l10d lab=q}
C {lab_pin.sym} 980 0 0 0 {name=l10g lab=o}
C {lab_pin.sym} 1020 30 0 0 {name=l10s lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l10b lab=vdd}
T {output q pull-down: 5 fins, PMOS and NMOS about equal a fin here, so near-equal edges} 1060 240 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1000 200 0 0 {name=N11 model=nmos_lvt nfin=5}
C {lab_pin.sym} 1020 170 0 0 {name=l11d lab=q}
C {lab_pin.sym} 980 200 0 0 {name=l11g lab=o}
C {lab_pin.sym} 1020 230 0 0 {name=l11s lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l11b lab=vss}
T {output qb pull-up (qb = not q): 2 fins, the complement is lightly loaded} 1460 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 1400 0 0 0 {name=N12 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l12d lab=qb}
C {lab_pin.sym} 1380 0 0 0 {name=l12g lab=q}
C {lab_pin.sym} 1420 30 0 0 {name=l12s lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l12b lab=vdd}
T {output qb pull-down: 2 fins, as N12} 1460 240 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1400 200 0 0 {name=N13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1420 170 0 0 {name=l13d lab=qb}
C {lab_pin.sym} 1380 200 0 0 {name=l13g lab=q}
C {lab_pin.sym} 1420 230 0 0 {name=l13s lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l13b lab=vss}
T {wire load 0.15 fF on every local net: a1 x y b1 c1 o} -400 600 0 0 0.2 0.2 {}
C {capa.sym} -400 700 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -400 670 0 0 {name=lc1p lab=a1}
C {lab_pin.sym} -400 730 0 0 {name=lc1m lab=vss}
C {capa.sym} -200 700 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -200 670 0 0 {name=lc2p lab=x}
C {lab_pin.sym} -200 730 0 0 {name=lc2m lab=vss}
C {capa.sym} 0 700 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=lc3p lab=y}
C {lab_pin.sym} 0 730 0 0 {name=lc3m lab=vss}
C {capa.sym} 200 700 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 200 670 0 0 {name=lc4p lab=b1}
C {lab_pin.sym} 200 730 0 0 {name=lc4m lab=vss}
C {capa.sym} 400 700 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 670 0 0 {name=lc5p lab=c1}
C {lab_pin.sym} 400 730 0 0 {name=lc5m lab=vss}
C {capa.sym} 600 700 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 600 670 0 0 {name=lc6p lab=o}
C {lab_pin.sym} 600 730 0 0 {name=lc6m lab=vss}
