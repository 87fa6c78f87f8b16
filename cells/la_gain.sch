v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_gain: resistively loaded CML gain stage (LA stages 1 and 2). Tail 1.2 mA at tt from vbn (the bias cell's LA branch, going as 1/R), loads 250 ohm: I.R = 0.3 V (DR6).} -400 -400 0 0 0.3 0.3 {}
T {ports in the architecture's order: inp inn outp outn vbn vdd vss} -400 -360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {R1/R2 loads: 250 ohm x 1.2 mA = 0.3 V full swing a side; output CM vdd - 0.15 V; the next stage input (about 12 fF a side with Miller) puts the pole near 45 GHz, three stages give about 29 GHz at tt} 60 -330 0 0 0.2 0.2 {}
C {res.sym} 0 -260 0 0 {name=R1 value="\{250*rscale\}" m=1}
C {lab_pin.sym} 0 -290 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -230 0 0 {name=l2 lab=outn}
C {res.sym} 200 -260 0 0 {name=R2 value="\{250*rscale\}" m=1}
C {lab_pin.sym} 200 -290 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -230 0 0 {name=l4 lab=outp}
T {N1/N2 input pair: 200 fins a side at 3 uA a fin (gm/Id about 16 at tt, 13 at ss) gives about 7 dB a stage at tt, so the LA keeps 14 dB at ss with its current at 1/1.2 of tt; pair offset sigma 20 mV x sqrt(2/200) = 2 mV} 60 -170 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 -100 0 0 {name=N1 model=nmos_lvt nfin=200}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {cells/sym/nfet.sym} 200 -100 0 0 {name=N2 model=nmos_lvt nfin=200}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vss}
T {N3 tail: 240 fins at vbn sink 1.2 mA (5 uA a fin at tt): half the density of a 10 uA fin, so Vds - Vdsat stays near 75 mV at ss} 60 10 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 60 0 0 {name=N3 model=nmos_lvt nfin=240}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=vss}
T {CW1: wire load of the local tail net} 260 40 0 0 0.2 0.2 {}
C {capa.sym} 200 60 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 200 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 200 90 0 0 {name=l18 lab=vss}
