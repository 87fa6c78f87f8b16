v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the bench 100 uA flows from vdd into iref. N2 on N1 is a self-cascode mirror reference: both gates at
iref, N1 sits at Vds about 0.14 V (tt), like the tails it feeds, so a K-fin tail at vbn sinks about K x 10 uA
(10.2 uA/fin at Vds 0.15 V, tt). vbn is iref through an RC filter (no DC current: gates only).
vcm = 0.686 x vdd from a resistor divider (0.48 V at tt), tracking vdd.} -700 -560 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=iref}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vbn}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vcm}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vss}
T {mirror reference: 10 fins at 10 uA/fin carry the 100 uA; Vds set by N2} 40 20 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=10}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {self-cascode: 60 fins run at 1.7 uA/fin, Vgs about 0.28 V, so N1's drain sits at 0.14 V (tt), the tails' Vds} 40 -180 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 -200 0 0 {name=N2 model=nmos_lvt nfin=60}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {vbn filter: 20 kohm with 1 pF is 8 MHz, keeps tail kickback off the reference; no DC current} 620 -260 0 0 0.2 0.2 {}
C {res.sym} 600 -200 0 0 {name=R1 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 600 -170 0 0 {name=l10 lab=vbn}
T {vbn decoupling: 1 pF, far above the tail gates it drives (tens of fF)} 620 -60 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C1 value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=vbn}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
T {vcm divider top: 2.2 kohm; 7 kohm in all draws 0.1 mA (70 uW at tt), bias total 0.14 mW} 1020 -260 0 0 0.2 0.2 {}
C {res.sym} 1000 -200 0 0 {name=R2 value="\{2.2k*rscale\}" m=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1000 -170 0 0 {name=l14 lab=vcm}
T {vcm divider bottom: 4.8 kohm, 4.8/7 = 0.686 x vdd = 0.48 V at tt; 1.5 kohm Thevenin, rx_term decouples} 1020 -60 0 0 0.2 0.2 {}
C {res.sym} 1000 0 0 0 {name=R3 value="\{4.8k*rscale\}" m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=vss}
T {local net x: wire load} 1420 -60 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 1400 30 0 0 {name=l18 lab=vss}
