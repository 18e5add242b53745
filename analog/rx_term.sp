* Receive termination, centre-tapped 2 x 50 ohm
.subckt rx_term padp padn ct vdd vss
Rtp padp ct {50*rscale}
Rtn padn ct {50*rscale}

* centre-tap decoupling, absorbs the wake common-mode step
Cct ct vss {2p*cscale}
.ends rx_term
