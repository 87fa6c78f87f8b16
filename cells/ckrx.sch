v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ckrx: the clock receiver, one for I and one for Q. The bench clock arrives through 50 ohm a side (bench/clocks.sp)
and is terminated on die: RT1 RT2 50 ohm x rscale a side to the centre tap ct, decoupled by CT. CC1 CC2 couple it onto the
gates a1 a2, which RB1 RB2 hold at vcmr, the replica's common mode. One resistively loaded CML stage (N1 N2, tail N3 from vbn,
200 uA at tt, I x R 0.25 V) drives the PI's pairs with about 0.33 Vppd at 8 GHz (gain near 2 on the pins' 0.18 Vppd); its
output common mode, vdd - 0.125 V, is where the PI's pairs keep their headroom. The replica (NR1 on NR2, load RR) is the PI's
pair device on a tail at vbn at the stage's current density, its gate tied to its drain under RR: vcmr = vdd - 0.16 V, so the
stage's own pair sits as the PI's do under the same kind of common mode, and its tail N3 keeps Vds - Vdsat over 50 mV
(about 80 mV at ss) while the pair's ON device keeps it at a clock peak.} -1400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -600 100 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 200 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 300 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 400 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 500 0 0 {name=p5 lab=vbn}
C {iopin.sym} -600 600 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 700 0 0 {name=p7 lab=vss}
T {RT1 RT2: the 50 ohm a side termination (100 ohm differential)} 100 80 0 0 0.2 0.2 {}
C {res.sym} 0 100 0 0 {name=RT1 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 0 70 0 0 {name=pa1 lab=inp}
C {lab_pin.sym} 0 130 0 0 {name=pb1 lab=ct}
C {res.sym} 0 300 0 0 {name=RT2 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 0 270 0 0 {name=pa2 lab=inn}
C {lab_pin.sym} 0 330 0 0 {name=pb2 lab=ct}
T {CT: centre-tap decoupling, 1 pF: 20 ohm at 8 GHz, far under 50 ohm} 100 480 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=CT value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 0 470 0 0 {name=pa3 lab=ct}
C {lab_pin.sym} 0 530 0 0 {name=pb3 lab=vss}
T {CC1 CC2: 50 fF coupling, over 20 times the gate's own capacitance, so under 5 % of the swing is lost; with RB a 1.0 ns time constant (160 MHz high-pass corner)} 100 680 0 0 0.2 0.2 {}
C {capa.sym} 0 700 0 0 {name=CC1 value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 670 0 0 {name=pa4 lab=inp}
C {lab_pin.sym} 0 730 0 0 {name=pb4 lab=a1}
C {capa.sym} 0 900 0 0 {name=CC2 value="\{50f*cscale\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=pa5 lab=inn}
C {lab_pin.sym} 0 930 0 0 {name=pb5 lab=a2}
T {RB1 RB2: 20 kohm from the replica's common mode; no DC current} 100 1080 0 0 0.2 0.2 {}
C {res.sym} 0 1100 0 0 {name=RB1 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 1070 0 0 {name=pa6 lab=vcmr}
C {lab_pin.sym} 0 1130 0 0 {name=pb6 lab=a1}
C {res.sym} 0 1300 0 0 {name=RB2 value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 0 1270 0 0 {name=pa7 lab=vcmr}
C {lab_pin.sym} 0 1330 0 0 {name=pb7 lab=a2}
T {R1 R2: loads, 1250 ohm x rscale: I x R = 0.25 V at the tail's 200 uA} 100 1480 0 0 0.2 0.2 {}
C {res.sym} 0 1500 0 0 {name=R1 value="\{1250*rscale\}" m=1}
C {lab_pin.sym} 0 1470 0 0 {name=pa8 lab=vdd}
C {lab_pin.sym} 0 1530 0 0 {name=pb8 lab=outn}
C {res.sym} 0 1700 0 0 {name=R2 value="\{1250*rscale\}" m=1}
C {lab_pin.sym} 0 1670 0 0 {name=pa9 lab=vdd}
C {lab_pin.sym} 0 1730 0 0 {name=pb9 lab=outp}
T {input pair, 32 fins: 3 uA a fin balanced, gm/Id near 15, a gain near 2 at 8 GHz into the PI's gates} 100 1880 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 1900 0 0 {name=N1 model=nmos_lvt nfin=32}
C {lab_pin.sym} 20 1870 0 0 {name=d10 lab=outn}
C {lab_pin.sym} -20 1900 0 0 {name=g10 lab=a1}
C {lab_pin.sym} 20 1930 0 0 {name=s10 lab=cs}
C {lab_pin.sym} 20 1900 0 0 {name=b10 lab=vss}
C {cells/sym/nfet.sym} 0 2100 0 0 {name=N2 model=nmos_lvt nfin=32}
C {lab_pin.sym} 20 2070 0 0 {name=d11 lab=outp}
C {lab_pin.sym} -20 2100 0 0 {name=g11 lab=a2}
C {lab_pin.sym} 20 2130 0 0 {name=s11 lab=cs}
C {lab_pin.sym} 20 2100 0 0 {name=b11 lab=vss}
T {tail, 80 fins at vbn (2.5 uA a fin): 200 uA at tt} 100 2280 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 2300 0 0 {name=N3 model=nmos_lvt nfin=80}
C {lab_pin.sym} 20 2270 0 0 {name=d12 lab=cs}
C {lab_pin.sym} -20 2300 0 0 {name=g12 lab=vbn}
C {lab_pin.sym} 20 2330 0 0 {name=s12 lab=vss}
C {lab_pin.sym} 20 2300 0 0 {name=b12 lab=vss}
T {replica tail, 10 fins at vbn: 25 uA at tt, an eighth of N3} 100 2480 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 2500 0 0 {name=NR2 model=nmos_lvt nfin=10}
C {lab_pin.sym} 20 2470 0 0 {name=d13 lab=xr}
C {lab_pin.sym} -20 2500 0 0 {name=g13 lab=vbn}
C {lab_pin.sym} 20 2530 0 0 {name=s13 lab=vss}
C {lab_pin.sym} 20 2500 0 0 {name=b13 lab=vss}
T {replica input device, 8 fins, diode-connected: 3 uA a fin, the pair's density} 100 2680 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 2700 0 0 {name=NR1 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 2670 0 0 {name=d14 lab=vcmr}
C {lab_pin.sym} -20 2700 0 0 {name=g14 lab=vcmr}
C {lab_pin.sym} 20 2730 0 0 {name=s14 lab=xr}
C {lab_pin.sym} 20 2700 0 0 {name=b14 lab=vss}
T {RR: 6.4 kohm x rscale: vcmr = vdd - 0.16 V with the replica's 25 uA} 100 2880 0 0 0.2 0.2 {}
C {res.sym} 0 2900 0 0 {name=RR value="\{6.4k*rscale\}" m=1}
C {lab_pin.sym} 0 2870 0 0 {name=pa15 lab=vdd}
C {lab_pin.sym} 0 2930 0 0 {name=pb15 lab=vcmr}
T {local nets: wire loads} 100 3080 0 0 0.2 0.2 {}
C {capa.sym} 0 3100 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 3070 0 0 {name=pa16 lab=ct}
C {lab_pin.sym} 0 3130 0 0 {name=pb16 lab=vss}
C {capa.sym} 0 3300 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 3270 0 0 {name=pa17 lab=a1}
C {lab_pin.sym} 0 3330 0 0 {name=pb17 lab=vss}
C {capa.sym} 0 3500 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 3470 0 0 {name=pa18 lab=a2}
C {lab_pin.sym} 0 3530 0 0 {name=pb18 lab=vss}
C {capa.sym} 0 3700 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 3670 0 0 {name=pa19 lab=cs}
C {lab_pin.sym} 0 3730 0 0 {name=pb19 lab=vss}
C {capa.sym} 0 3900 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 3870 0 0 {name=pa20 lab=vcmr}
C {lab_pin.sym} 0 3930 0 0 {name=pb20 lab=vss}
C {capa.sym} 1000 100 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 70 0 0 {name=pa21 lab=xr}
C {lab_pin.sym} 1000 130 0 0 {name=pb21 lab=vss}
