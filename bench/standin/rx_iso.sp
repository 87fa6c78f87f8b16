* rx_iso stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* iso low (a static level below vdd/2): each pad reaches its CTLE gate through 86 ohm (the cell's series
* switch at tt); iso high: the series path opens (1 Gohm) and each gate is held at vcm through 270 ohm.
.subckt rx_iso inp inn outp outn vcm iso vdd vss
* series switches, behavioural resistors set by iso (static)
Bsp inp outp I = (V(inp)-V(outp))*((1-u(V(iso)-0.5*V(vdd)))/86 + 1e-9)
Bsn inn outn I = (V(inn)-V(outn))*((1-u(V(iso)-0.5*V(vdd)))/86 + 1e-9)
* shunts to vcm
Bhp outp vcm I = (V(outp)-V(vcm))*(u(V(iso)-0.5*V(vdd))/270 + 1e-9)
Bhn outn vcm I = (V(outn)-V(vcm))*(u(V(iso)-0.5*V(vdd))/270 + 1e-9)
* switch capacitance, a few fF a side on each node
Cip inp vss 3f
Cin inn vss 3f
Cop outp vss 3f
Con outn vss 3f
.ends rx_iso
