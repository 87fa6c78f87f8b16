v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c2mos: CML (pi outp/outn, CM about vdd - 0.15 V, 0.3-0.45 Vppd) to full-swing CMOS ck (from inp) and ckb (from inn).
Each side: AC coupling, a self-biased inverter (resistor from its output to its input holds it at its own trip point,
so the duty does not depend on the CML common mode or the corner), then three inverters with the same P/N ratio
(5:4, so every stage has the same trip point and the duty stays near 50 %), fan-out about 2 each, into the samplers'
clock load (about 10 fF). Weak cross-coupled inverters between the two sides' second-stage outputs lock ck and ckb
in antiphase (0/180 skew and duty). ck follows inp: a rising inp crossing gives a rising ck.} -1400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -600 100 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 200 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 300 0 0 {name=p3 lab=ck}
C {iopin.sym} -600 400 0 0 {name=p4 lab=ckb}
C {iopin.sym} -600 500 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 600 0 0 {name=p6 lab=vss}
T {C1 C2: 20 fF coupling, about 10x the first inverter's input, so under 10 % of the swing is lost} 400 80 0 0 0.2 0.2 {}
C {capa.sym} 300 100 0 0 {name=C1 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 300 70 0 0 {name=c1p lab=inp}
C {lab_pin.sym} 300 130 0 0 {name=c1m lab=a1}
C {capa.sym} 300 200 0 0 {name=C2 value="\{20f*cscale\}" m=1}
C {lab_pin.sym} 300 170 0 0 {name=c2p lab=inn}
C {lab_pin.sym} 300 230 0 0 {name=c2m lab=a2}
T {R1 R2: 20 kohm self-bias feedback; with C1 a 400 ps time constant, over 3 clock periods, so it passes 8 GHz and only holds the DC point} 400 280 0 0 0.2 0.2 {}
C {res.sym} 300 300 0 0 {name=R1 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 300 270 0 0 {name=r1p lab=b1}
C {lab_pin.sym} 300 330 0 0 {name=r1m lab=a1}
C {res.sym} 300 400 0 0 {name=R2 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 300 370 0 0 {name=r2p lab=b2}
C {lab_pin.sym} 300 430 0 0 {name=r2m lab=a2}
T {N1 N2 (ck side), N9 N10 (ckb side): self-biased first inverter, 4 N / 5 P fins: gain about 5 at its trip point, about 20 uA standing current} 100 580 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 600 0 0 {name=N1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 570 0 0 {name=d1 lab=b1}
C {lab_pin.sym} -20 600 0 0 {name=g1 lab=a1}
C {lab_pin.sym} 20 630 0 0 {name=s1 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=b1 lab=vss}
C {cells/sym/pfet.sym} 0 700 0 0 {name=N2 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 670 0 0 {name=d2 lab=b1}
C {lab_pin.sym} -20 700 0 0 {name=g2 lab=a1}
C {lab_pin.sym} 20 730 0 0 {name=s2 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=b2 lab=vdd}
T {N3 N4, N11 N12: second inverter, 4/5 fins, the same ratio as the first so it switches at the first stage's mid-swing} 100 780 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 800 0 0 {name=N3 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 770 0 0 {name=d3 lab=c1}
C {lab_pin.sym} -20 800 0 0 {name=g3 lab=b1}
C {lab_pin.sym} 20 830 0 0 {name=s3 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=b3 lab=vss}
C {cells/sym/pfet.sym} 0 900 0 0 {name=N4 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 870 0 0 {name=d4 lab=c1}
C {lab_pin.sym} -20 900 0 0 {name=g4 lab=b1}
C {lab_pin.sym} 20 930 0 0 {name=s4 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=b4 lab=vdd}
T {N5 N6, N13 N14: third inverter, 8/10 fins, fan-out 2 toward the output stage} 100 980 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 1000 0 0 {name=N5 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 970 0 0 {name=d5 lab=d1}
C {lab_pin.sym} -20 1000 0 0 {name=g5 lab=c1}
C {lab_pin.sym} 20 1030 0 0 {name=s5 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=b5 lab=vss}
C {cells/sym/pfet.sym} 0 1100 0 0 {name=N6 model=pmos_lvt nfin=10}
C {lab_pin.sym} 20 1070 0 0 {name=d6 lab=d1}
C {lab_pin.sym} -20 1100 0 0 {name=g6 lab=c1}
C {lab_pin.sym} 20 1130 0 0 {name=s6 lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=b6 lab=vdd}
T {N7 N8, N15 N16: output inverter, 16/20 fins: about 8 ps 20-80 % edges into 10 fF at tt (12 ps at ss)} 100 1180 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 1200 0 0 {name=N7 model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 1170 0 0 {name=d7 lab=ck}
C {lab_pin.sym} -20 1200 0 0 {name=g7 lab=d1}
C {lab_pin.sym} 20 1230 0 0 {name=s7 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=b7 lab=vss}
C {cells/sym/pfet.sym} 0 1300 0 0 {name=N8 model=pmos_lvt nfin=20}
C {lab_pin.sym} 20 1270 0 0 {name=d8 lab=ck}
C {lab_pin.sym} -20 1300 0 0 {name=g8 lab=d1}
C {lab_pin.sym} 20 1330 0 0 {name=s8 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=b8 lab=vdd}
C {cells/sym/nfet.sym} 0 1400 0 0 {name=N9 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1370 0 0 {name=d9 lab=b2}
C {lab_pin.sym} -20 1400 0 0 {name=g9 lab=a2}
C {lab_pin.sym} 20 1430 0 0 {name=s9 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=b9 lab=vss}
C {cells/sym/pfet.sym} 0 1500 0 0 {name=N10 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 1470 0 0 {name=d10 lab=b2}
C {lab_pin.sym} -20 1500 0 0 {name=g10 lab=a2}
C {lab_pin.sym} 20 1530 0 0 {name=s10 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=b10 lab=vdd}
C {cells/sym/nfet.sym} 0 1600 0 0 {name=N11 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 1570 0 0 {name=d11 lab=c2}
C {lab_pin.sym} -20 1600 0 0 {name=g11 lab=b2}
C {lab_pin.sym} 20 1630 0 0 {name=s11 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=b11 lab=vss}
C {cells/sym/pfet.sym} 0 1700 0 0 {name=N12 model=pmos_lvt nfin=5}
C {lab_pin.sym} 20 1670 0 0 {name=d12 lab=c2}
C {lab_pin.sym} -20 1700 0 0 {name=g12 lab=b2}
C {lab_pin.sym} 20 1730 0 0 {name=s12 lab=vdd}
C {lab_pin.sym} 20 1700 0 0 {name=b12 lab=vdd}
C {cells/sym/nfet.sym} 0 1800 0 0 {name=N13 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 1770 0 0 {name=d13 lab=d2}
C {lab_pin.sym} -20 1800 0 0 {name=g13 lab=c2}
C {lab_pin.sym} 20 1830 0 0 {name=s13 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=b13 lab=vss}
C {cells/sym/pfet.sym} 0 1900 0 0 {name=N14 model=pmos_lvt nfin=10}
C {lab_pin.sym} 20 1870 0 0 {name=d14 lab=d2}
C {lab_pin.sym} -20 1900 0 0 {name=g14 lab=c2}
C {lab_pin.sym} 20 1930 0 0 {name=s14 lab=vdd}
C {lab_pin.sym} 20 1900 0 0 {name=b14 lab=vdd}
C {cells/sym/nfet.sym} 0 2000 0 0 {name=N15 model=nmos_lvt nfin=16}
C {lab_pin.sym} 20 1970 0 0 {name=d15 lab=ckb}
C {lab_pin.sym} -20 2000 0 0 {name=g15 lab=d2}
C {lab_pin.sym} 20 2030 0 0 {name=s15 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=b15 lab=vss}
C {cells/sym/pfet.sym} 0 2100 0 0 {name=N16 model=pmos_lvt nfin=20}
C {lab_pin.sym} 20 2070 0 0 {name=d16 lab=ckb}
C {lab_pin.sym} -20 2100 0 0 {name=g16 lab=d2}
C {lab_pin.sym} 20 2130 0 0 {name=s16 lab=vdd}
C {lab_pin.sym} 20 2100 0 0 {name=b16 lab=vdd}
T {N17-N20: cross-coupling, 2/2 fins (half the second stage; 1/1 left 1.5 % of duty error at ss): c1 drives c2 low when high and back, pulling the two sides into antiphase} 100 2180 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 2200 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 2170 0 0 {name=d17 lab=c2}
C {lab_pin.sym} -20 2200 0 0 {name=g17 lab=c1}
C {lab_pin.sym} 20 2230 0 0 {name=s17 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=b17 lab=vss}
C {cells/sym/pfet.sym} 0 2300 0 0 {name=N18 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 2270 0 0 {name=d18 lab=c2}
C {lab_pin.sym} -20 2300 0 0 {name=g18 lab=c1}
C {lab_pin.sym} 20 2330 0 0 {name=s18 lab=vdd}
C {lab_pin.sym} 20 2300 0 0 {name=b18 lab=vdd}
C {cells/sym/nfet.sym} 0 2400 0 0 {name=N19 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 2370 0 0 {name=d19 lab=c1}
C {lab_pin.sym} -20 2400 0 0 {name=g19 lab=c2}
C {lab_pin.sym} 20 2430 0 0 {name=s19 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=b19 lab=vss}
C {cells/sym/pfet.sym} 0 2500 0 0 {name=N20 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 2470 0 0 {name=d20 lab=c1}
C {lab_pin.sym} -20 2500 0 0 {name=g20 lab=c2}
C {lab_pin.sym} 20 2530 0 0 {name=s20 lab=vdd}
C {lab_pin.sym} 20 2500 0 0 {name=b20 lab=vdd}
T {CW1-CW8: 0.15 fF wire load on every local net} 1000 -80 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=wp1 lab=a1}
C {lab_pin.sym} 1000 30 0 0 {name=wm1 lab=vss}
C {capa.sym} 1000 100 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 70 0 0 {name=wp2 lab=b1}
C {lab_pin.sym} 1000 130 0 0 {name=wm2 lab=vss}
C {capa.sym} 1000 200 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=wp3 lab=c1}
C {lab_pin.sym} 1000 230 0 0 {name=wm3 lab=vss}
C {capa.sym} 1000 300 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 270 0 0 {name=wp4 lab=d1}
C {lab_pin.sym} 1000 330 0 0 {name=wm4 lab=vss}
C {capa.sym} 1000 400 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 370 0 0 {name=wp5 lab=a2}
C {lab_pin.sym} 1000 430 0 0 {name=wm5 lab=vss}
C {capa.sym} 1000 500 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 470 0 0 {name=wp6 lab=b2}
C {lab_pin.sym} 1000 530 0 0 {name=wm6 lab=vss}
C {capa.sym} 1000 600 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 570 0 0 {name=wp7 lab=c2}
C {lab_pin.sym} 1000 630 0 0 {name=wm7 lab=vss}
C {capa.sym} 1000 700 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 670 0 0 {name=wp8 lab=d2}
C {lab_pin.sym} 1000 730 0 0 {name=wm8 lab=vss}
