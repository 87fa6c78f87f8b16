* bias stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* iref sinks the bench 100 uA into an ideal 4 kohm (0.4 V); vbn is an ideal 0.40 V (a K-fin tail at vbn
* sinks about K x 10 uA at tt); vcm is an ideal 0.686 x vdd (0.48 V at 0.70 V).
.subckt bias iref vbn vcm vdd vss
* reference load: 100 uA x 4 kohm = 0.4 V, the tail gate voltage
Rref iref vss 4k
* tail gate voltage, ideal, 10 ohm source resistance
Bvbn vbni vss V = 0.40
Rvbn vbni vbn 10
* termination centre tap, tracking vdd, 10 ohm source resistance
Bvcm vcmi vss V = 0.686*(V(vdd)-V(vss))
Rvcm vcmi vcm 10
.ends bias
