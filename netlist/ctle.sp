* ctle: the two-stage source-degenerated CTLE (hand-written level above the leaf cells, eurus-span).
* inp inn (the pads, common mode vcm from rx_term) -> ctle_stage X1 -> mp mn -> ctle_stage X2 -> outp outn
* (the LA input nodes, where os_dac also sinks its current). Both stages take the same R and C codes;
* netlist/boost_table.txt maps the 16 boost settings to (R code, C code). vbn: the tail gate bias.
* Every net between the two stages carries a wire load of 0.15 fF x wire to vss.
.subckt ctle inp inn outp outn r0 r1 r2 r3 c0 c1 c2 c3 vbn vdd vss
* stage 1: input at the pads
X1 inp inn mp mn r0 r1 r2 r3 c0 c1 c2 c3 vbn vdd vss ctle_stage
* stage 2: identical, same codes; its outputs are the LA inputs
X2 mp mn outp outn r0 r1 r2 r3 c0 c1 c2 c3 vbn vdd vss ctle_stage
* wire loads of the nets between the stages
Cwmp mp vss {0.15f*wire}
Cwmn mn vss {0.15f*wire}
.ends ctle
