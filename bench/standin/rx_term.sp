* rx_term stand-in: ideal behavioural bench model of the leaf cell (not product IP), same name and ports.
* 50 ohm from each pad to the centre tap vcm, 150 fF of pad and ESD a side, vcm decoupled at high frequency.
.subckt rx_term padp padn vcm vdd vss
* termination, 50 ohm a side (100 ohm differential), spread with rscale like the real resistor
Rtp padp vcm {50*rscale}
Rtn padn vcm {50*rscale}
* pad and ESD, 150 fF a side
Cpp padp vss {150f*cscale}
Cpn padn vss {150f*cscale}
* centre-tap decoupling: low impedance at high frequency
Cdec vcm vss {2p*cscale}
.ends rx_term
