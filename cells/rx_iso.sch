v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_iso: CTLE input isolation for the offset trim (second review, case 4: a receiver reset while the far end sends).
Between the pads (inp inn, at rx_term) and the first CTLE stage's gates (outp outn): a PMOS series switch a side,
and a PMOS shunt from each gate to vcm, the termination's centre tap and the gates' own common mode.
iso = 0 (normal operation): series on, shunts off; the pads reach the CTLE through about 90 ohm (tt).
iso = 1 (trim): series off, shunts on; the gates sit at vcm with no differential signal from the pads,
so the trim sees the CTLE's own offset at the same common mode as in operation (no DC current flows in any switch).
PMOS throughout: the signal rests at vcm = 0.686 x vdd, where a PMOS with its gate at vss has Vsg = vcm
(11 kohm a fin at tt, 17 at ss) and an NMOS with its gate at vdd only Vgs = 0.22 V (110 kohm a fin).
iso is a static CMOS level from the logic; two inverters make isob (shunt gates) and isod (series gates).} -900 -900 0 0 0.3 0.3 {}
T {ports: inp inn outp outn vcm iso vdd vss} -900 -560 0 0 0.2 0.2 {}
C {iopin.sym} -900 -500 0 0 {name=p1 lab=inp}
C {iopin.sym} -900 -460 0 0 {name=p2 lab=inn}
C {iopin.sym} -900 -420 0 0 {name=p3 lab=outp}
C {iopin.sym} -900 -380 0 0 {name=p4 lab=outn}
C {iopin.sym} -900 -340 0 0 {name=p5 lab=vcm}
C {iopin.sym} -900 -300 0 0 {name=p6 lab=iso}
C {iopin.sym} -900 -260 0 0 {name=p7 lab=vdd}
C {iopin.sym} -900 -220 0 0 {name=p8 lab=vss}

T {series switch: 128 fins, about 75 ohm on at tt (115 at ss) at Vsg = vcm (0.8 x vdd); with the 10.5 fF
CTLE gate (224 fins) its pole is near 200 GHz (pad to CTLE gain at 8 GHz within 0.05 dB); with the shunt it adds 7.5-10.7 fF
a side beyond the pad (17-23 fF in all over the corners: return loss -11.2 dB at ss, -14.3 at ff); fewer fins raise the noise (CTLE output
noise, setting 10, tt: +37 % with 32 fins, +20 % with 64, +10 % with 128), more fins the capacitance.
Off (gate at vdd, Vgs = +0.2 V) it passes below -100 dB} 60 -460 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 0 -400 0 0 {name=NS1 model=pmos_lvt nfin=128}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=isod}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {series switch: as NS1} 460 -460 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 400 -400 0 0 {name=NS2 model=pmos_lvt nfin=128}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=isod}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd}

T {shunt: 64 fins, about 270 ohm on at ss, holds the gate at vcm while isolated; off it adds only 0.7 fF.
Sized against couplings the models lack: 0.1 fF from one pad to its gate would feed through at -59 dB (ss)
with 64 fins, -48 dB with 16 (half a DAC LSB from 200 mVppd is -52 dB)} 60 -160 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 0 -100 0 0 {name=NH1 model=pmos_lvt nfin=64}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=isob}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=vcm}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vdd}
T {shunt: as NH1} 460 -160 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 400 -100 0 0 {name=NH2 model=pmos_lvt nfin=64}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=isob}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=vdd}

T {inverter 1, PMOS: 2 fins; isob is a static level driving the two shunt gates (about 7 fF) and inverter 2} 60 140 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 0 200 0 0 {name=NI1P model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=isob}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=iso}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
T {inverter 1, NMOS: 2 fins, as NI1P} 60 300 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 360 0 0 {name=NI1N model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=isob}
C {lab_pin.sym} -20 360 0 0 {name=l22 lab=iso}
C {lab_pin.sym} 20 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l24 lab=vss}

T {inverter 2, PMOS: 4 fins; drives the series gates (about 13 fF) high to isolate} 460 140 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 400 200 0 0 {name=NI2P model=pmos_lvt nfin=4}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=isod}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=isob}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vdd}
T {inverter 2, NMOS: 4 fins; holds isod, the series gates, at vss in operation (1.3 kohm at tt): the pads'
differential signal cancels on this shared node, so only their common mode reaches it} 460 300 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 400 360 0 0 {name=NI2N model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=isod}
C {lab_pin.sym} 380 360 0 0 {name=l30 lab=isob}
C {lab_pin.sym} 420 390 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l32 lab=vss}

T {local nets: wire loads} 860 140 0 0 0.2 0.2 {}
C {capa.sym} 850 200 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 850 170 0 0 {name=l33 lab=isob}
C {lab_pin.sym} 850 230 0 0 {name=l34 lab=vss}
C {capa.sym} 1000 200 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l35 lab=isod}
C {lab_pin.sym} 1000 230 0 0 {name=l36 lab=vss}
