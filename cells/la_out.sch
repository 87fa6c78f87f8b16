v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {la_out: resistively loaded CML output stage (LA stage 3), drives both StrongARM samplers. Tail 0.8 mA at tt (half at vbn, half from a local 1/R replica), loads 175 ohm: I.R = 0.14 V, 0.3 Vppd out at tt; a common-mode resistor sets the output CM about vdd - 0.22 V for the samplers.} -400 -400 0 0 0.3 0.3 {}
T {ports in the architecture's order: inp inn outp outn vbn vdd vss} -400 -360 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {R1/R2 loads: 175 ohm x 0.82 mA (tt) = 0.14 V a side: 285 mVppd at ss, 298 at tt, 314 at ff (bench la), inside 250-350; pole with about 10 fF (two samplers 6 fF, wires, own drains) near 80 GHz} 60 -330 0 0 0.2 0.2 {}
C {res.sym} 0 -260 0 0 {name=R1 value="\{175*rscale\}" m=1}
C {lab_pin.sym} 0 -290 0 0 {name=l1 lab=top}
C {lab_pin.sym} 0 -230 0 0 {name=l2 lab=outn}
C {res.sym} 200 -260 0 0 {name=R2 value="\{175*rscale\}" m=1}
C {lab_pin.sym} 200 -290 0 0 {name=l3 lab=top}
C {lab_pin.sym} 200 -230 0 0 {name=l4 lab=outp}
T {N1/N2 input pair: 128 fins a side at about 3 uA a fin (gm/Id about 16): gain about 1.2 with 0.15 V swing; full switching at about 0.1 Vppd in} 60 -170 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 -100 0 0 {name=N1 model=nmos_lvt nfin=128}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=outn}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=vss}
C {cells/sym/nfet.sym} 200 -100 0 0 {name=N2 model=nmos_lvt nfin=128}
C {lab_pin.sym} 220 -130 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -70 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 -100 0 0 {name=l12 lab=vss}
T {N3 tail, vbn half: 80 fins at vbn sink 0.4 mA (5 uA a fin at tt, going as 1/R with the bias branch), the LA tails' density} 60 10 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 60 0 0 {name=N3 model=nmos_lvt nfin=80}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=tail}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 20 90 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=vss}
T {CW1: wire load of the local tail net} 260 40 0 0 0.2 0.2 {}
C {capa.sym} 200 60 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 200 30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 200 90 0 0 {name=l18 lab=vss}
T {N4 tail, tracking half: 80 fins mirror 10:1 the replica current (0.4 mA at tt), which goes as 1/R: the swing I.R then moves about half as much as R (+-20 %) over corners, inside 250-350 mVppd} 60 170 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 220 0 0 {name=N4 model=nmos_lvt nfin=80}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=vbr}
C {lab_pin.sym} 20 250 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l22 lab=vss}
T {RR replica resistor: (vdd - 0.35 V) / 8.7k = 40 uA at tt, same rscale as the loads} 460 -300 0 0 0.2 0.2 {}
C {res.sym} 400 -260 0 0 {name=RR value="\{8.7k*rscale\}" m=1}
C {lab_pin.sym} 400 -290 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 -230 0 0 {name=l24 lab=vbr}
T {N5 replica diode: 8 fins at 5 uA a fin (Vgs about 0.35 V), the 1:10 reference of N4} 460 -140 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 400 -100 0 0 {name=N5 model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 -130 0 0 {name=l25 lab=vbr}
C {lab_pin.sym} 380 -100 0 0 {name=l26 lab=vbr}
C {lab_pin.sym} 420 -70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l28 lab=vss}
T {CW2: wire load of the local replica bias net} 460 40 0 0 0.2 0.2 {}
C {capa.sym} 400 60 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 30 0 0 {name=l29 lab=vbr}
C {lab_pin.sym} 400 90 0 0 {name=l30 lab=vss}
T {RC common-mode resistor: 180 ohm carries the whole tail current (0.82 mA at tt), so the output CM sits about 0.15 V below the loads' own drop at every corner (the current goes as 1/R): 0.48 V at tt, 0.46 V at ss. At that CM the samplers' input pairs run in weaker inversion and integrate longer before the latch NMOS takes over, which cuts each sampler's offset (bench/sampler_sens.py, ss: 8.2 mV sigma with the CM at vdd - 0.07 V, 4.4 mV at 0.46 V). The differential signal does not see it.} 660 -330 0 0 0.2 0.2 {}
C {res.sym} 600 -260 0 0 {name=RC value="\{180*rscale\}" m=1}
C {lab_pin.sym} 600 -290 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 600 -230 0 0 {name=l32 lab=top}
T {CW3: wire load of the local load-top net} 660 40 0 0 0.2 0.2 {}
C {capa.sym} 600 60 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 600 30 0 0 {name=l33 lab=top}
C {lab_pin.sym} 600 90 0 0 {name=l34 lab=vss}
