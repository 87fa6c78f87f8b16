* os_dac stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* Code-weighted currents, offset binary, the cell's polarity and unit: outn sinks code x 3 uA, outp sinks
* (64 - code) x 3 uA, so code 32 gives zero differential current and a higher code raises outp - outn.
* Bits read as 1 above vdd/2.
.subckt os_dac outp outn d0 d1 d2 d3 d4 d5 vdd vss
Bin outn vss I = 3u*(u(V(d0)-V(vdd)/2) + 2*u(V(d1)-V(vdd)/2) + 4*u(V(d2)-V(vdd)/2) + 8*u(V(d3)-V(vdd)/2) + 16*u(V(d4)-V(vdd)/2) + 32*u(V(d5)-V(vdd)/2))
Bip outp vss I = 3u*(64 - (u(V(d0)-V(vdd)/2) + 2*u(V(d1)-V(vdd)/2) + 4*u(V(d2)-V(vdd)/2) + 8*u(V(d3)-V(vdd)/2) + 16*u(V(d4)-V(vdd)/2) + 32*u(V(d5)-V(vdd)/2)))
.ends os_dac
