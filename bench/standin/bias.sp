* bias stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* vref is a gate (no current); vbnc, vbnl, vbnp are ideal 0.338 V, 0.393 V, 0.338 V (the bias cell's
* branch voltages at tt: a K-fin CTLE or PI tail sinks about K x 5 uA, a K-fin LA tail K x 10 uA);
* vcm is an ideal 0.8 x vdd (0.56 V at 0.70 V).
.subckt bias vref vbnc vbnl vbnp vcm vdd vss
* tail gate voltages, ideal, 10 ohm source resistance
Bvbnc vbnci vss V = 0.338
Rvbnc vbnci vbnc 10
Bvbnl vbnli vss V = 0.393
Rvbnl vbnli vbnl 10
Bvbnp vbnpi vss V = 0.338
Rvbnp vbnpi vbnp 10
* termination centre tap, tracking vdd, 10 ohm source resistance
Bvcm vcmi vss V = 0.8*(V(vdd)-V(vss))
Rvcm vcmi vcm 10
.ends bias
