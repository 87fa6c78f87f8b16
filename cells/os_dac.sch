v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {os_dac: 6-bit offset DAC into the LA input nodes (the CTLE stage-2 outputs). Offset binary, d0 = LSB. Each bit k has a resistor of 192k/2^k to outp and one to outn, each grounded by an NMOS switch;
dk = 1 grounds the outn resistor (sinks about 0.57 V / R from outn), dk = 0 grounds the outp one. RF (one unit, always on) sits on outp, so every code sinks 64 units in all (CM shift constant)
and code 32 sinks 32 units a side: zero. Unit current about 3 uA: into the CTLE's stage-2 loads (about 190 ohm a side as the afe runs) LSB about 1.1 mV at the LA input, range about +-35 mV: the range must cover 4.5 sigma of the untrimmed offset at the weakest setting (highest DC gain, about 1.6) and the idle-versus-data test must move the DAC about 20 codes past noise and the samplers' offsets (a 1 uA unit gave 0.37 mV, too small for both: docs/failures.md). Resistors are ideal and track the CTLE load over corners,
so the LSB in volts is corner-independent and the bits have no device mismatch (a 3 uA unit at vbn would need a fraction of a fin). No bias input: the architecture's port list has vbn, which this cell never used, so the port is left out.} -400 -1100 0 0 0.25 0.25 {}
T {ports: outp outn d0 d1 d2 d3 d4 d5 vdd vss (the architecture's order without vbn)} -400 -900 0 0 0.2 0.2 {}
C {iopin.sym} -400 -850 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -810 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -770 0 0 {name=p3 lab=d0}
C {iopin.sym} -400 -730 0 0 {name=p4 lab=d1}
C {iopin.sym} -400 -690 0 0 {name=p5 lab=d2}
C {iopin.sym} -400 -650 0 0 {name=p6 lab=d3}
C {iopin.sym} -400 -610 0 0 {name=p7 lab=d4}
C {iopin.sym} -400 -570 0 0 {name=p8 lab=d5}
C {iopin.sym} -400 -530 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -490 0 0 {name=p10 lab=vss}

T {bit 0: RP0/RN0 192k = one unit (about 3 uA); switches 3 fins (Ron about 1.7k, under 1 % of R); inverter 1+1 fins, static} -40 -620 0 0 0.18 0.18 {}
C {res.sym} 0 -500 0 0 {name=RP0 value="\{192k*rscale\}" m=1}
C {lab_pin.sym} 0 -530 0 0 {name=l0a lab=outp}
C {lab_pin.sym} 0 -470 0 0 {name=l0b lab=xp0}
C {cells/sym/nfet.sym} 0 -400 0 0 {name=NP0 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 -430 0 0 {name=l0c lab=xp0}
C {lab_pin.sym} -20 -400 0 0 {name=l0d lab=d0b}
C {lab_pin.sym} 20 -370 0 0 {name=l0e lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l0f lab=vss}
C {res.sym} 0 -200 0 0 {name=RN0 value="\{192k*rscale\}" m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l0g lab=outn}
C {lab_pin.sym} 0 -170 0 0 {name=l0h lab=xn0}
C {cells/sym/nfet.sym} 0 -100 0 0 {name=NN0 model=nmos_lvt nfin=3}
C {lab_pin.sym} 20 -130 0 0 {name=l0i lab=xn0}
C {lab_pin.sym} -20 -100 0 0 {name=l0j lab=d0}
C {lab_pin.sym} 20 -70 0 0 {name=l0k lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l0l lab=vss}
C {cells/sym/pfet.sym} 0 100 0 0 {name=NIP0 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 70 0 0 {name=l0m lab=d0b}
C {lab_pin.sym} -20 100 0 0 {name=l0n lab=d0}
C {lab_pin.sym} 20 130 0 0 {name=l0o lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l0p lab=vdd}
C {cells/sym/nfet.sym} 0 200 0 0 {name=NIN0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l0q lab=d0b}
C {lab_pin.sym} -20 200 0 0 {name=l0r lab=d0}
C {lab_pin.sym} 20 230 0 0 {name=l0s lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l0t lab=vss}
C {capa.sym} 100 -450 0 0 {name=CWP0 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 100 -480 0 0 {name=l0u lab=xp0}
C {lab_pin.sym} 100 -420 0 0 {name=l0v lab=vss}
C {capa.sym} 100 -150 0 0 {name=CWN0 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 100 -180 0 0 {name=l0w lab=xn0}
C {lab_pin.sym} 100 -120 0 0 {name=l0x lab=vss}
C {capa.sym} 100 150 0 0 {name=CWB0 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 100 120 0 0 {name=l0y lab=d0b}
C {lab_pin.sym} 100 180 0 0 {name=l0z lab=vss}

T {bit 1: RP1/RN1 96k = 2 units; switches 6 fins keep Ron/R equal to bit 0's; inverter 1+1 fins} 360 -620 0 0 0.18 0.18 {}
C {res.sym} 400 -500 0 0 {name=RP1 value="\{96k*rscale\}" m=1}
C {lab_pin.sym} 400 -530 0 0 {name=l1a lab=outp}
C {lab_pin.sym} 400 -470 0 0 {name=l1b lab=xp1}
C {cells/sym/nfet.sym} 400 -400 0 0 {name=NP1 model=nmos_lvt nfin=6}
C {lab_pin.sym} 420 -430 0 0 {name=l1c lab=xp1}
C {lab_pin.sym} 380 -400 0 0 {name=l1d lab=d1b}
C {lab_pin.sym} 420 -370 0 0 {name=l1e lab=vss}
C {lab_pin.sym} 420 -400 0 0 {name=l1f lab=vss}
C {res.sym} 400 -200 0 0 {name=RN1 value="\{96k*rscale\}" m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l1g lab=outn}
C {lab_pin.sym} 400 -170 0 0 {name=l1h lab=xn1}
C {cells/sym/nfet.sym} 400 -100 0 0 {name=NN1 model=nmos_lvt nfin=6}
C {lab_pin.sym} 420 -130 0 0 {name=l1i lab=xn1}
C {lab_pin.sym} 380 -100 0 0 {name=l1j lab=d1}
C {lab_pin.sym} 420 -70 0 0 {name=l1k lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l1l lab=vss}
C {cells/sym/pfet.sym} 400 100 0 0 {name=NIP1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 420 70 0 0 {name=l1m lab=d1b}
C {lab_pin.sym} 380 100 0 0 {name=l1n lab=d1}
C {lab_pin.sym} 420 130 0 0 {name=l1o lab=vdd}
C {lab_pin.sym} 420 100 0 0 {name=l1p lab=vdd}
C {cells/sym/nfet.sym} 400 200 0 0 {name=NIN1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 170 0 0 {name=l1q lab=d1b}
C {lab_pin.sym} 380 200 0 0 {name=l1r lab=d1}
C {lab_pin.sym} 420 230 0 0 {name=l1s lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l1t lab=vss}
C {capa.sym} 500 -450 0 0 {name=CWP1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 500 -480 0 0 {name=l1u lab=xp1}
C {lab_pin.sym} 500 -420 0 0 {name=l1v lab=vss}
C {capa.sym} 500 -150 0 0 {name=CWN1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 500 -180 0 0 {name=l1w lab=xn1}
C {lab_pin.sym} 500 -120 0 0 {name=l1x lab=vss}
C {capa.sym} 500 150 0 0 {name=CWB1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 500 120 0 0 {name=l1y lab=d1b}
C {lab_pin.sym} 500 180 0 0 {name=l1z lab=vss}

T {bit 2: RP2/RN2 48k = 4 units; switches 12 fins (Ron/R as bit 0); inverter 1+1 fins} 760 -620 0 0 0.18 0.18 {}
C {res.sym} 800 -500 0 0 {name=RP2 value="\{48k*rscale\}" m=1}
C {lab_pin.sym} 800 -530 0 0 {name=l2a lab=outp}
C {lab_pin.sym} 800 -470 0 0 {name=l2b lab=xp2}
C {cells/sym/nfet.sym} 800 -400 0 0 {name=NP2 model=nmos_lvt nfin=12}
C {lab_pin.sym} 820 -430 0 0 {name=l2c lab=xp2}
C {lab_pin.sym} 780 -400 0 0 {name=l2d lab=d2b}
C {lab_pin.sym} 820 -370 0 0 {name=l2e lab=vss}
C {lab_pin.sym} 820 -400 0 0 {name=l2f lab=vss}
C {res.sym} 800 -200 0 0 {name=RN2 value="\{48k*rscale\}" m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l2g lab=outn}
C {lab_pin.sym} 800 -170 0 0 {name=l2h lab=xn2}
C {cells/sym/nfet.sym} 800 -100 0 0 {name=NN2 model=nmos_lvt nfin=12}
C {lab_pin.sym} 820 -130 0 0 {name=l2i lab=xn2}
C {lab_pin.sym} 780 -100 0 0 {name=l2j lab=d2}
C {lab_pin.sym} 820 -70 0 0 {name=l2k lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l2l lab=vss}
C {cells/sym/pfet.sym} 800 100 0 0 {name=NIP2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 820 70 0 0 {name=l2m lab=d2b}
C {lab_pin.sym} 780 100 0 0 {name=l2n lab=d2}
C {lab_pin.sym} 820 130 0 0 {name=l2o lab=vdd}
C {lab_pin.sym} 820 100 0 0 {name=l2p lab=vdd}
C {cells/sym/nfet.sym} 800 200 0 0 {name=NIN2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 170 0 0 {name=l2q lab=d2b}
C {lab_pin.sym} 780 200 0 0 {name=l2r lab=d2}
C {lab_pin.sym} 820 230 0 0 {name=l2s lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l2t lab=vss}
C {capa.sym} 900 -450 0 0 {name=CWP2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 900 -480 0 0 {name=l2u lab=xp2}
C {lab_pin.sym} 900 -420 0 0 {name=l2v lab=vss}
C {capa.sym} 900 -150 0 0 {name=CWN2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 900 -180 0 0 {name=l2w lab=xn2}
C {lab_pin.sym} 900 -120 0 0 {name=l2x lab=vss}
C {capa.sym} 900 150 0 0 {name=CWB2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 900 120 0 0 {name=l2y lab=d2b}
C {lab_pin.sym} 900 180 0 0 {name=l2z lab=vss}

T {bit 3: RP3/RN3 24k = 8 units; switches 24 fins (Ron/R as bit 0); inverter 1+1 fins} 1160 -620 0 0 0.18 0.18 {}
C {res.sym} 1200 -500 0 0 {name=RP3 value="\{24k*rscale\}" m=1}
C {lab_pin.sym} 1200 -530 0 0 {name=l3a lab=outp}
C {lab_pin.sym} 1200 -470 0 0 {name=l3b lab=xp3}
C {cells/sym/nfet.sym} 1200 -400 0 0 {name=NP3 model=nmos_lvt nfin=24}
C {lab_pin.sym} 1220 -430 0 0 {name=l3c lab=xp3}
C {lab_pin.sym} 1180 -400 0 0 {name=l3d lab=d3b}
C {lab_pin.sym} 1220 -370 0 0 {name=l3e lab=vss}
C {lab_pin.sym} 1220 -400 0 0 {name=l3f lab=vss}
C {res.sym} 1200 -200 0 0 {name=RN3 value="\{24k*rscale\}" m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l3g lab=outn}
C {lab_pin.sym} 1200 -170 0 0 {name=l3h lab=xn3}
C {cells/sym/nfet.sym} 1200 -100 0 0 {name=NN3 model=nmos_lvt nfin=24}
C {lab_pin.sym} 1220 -130 0 0 {name=l3i lab=xn3}
C {lab_pin.sym} 1180 -100 0 0 {name=l3j lab=d3}
C {lab_pin.sym} 1220 -70 0 0 {name=l3k lab=vss}
C {lab_pin.sym} 1220 -100 0 0 {name=l3l lab=vss}
C {cells/sym/pfet.sym} 1200 100 0 0 {name=NIP3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1220 70 0 0 {name=l3m lab=d3b}
C {lab_pin.sym} 1180 100 0 0 {name=l3n lab=d3}
C {lab_pin.sym} 1220 130 0 0 {name=l3o lab=vdd}
C {lab_pin.sym} 1220 100 0 0 {name=l3p lab=vdd}
C {cells/sym/nfet.sym} 1200 200 0 0 {name=NIN3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 170 0 0 {name=l3q lab=d3b}
C {lab_pin.sym} 1180 200 0 0 {name=l3r lab=d3}
C {lab_pin.sym} 1220 230 0 0 {name=l3s lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l3t lab=vss}
C {capa.sym} 1300 -450 0 0 {name=CWP3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 -480 0 0 {name=l3u lab=xp3}
C {lab_pin.sym} 1300 -420 0 0 {name=l3v lab=vss}
C {capa.sym} 1300 -150 0 0 {name=CWN3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 -180 0 0 {name=l3w lab=xn3}
C {lab_pin.sym} 1300 -120 0 0 {name=l3x lab=vss}
C {capa.sym} 1300 150 0 0 {name=CWB3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1300 120 0 0 {name=l3y lab=d3b}
C {lab_pin.sym} 1300 180 0 0 {name=l3z lab=vss}

T {bit 4: RP4/RN4 12k = 16 units; switches 48 fins (Ron/R as bit 0); inverter 1+1 fins, static} 1560 -620 0 0 0.18 0.18 {}
C {res.sym} 1600 -500 0 0 {name=RP4 value="\{12k*rscale\}" m=1}
C {lab_pin.sym} 1600 -530 0 0 {name=l4a lab=outp}
C {lab_pin.sym} 1600 -470 0 0 {name=l4b lab=xp4}
C {cells/sym/nfet.sym} 1600 -400 0 0 {name=NP4 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1620 -430 0 0 {name=l4c lab=xp4}
C {lab_pin.sym} 1580 -400 0 0 {name=l4d lab=d4b}
C {lab_pin.sym} 1620 -370 0 0 {name=l4e lab=vss}
C {lab_pin.sym} 1620 -400 0 0 {name=l4f lab=vss}
C {res.sym} 1600 -200 0 0 {name=RN4 value="\{12k*rscale\}" m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l4g lab=outn}
C {lab_pin.sym} 1600 -170 0 0 {name=l4h lab=xn4}
C {cells/sym/nfet.sym} 1600 -100 0 0 {name=NN4 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1620 -130 0 0 {name=l4i lab=xn4}
C {lab_pin.sym} 1580 -100 0 0 {name=l4j lab=d4}
C {lab_pin.sym} 1620 -70 0 0 {name=l4k lab=vss}
C {lab_pin.sym} 1620 -100 0 0 {name=l4l lab=vss}
C {cells/sym/pfet.sym} 1600 100 0 0 {name=NIP4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1620 70 0 0 {name=l4m lab=d4b}
C {lab_pin.sym} 1580 100 0 0 {name=l4n lab=d4}
C {lab_pin.sym} 1620 130 0 0 {name=l4o lab=vdd}
C {lab_pin.sym} 1620 100 0 0 {name=l4p lab=vdd}
C {cells/sym/nfet.sym} 1600 200 0 0 {name=NIN4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1620 170 0 0 {name=l4q lab=d4b}
C {lab_pin.sym} 1580 200 0 0 {name=l4r lab=d4}
C {lab_pin.sym} 1620 230 0 0 {name=l4s lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l4t lab=vss}
C {capa.sym} 1700 -450 0 0 {name=CWP4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1700 -480 0 0 {name=l4u lab=xp4}
C {lab_pin.sym} 1700 -420 0 0 {name=l4v lab=vss}
C {capa.sym} 1700 -150 0 0 {name=CWN4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1700 -180 0 0 {name=l4w lab=xn4}
C {lab_pin.sym} 1700 -120 0 0 {name=l4x lab=vss}
C {capa.sym} 1700 150 0 0 {name=CWB4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1700 120 0 0 {name=l4y lab=d4b}
C {lab_pin.sym} 1700 180 0 0 {name=l4z lab=vss}

T {bit 5 (MSB): RP5/RN5 6k = 32 units; switches 96 fins (Ron/R as bit 0); inverter 1+1 fins (drives about 2.5 fF of gate, static)} 1960 -620 0 0 0.18 0.18 {}
C {res.sym} 2000 -500 0 0 {name=RP5 value="\{6k*rscale\}" m=1}
C {lab_pin.sym} 2000 -530 0 0 {name=l5a lab=outp}
C {lab_pin.sym} 2000 -470 0 0 {name=l5b lab=xp5}
C {cells/sym/nfet.sym} 2000 -400 0 0 {name=NP5 model=nmos_lvt nfin=96}
C {lab_pin.sym} 2020 -430 0 0 {name=l5c lab=xp5}
C {lab_pin.sym} 1980 -400 0 0 {name=l5d lab=d5b}
C {lab_pin.sym} 2020 -370 0 0 {name=l5e lab=vss}
C {lab_pin.sym} 2020 -400 0 0 {name=l5f lab=vss}
C {res.sym} 2000 -200 0 0 {name=RN5 value="\{6k*rscale\}" m=1}
C {lab_pin.sym} 2000 -230 0 0 {name=l5g lab=outn}
C {lab_pin.sym} 2000 -170 0 0 {name=l5h lab=xn5}
C {cells/sym/nfet.sym} 2000 -100 0 0 {name=NN5 model=nmos_lvt nfin=96}
C {lab_pin.sym} 2020 -130 0 0 {name=l5i lab=xn5}
C {lab_pin.sym} 1980 -100 0 0 {name=l5j lab=d5}
C {lab_pin.sym} 2020 -70 0 0 {name=l5k lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l5l lab=vss}
C {cells/sym/pfet.sym} 2000 100 0 0 {name=NIP5 model=pmos_lvt nfin=1}
C {lab_pin.sym} 2020 70 0 0 {name=l5m lab=d5b}
C {lab_pin.sym} 1980 100 0 0 {name=l5n lab=d5}
C {lab_pin.sym} 2020 130 0 0 {name=l5o lab=vdd}
C {lab_pin.sym} 2020 100 0 0 {name=l5p lab=vdd}
C {cells/sym/nfet.sym} 2000 200 0 0 {name=NIN5 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 170 0 0 {name=l5q lab=d5b}
C {lab_pin.sym} 1980 200 0 0 {name=l5r lab=d5}
C {lab_pin.sym} 2020 230 0 0 {name=l5s lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l5t lab=vss}
C {capa.sym} 2100 -450 0 0 {name=CWP5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2100 -480 0 0 {name=l5u lab=xp5}
C {lab_pin.sym} 2100 -420 0 0 {name=l5v lab=vss}
C {capa.sym} 2100 -150 0 0 {name=CWN5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2100 -180 0 0 {name=l5w lab=xn5}
C {lab_pin.sym} 2100 -120 0 0 {name=l5x lab=vss}
C {capa.sym} 2100 150 0 0 {name=CWB5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2100 120 0 0 {name=l5y lab=d5b}
C {lab_pin.sym} 2100 180 0 0 {name=l5z lab=vss}

T {fixed unit: RF 192k on outp, always on through NF (3 fins, gate at vdd, matches bit 0's switch), so code 32 sinks 32 units a side} 2360 -620 0 0 0.18 0.18 {}
C {res.sym} 2400 -500 0 0 {name=RF value="\{192k*rscale\}" m=1}
C {lab_pin.sym} 2400 -530 0 0 {name=lfa lab=outp}
C {lab_pin.sym} 2400 -470 0 0 {name=lfb lab=xf}
C {cells/sym/nfet.sym} 2400 -400 0 0 {name=NF model=nmos_lvt nfin=3}
C {lab_pin.sym} 2420 -430 0 0 {name=lfc lab=xf}
C {lab_pin.sym} 2380 -400 0 0 {name=lfd lab=vdd}
C {lab_pin.sym} 2420 -370 0 0 {name=lfe lab=vss}
C {lab_pin.sym} 2420 -400 0 0 {name=lff lab=vss}
C {capa.sym} 2500 -450 0 0 {name=CWF value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 2500 -480 0 0 {name=lfg lab=xf}
C {lab_pin.sym} 2500 -420 0 0 {name=lfh lab=vss}
