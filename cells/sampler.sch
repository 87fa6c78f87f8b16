v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler: StrongARM comparator (evaluates while clk is high, precharges oa ob ma mb while clk is low)} -400 -560 0 0 0.3 0.3 {}
T {then inverters ia ib and a NOR SR latch: oa low sets qp high (inp > inn), ob low sets qn high; precharge (ia = ib = 0) holds} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -400 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {iopin.sym} -400 -320 0 0 {name=p4 lab=qp}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=qn}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=vss}
T {tail: 8 fins: the input pair's current, with its gates at la_out's output common mode (about vdd - 0.22 V), sets how long the pair integrates on ma mb before the latch NMOS takes over; the slice bench at ss keeps 0 errors and its 63.0 / 51.8 ps demux margins} 60 640 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 0 600 0 0 {name=N0 model=nmos_lvt nfin=8}
C {lab_pin.sym} 20 570 0 0 {name=l0d lab=t}
C {lab_pin.sym} -20 600 0 0 {name=l0g lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l0s lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l0b lab=vss}
T {input pair: 64 fins a side: sigma 20 mV/sqrt(64) = 2.5 mV a device, the largest share of the sampler's offset (2.44 mV each at ss, bench/sampler_sens.py; 4.4 mV sigma in all); puts 1.1 fF a side on the LA output while precharging and 3.7 fF while evaluating (tt, AC at 8 GHz at la_out's common mode); 96 fins would take the sigma to about 3.4 mV at ss for 1.5 x that load} -360 440 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} -200 400 0 0 {name=N1 model=nmos_lvt nfin=64}
C {lab_pin.sym} -180 370 0 0 {name=l1d lab=ma}
C {lab_pin.sym} -220 400 0 0 {name=l1g lab=inp}
C {lab_pin.sym} -180 430 0 0 {name=l1s lab=t}
C {lab_pin.sym} -180 400 0 0 {name=l1b lab=vss}
T {input pair: 64 fins, matches N1 (the sigma there is the pair's)} 260 440 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 200 400 0 0 {name=N2 model=nmos_lvt nfin=64}
C {lab_pin.sym} 220 370 0 0 {name=l2d lab=mb}
C {lab_pin.sym} 180 400 0 0 {name=l2g lab=inn}
C {lab_pin.sym} 220 430 0 0 {name=l2s lab=t}
C {lab_pin.sym} 220 400 0 0 {name=l2b lab=vss}
T {latch NMOS: 16 fins: with the pair's gates near 0.46 V (ss) the pair builds its difference before the latch conducts, so N3's threshold counts 0.38 mV a mV at ss and 0.33 at tt (1.9 mV of the sampler's sigma at ss); a wider latch NMOS counts more a mV (32 fins: 1.65 at vdd - 0.07 V), a narrower one has more sigma} -360 240 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} -200 200 0 0 {name=N3 model=nmos_lvt nfin=16}
C {lab_pin.sym} -180 170 0 0 {name=l3d lab=oa}
C {lab_pin.sym} -220 200 0 0 {name=l3g lab=ob}
C {lab_pin.sym} -180 230 0 0 {name=l3s lab=ma}
C {lab_pin.sym} -180 200 0 0 {name=l3b lab=vss}
T {latch NMOS: matches N3} 260 240 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 200 200 0 0 {name=N4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 220 170 0 0 {name=l4d lab=ob}
C {lab_pin.sym} 180 200 0 0 {name=l4g lab=oa}
C {lab_pin.sym} 220 230 0 0 {name=l4s lab=mb}
C {lab_pin.sym} 220 200 0 0 {name=l4b lab=vss}
T {latch PMOS: 6 fins, pulls the losing side back to vdd fast (PMOS about as strong a fin as NMOS here)} -360 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} -200 0 0 0 {name=N5 model=pmos_lvt nfin=6}
C {lab_pin.sym} -180 -30 0 0 {name=l5d lab=oa}
C {lab_pin.sym} -220 0 0 0 {name=l5g lab=ob}
C {lab_pin.sym} -180 30 0 0 {name=l5s lab=vdd}
C {lab_pin.sym} -180 0 0 0 {name=l5b lab=vdd}
T {latch PMOS: matches N5} 260 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 200 0 0 0 {name=N6 model=pmos_lvt nfin=6}
C {lab_pin.sym} 220 -30 0 0 {name=l6d lab=ob}
C {lab_pin.sym} 180 0 0 0 {name=l6g lab=oa}
C {lab_pin.sym} 220 30 0 0 {name=l6s lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l6b lab=vdd}
T {precharge oa: 4 fins, resets oa to vdd well inside the 62 ps low phase} 560 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 500 0 0 0 {name=N7 model=pmos_lvt nfin=4}
C {lab_pin.sym} 520 -30 0 0 {name=l7d lab=oa}
C {lab_pin.sym} 480 0 0 0 {name=l7g lab=clk}
C {lab_pin.sym} 520 30 0 0 {name=l7s lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l7b lab=vdd}
T {precharge ob: matches N7} 560 240 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 500 200 0 0 {name=N8 model=pmos_lvt nfin=4}
C {lab_pin.sym} 520 170 0 0 {name=l8d lab=ob}
C {lab_pin.sym} 480 200 0 0 {name=l8g lab=clk}
C {lab_pin.sym} 520 230 0 0 {name=l8s lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l8b lab=vdd}
T {precharge ma: 4 fins, clears the last decision from the pair's drain (less memory, less offset)} 560 440 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 500 400 0 0 {name=N9 model=pmos_lvt nfin=4}
C {lab_pin.sym} 520 370 0 0 {name=l9d lab=ma}
C {lab_pin.sym} 480 400 0 0 {name=l9g lab=clk}
C {lab_pin.sym} 520 430 0 0 {name=l9s lab=vdd}
C {lab_pin.sym} 520 400 0 0 {name=l9b lab=vdd}
T {precharge mb: matches N9} 560 640 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 500 600 0 0 {name=N10 model=pmos_lvt nfin=4}
C {lab_pin.sym} 520 570 0 0 {name=l10d lab=mb}
C {lab_pin.sym} 480 600 0 0 {name=l10g lab=clk}
C {lab_pin.sym} 520 630 0 0 {name=l10s lab=vdd}
C {lab_pin.sym} 520 600 0 0 {name=l10b lab=vdd}
T {buffer oa: 2+2 fins; isolates oa from the latch state (an unbuffered NAND latch loaded oa and ob unequally and gave a state-dependent offset)} 960 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 900 0 0 0 {name=N11 model=pmos_lvt nfin=2}
C {lab_pin.sym} 920 -30 0 0 {name=l11d lab=ia}
C {lab_pin.sym} 880 0 0 0 {name=l11g lab=oa}
C {lab_pin.sym} 920 30 0 0 {name=l11s lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l11b lab=vdd}
T {buffer oa pull-down: 2 fins, as N11} 960 240 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 900 200 0 0 {name=N12 model=nmos_lvt nfin=2}
C {lab_pin.sym} 920 170 0 0 {name=l12d lab=ia}
C {lab_pin.sym} 880 200 0 0 {name=l12g lab=oa}
C {lab_pin.sym} 920 230 0 0 {name=l12s lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l12b lab=vss}
T {buffer ob: 2 fins, mirror of N11} 960 440 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 900 400 0 0 {name=N13 model=pmos_lvt nfin=2}
C {lab_pin.sym} 920 370 0 0 {name=l13d lab=ib}
C {lab_pin.sym} 880 400 0 0 {name=l13g lab=ob}
C {lab_pin.sym} 920 430 0 0 {name=l13s lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l13b lab=vdd}
T {buffer ob pull-down: 2 fins, mirror of N12} 960 640 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 900 600 0 0 {name=N14 model=nmos_lvt nfin=2}
C {lab_pin.sym} 920 570 0 0 {name=l14d lab=ib}
C {lab_pin.sym} 880 600 0 0 {name=l14g lab=ob}
C {lab_pin.sym} 920 630 0 0 {name=l14s lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l14b lab=vss}
T {SR NOR qn = NOR(ia, qp), series pull-up from ia: 4 fins, two in series against 2-fin pull-downs} 1360 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 1300 0 0 0 {name=N15 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1320 -30 0 0 {name=l15d lab=y1}
C {lab_pin.sym} 1280 0 0 0 {name=l15g lab=ia}
C {lab_pin.sym} 1320 30 0 0 {name=l15s lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l15b lab=vdd}
T {SR NOR qn, series pull-up from qp: 4 fins, as N15} 1360 240 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 1300 200 0 0 {name=N16 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1320 170 0 0 {name=l16d lab=qn}
C {lab_pin.sym} 1280 200 0 0 {name=l16g lab=qp}
C {lab_pin.sym} 1320 230 0 0 {name=l16s lab=y1}
C {lab_pin.sym} 1320 200 0 0 {name=l16b lab=vdd}
T {SR NOR qn pull-down from ia: 2 fins, pulls qn low in a few ps once ia rises} 1360 440 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1300 400 0 0 {name=N17 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 370 0 0 {name=l17d lab=qn}
C {lab_pin.sym} 1280 400 0 0 {name=l17g lab=ia}
C {lab_pin.sym} 1320 430 0 0 {name=l17s lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l17b lab=vss}
T {SR NOR qn pull-down from qp: 2 fins, holds qn low} 1360 640 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1300 600 0 0 {name=N18 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 570 0 0 {name=l18d lab=qn}
C {lab_pin.sym} 1280 600 0 0 {name=l18g lab=qp}
C {lab_pin.sym} 1320 630 0 0 {name=l18s lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l18b lab=vss}
T {SR NOR qp = NOR(ib, qn), series pull-up from ib: 4 fins, mirror of N15} 1760 40 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 1700 0 0 0 {name=N19 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1720 -30 0 0 {name=l19d lab=y2}
C {lab_pin.sym} 1680 0 0 0 {name=l19g lab=ib}
C {lab_pin.sym} 1720 30 0 0 {name=l19s lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l19b lab=vdd}
T {SR NOR qp, series pull-up from qn: 4 fins, mirror of N16} 1760 240 0 0 0.2 0.2 {}
C {cells/sym/pfet.sym} 1700 200 0 0 {name=N20 model=pmos_lvt nfin=4}
C {lab_pin.sym} 1720 170 0 0 {name=l20d lab=qp}
C {lab_pin.sym} 1680 200 0 0 {name=l20g lab=qn}
C {lab_pin.sym} 1720 230 0 0 {name=l20s lab=y2}
C {lab_pin.sym} 1720 200 0 0 {name=l20b lab=vdd}
T {SR NOR qp pull-down from ib: 2 fins, mirror of N17} 1760 440 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1700 400 0 0 {name=N21 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1720 370 0 0 {name=l21d lab=qp}
C {lab_pin.sym} 1680 400 0 0 {name=l21g lab=ib}
C {lab_pin.sym} 1720 430 0 0 {name=l21s lab=vss}
C {lab_pin.sym} 1720 400 0 0 {name=l21b lab=vss}
T {SR NOR qp pull-down from qn: 2 fins, mirror of N18} 1760 640 0 0 0.2 0.2 {}
C {cells/sym/nfet.sym} 1700 600 0 0 {name=N22 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1720 570 0 0 {name=l22d lab=qp}
C {lab_pin.sym} 1680 600 0 0 {name=l22g lab=qn}
C {lab_pin.sym} 1720 630 0 0 {name=l22s lab=vss}
C {lab_pin.sym} 1720 600 0 0 {name=l22b lab=vss}
T {wire load 0.15 fF on every local net: t ma mb oa ob ia ib y1 y2} -400 800 0 0 0.2 0.2 {}
C {capa.sym} -400 900 0 0 {name=CW1 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -400 870 0 0 {name=lc1p lab=t}
C {lab_pin.sym} -400 930 0 0 {name=lc1m lab=vss}
C {capa.sym} -200 900 0 0 {name=CW2 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} -200 870 0 0 {name=lc2p lab=ma}
C {lab_pin.sym} -200 930 0 0 {name=lc2m lab=vss}
C {capa.sym} 0 900 0 0 {name=CW3 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 0 870 0 0 {name=lc3p lab=mb}
C {lab_pin.sym} 0 930 0 0 {name=lc3m lab=vss}
C {capa.sym} 200 900 0 0 {name=CW4 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 200 870 0 0 {name=lc4p lab=oa}
C {lab_pin.sym} 200 930 0 0 {name=lc4m lab=vss}
C {capa.sym} 400 900 0 0 {name=CW5 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 400 870 0 0 {name=lc5p lab=ob}
C {lab_pin.sym} 400 930 0 0 {name=lc5m lab=vss}
C {capa.sym} 600 900 0 0 {name=CW6 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 600 870 0 0 {name=lc6p lab=ia}
C {lab_pin.sym} 600 930 0 0 {name=lc6m lab=vss}
C {capa.sym} 800 900 0 0 {name=CW7 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 800 870 0 0 {name=lc7p lab=ib}
C {lab_pin.sym} 800 930 0 0 {name=lc7m lab=vss}
C {capa.sym} 1000 900 0 0 {name=CW8 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1000 870 0 0 {name=lc8p lab=y1}
C {lab_pin.sym} 1000 930 0 0 {name=lc8m lab=vss}
C {capa.sym} 1200 900 0 0 {name=CW9 value="\{0.15f*wire\}" m=1}
C {lab_pin.sym} 1200 870 0 0 {name=lc9p lab=y2}
C {lab_pin.sym} 1200 930 0 0 {name=lc9m lab=vss}
