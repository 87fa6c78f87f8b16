* os_dac stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* Code-weighted currents, offset binary: outp sinks code x 2 uA, outn sinks (64 - code) x 2 uA, so code 32
* gives zero differential current. Bits read as 1 above vdd/2.
.subckt os_dac outp outn d0 d1 d2 d3 d4 d5 vdd vss
Bip outp vss I = 2u*(u(V(d0)-V(vdd)/2) + 2*u(V(d1)-V(vdd)/2) + 4*u(V(d2)-V(vdd)/2) + 8*u(V(d3)-V(vdd)/2) + 16*u(V(d4)-V(vdd)/2) + 32*u(V(d5)-V(vdd)/2))
Bin outn vss I = 2u*(64 - (u(V(d0)-V(vdd)/2) + 2*u(V(d1)-V(vdd)/2) + 4*u(V(d2)-V(vdd)/2) + 8*u(V(d3)-V(vdd)/2) + 16*u(V(d4)-V(vdd)/2) + 32*u(V(d5)-V(vdd)/2)))
.ends os_dac
