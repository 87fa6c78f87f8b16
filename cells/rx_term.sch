v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_term: 50 ohm from each pad to the centre tap vcm (100 ohm differential), 150 fF pad and ESD a side,
centre tap decoupled on die. vcm comes from bias (0.686 x vdd). vdd is a port only.} -700 -420 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=padp}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=padn}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vcm}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vss}
T {termination: 50 ohm matches the 50 ohm channel a side} 20 -260 0 0 0.2 0.2 {}
C {res.sym} 0 -200 0 0 {name=R1 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=padp}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=vcm}
T {termination: 50 ohm matches the 50 ohm channel a side} 220 -260 0 0 0.2 0.2 {}
C {res.sym} 200 -200 0 0 {name=R2 value="\{50*rscale\}" m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=padn}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=vcm}
T {pad and ESD: 150 fF a side, from the specification} 20 -60 0 0 0.2 0.2 {}
C {capa.sym} 0 0 0 0 {name=C1 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=padp}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=vss}
T {pad and ESD: 150 fF a side, from the specification} 220 -60 0 0 0.2 0.2 {}
C {capa.sym} 200 0 0 0 {name=C2 value="\{150f*cscale\}" m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=padn}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=vss}
T {centre-tap decoupling: 2 pF is 10 ohm at 8 GHz, far below the 25 ohm common-mode termination;
with the 1.5 kohm vcm divider it filters above 50 MHz} 420 -60 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=C3 value="\{2p*cscale\}" m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=vss}
