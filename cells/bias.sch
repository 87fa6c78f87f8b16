v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: the tail currents of the lane from a bench reference voltage vref (0.2 V) over an on-die resistor Rref
of the loads' kind (rscale), so every branch carries k x vref / R and the I x R of every resistively loaded
stage holds over the R spread (design review R4-4). A PMOS-input OTA holds s = vref by driving NP1's gate g;
NP1's 100 uA (at R nominal) is copied by NPC, NPL and NPP into three branches. Each branch's reference device
(N1C, N1L, N1P, at its tails' current density) sits under a replica of its block's input device (NRC, NRL, NRP,
gate at vcm, at the input pair's current density), so it works at the Vds of the tails it feeds (R4-1, R4-2):
vbnc feeds the CTLE's tails, vbnl the LA's, vbnp the clock path's (ckrx, the PI's DAC, cml_lim). vcm = 0.8 x vdd (0.56 V at tt) from a divider,
the termination's centre tap and so the CTLE's input common mode. Supply current about 0.52 mA at tt.} -700 -760 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vref}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vbnc}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vbnl}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vbnp}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=vss}
T {OTA tail: a resistor, so the OTA conducts from power-up on (no zero-current state): (vdd - 0.49 V) / 10 kohm = 21 uA at tt, 11 uA at ss} 20 -460 0 0 0.2 0.2 {}
C {res.sym} 0 -400 0 0 {name=RT value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=t}
T {OTA input, sense side: 8 fins at 1.3 uA/fin, subthreshold, so its source t sits 0.29 V above s (0.49 V at tt, 0.46 V at ss), leaving RT 0.2 V} 20 -220 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 0 -200 0 0 {name=NA model=pmos_lvt nfin=8}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=a}
C {lab_pin.sym} -20 -200 0 0 {name=l4 lab=s}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=t}
C {lab_pin.sym} 20 -200 0 0 {name=l6 lab=vdd}
T {OTA input, reference side: as NA, gate at vref; its drain is the OTA output g} 420 -220 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 400 -200 0 0 {name=NB model=pmos_lvt nfin=8}
C {lab_pin.sym} 420 -230 0 0 {name=l7 lab=g}
C {lab_pin.sym} 380 -200 0 0 {name=l8 lab=vref}
C {lab_pin.sym} 420 -170 0 0 {name=l9 lab=t}
C {lab_pin.sym} 420 -200 0 0 {name=l10 lab=vdd}
T {OTA mirror, diode side: 4 fins at 2.6 uA/fin (Vgs about 0.28 V)} 20 -20 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 0 0 0 {name=NC model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=vss}
T {OTA mirror, output side: as NC; g sits near 0.34 V (tt), so ND and NB both stay saturated} 420 -20 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 400 0 0 0 {name=ND model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=g}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=a}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=vss}
T {loop compensation: 1 pF on g is the dominant pole (a few MHz); the pole at s (Rref with a few fF) is in the GHz: start-up and a 10 mV vref step settle with no overshoot at tt, ss and ff} 820 -60 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=CC value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=g}
T {regulated source: 20 fins at 5 uA/fin carry vref / Rref = 100 uA into Rref; Vsd about 0.5 V} 1220 -220 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 1200 -200 0 0 {name=NP1 model=pmos_lvt nfin=20}
C {lab_pin.sym} 1220 -230 0 0 {name=l21 lab=s}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 lab=g}
C {lab_pin.sym} 1220 -170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 -200 0 0 {name=l24 lab=vdd}
T {Rref: 2 kohm of the loads' kind (rscale, as every load): vref / Rref = 100 uA at R nominal, 83 uA with R 20 % high, 125 uA with R 20 % low} 1220 -60 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=RREF value="\{2k*rscale\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=s}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=vss}
T {CTLE copy: 21 fins (one more than NP1, which sits at a larger Vsd) give 100 uA at tt into the CTLE branch} 1620 -420 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 1600 -400 0 0 {name=NPC model=pmos_lvt nfin=21}
C {lab_pin.sym} 1620 -430 0 0 {name=l27 lab=yc}
C {lab_pin.sym} 1580 -400 0 0 {name=l28 lab=g}
C {lab_pin.sym} 1620 -370 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1620 -400 0 0 {name=l30 lab=vdd}
T {CTLE input replica: 37 fins at 2.7 uA/fin, the stage-1 pair's density, gate at vcm as that pair's: its source xc sits where the CTLE's tails' drains sit} 1620 -220 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1600 -200 0 0 {name=NRC model=nmos_lvt nfin=37}
C {lab_pin.sym} 1620 -230 0 0 {name=l31 lab=yc}
C {lab_pin.sym} 1580 -200 0 0 {name=l32 lab=vcm}
C {lab_pin.sym} 1620 -170 0 0 {name=l33 lab=xc}
C {lab_pin.sym} 1620 -200 0 0 {name=l34 lab=vss}
T {CTLE reference: 20 fins at 5 uA/fin, the CTLE tails' density; gate at yc: a K-fin CTLE tail at vbnc sinks K x 5 uA (tt)} 1620 -20 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1600 0 0 0 {name=N1C model=nmos_lvt nfin=20}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 lab=xc}
C {lab_pin.sym} 1580 0 0 0 {name=l36 lab=yc}
C {lab_pin.sym} 1620 30 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l38 lab=vss}
T {LA copy: 22 fins give 100 uA at tt (yl sits higher than yc, so NPL has less Vsd)} 2020 -420 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2000 -400 0 0 {name=NPL model=pmos_lvt nfin=22}
C {lab_pin.sym} 2020 -430 0 0 {name=l39 lab=yl}
C {lab_pin.sym} 1980 -400 0 0 {name=l40 lab=g}
C {lab_pin.sym} 2020 -370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 2020 -400 0 0 {name=l42 lab=vdd}
T {LA input replica: 40 fins at 2.5 uA/fin, near the LA pairs' 3 uA/fin, gate at vcm (near the CTLE's output common mode)} 2020 -220 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 2000 -200 0 0 {name=NRL model=nmos_lvt nfin=40}
C {lab_pin.sym} 2020 -230 0 0 {name=l43 lab=yl}
C {lab_pin.sym} 1980 -200 0 0 {name=l44 lab=vcm}
C {lab_pin.sym} 2020 -170 0 0 {name=l45 lab=xl}
C {lab_pin.sym} 2020 -200 0 0 {name=l46 lab=vss}
T {LA reference: 20 fins at 5 uA/fin, the LA tails' density: a K-fin LA tail at vbnl sinks K x 5 uA (tt)} 2020 -20 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 2000 0 0 0 {name=N1L model=nmos_lvt nfin=20}
C {lab_pin.sym} 2020 -30 0 0 {name=l47 lab=xl}
C {lab_pin.sym} 1980 0 0 0 {name=l48 lab=yl}
C {lab_pin.sym} 2020 30 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l50 lab=vss}
T {PI copy: 21 fins, 100 uA at tt into the clock path's branch} 2420 -420 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 2400 -400 0 0 {name=NPP model=pmos_lvt nfin=21}
C {lab_pin.sym} 2420 -430 0 0 {name=l51 lab=yp}
C {lab_pin.sym} 2380 -400 0 0 {name=l52 lab=g}
C {lab_pin.sym} 2420 -370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2420 -400 0 0 {name=l54 lab=vdd}
T {PI input replica: 20 fins at 5 uA/fin, the clock path's pairs' density, gate at vcm (0.56 V at tt, where the ckrx stages hold the PI's pair gates and the ckrx replicas their own): xp sits where those tails' drains sit} 2420 -220 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 2400 -200 0 0 {name=NRP model=nmos_lvt nfin=20}
C {lab_pin.sym} 2420 -230 0 0 {name=l55 lab=yp}
C {lab_pin.sym} 2380 -200 0 0 {name=l56 lab=vcm}
C {lab_pin.sym} 2420 -170 0 0 {name=l57 lab=xp}
C {lab_pin.sym} 2420 -200 0 0 {name=l58 lab=vss}
T {PI reference: 40 fins at 2.5 uA/fin (20 fins at 5 uA/fin before the clock path's rebuild): a K-fin tail at vbnp sinks K x 2.5 uA (tt); the lower density leaves the clock path's tails (ckrx, cml_lim) a Vdsat about 20 mV smaller under their pairs at ss} 2420 -20 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 2400 0 0 0 {name=N1P model=nmos_lvt nfin=40}
C {lab_pin.sym} 2420 -30 0 0 {name=l59 lab=xp}
C {lab_pin.sym} 2380 0 0 0 {name=l60 lab=yp}
C {lab_pin.sym} 2420 30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l62 lab=vss}
T {vbnc filter: 20 kohm with 1 pF is 8 MHz, keeps the tails' kickback off the reference; no DC current} 1620 240 0 0 0.2 0.2 {}
C {res.sym} 1600 300 0 0 {name=RFC value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l63 lab=yc}
C {lab_pin.sym} 1600 330 0 0 {name=l64 lab=vbnc}
T {vbnc decoupling: 1 pF, far above the tail gates it drives (tens of fF)} 1620 440 0 0 0.2 0.2 {}
C {capa.sym} 1600 500 0 0 {name=CFC value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l65 lab=vbnc}
C {lab_pin.sym} 1600 530 0 0 {name=l66 lab=vss}
T {vbnl filter: as RFC} 2020 240 0 0 0.2 0.2 {}
C {res.sym} 2000 300 0 0 {name=RFL value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l67 lab=yl}
C {lab_pin.sym} 2000 330 0 0 {name=l68 lab=vbnl}
T {vbnl decoupling: as CFC} 2020 440 0 0 0.2 0.2 {}
C {capa.sym} 2000 500 0 0 {name=CFL value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l69 lab=vbnl}
C {lab_pin.sym} 2000 530 0 0 {name=l70 lab=vss}
T {vbnp filter: as RFC} 2420 240 0 0 0.2 0.2 {}
C {res.sym} 2400 300 0 0 {name=RFP value="\{20k*rscale\}" m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l71 lab=yp}
C {lab_pin.sym} 2400 330 0 0 {name=l72 lab=vbnp}
T {vbnp decoupling: as CFC} 2420 440 0 0 0.2 0.2 {}
C {capa.sym} 2400 500 0 0 {name=CFP value="\{1p*cscale\}" m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l73 lab=vbnp}
C {lab_pin.sym} 2400 530 0 0 {name=l74 lab=vss}
T {vcm divider top: 1.4 kohm; 7 kohm in all draws 0.1 mA (70 uW at tt)} 2820 -460 0 0 0.2 0.2 {}
C {res.sym} 2800 -400 0 0 {name=R2 value="\{1.4k*rscale\}" m=1}
C {lab_pin.sym} 2800 -430 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 2800 -370 0 0 {name=l76 lab=vcm}
T {vcm divider bottom: 5.6 kohm, 5.6/7 = 0.8 x vdd (0.56 V at tt, 0.532 V at ss): the CTLE's tails keep their Vds at ss; 1.1 kohm Thevenin, rx_term decouples} 2820 -60 0 0 0.2 0.2 {}
C {res.sym} 2800 0 0 0 {name=R3 value="\{5.6k*rscale\}" m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l77 lab=vcm}
C {lab_pin.sym} 2800 30 0 0 {name=l78 lab=vss}
T {local nets t, a, g, s, yc, xc, yl, xl, yp, xp: wire loads} 3220 -460 0 0 0.2 0.2 {}
C {capa.sym} 3200 -400 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3200 -430 0 0 {name=l79 lab=t}
C {lab_pin.sym} 3200 -370 0 0 {name=l80 lab=vss}
C {capa.sym} 3300 -400 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3300 -430 0 0 {name=l81 lab=a}
C {lab_pin.sym} 3300 -370 0 0 {name=l82 lab=vss}
C {capa.sym} 3400 -400 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3400 -430 0 0 {name=l83 lab=g}
C {lab_pin.sym} 3400 -370 0 0 {name=l84 lab=vss}
C {capa.sym} 3500 -400 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3500 -430 0 0 {name=l85 lab=s}
C {lab_pin.sym} 3500 -370 0 0 {name=l86 lab=vss}
C {capa.sym} 3600 -400 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3600 -430 0 0 {name=l87 lab=yc}
C {lab_pin.sym} 3600 -370 0 0 {name=l88 lab=vss}
C {capa.sym} 3200 -200 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3200 -230 0 0 {name=l89 lab=xc}
C {lab_pin.sym} 3200 -170 0 0 {name=l90 lab=vss}
C {capa.sym} 3300 -200 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3300 -230 0 0 {name=l91 lab=yl}
C {lab_pin.sym} 3300 -170 0 0 {name=l92 lab=vss}
C {capa.sym} 3400 -200 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3400 -230 0 0 {name=l93 lab=xl}
C {lab_pin.sym} 3400 -170 0 0 {name=l94 lab=vss}
C {capa.sym} 3500 -200 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3500 -230 0 0 {name=l95 lab=yp}
C {lab_pin.sym} 3500 -170 0 0 {name=l96 lab=vss}
C {capa.sym} 3600 -200 0 0 {name=CW10 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 3600 -230 0 0 {name=l97 lab=xp}
C {lab_pin.sym} 3600 -170 0 0 {name=l98 lab=vss}
