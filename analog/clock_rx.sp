* Receive clock lane of the group: termination, clock preamp, cml2cmos and the distribution to sixteen lanes
.subckt clock_rx ckpadp ckpadn clock_rx_en dcc0 dcc1 dcc2 dcc3 ck16 vdd vss

* The group's clock supply pin vdd goes straight to the receive die supply, with no series filter.
* The path's own start then sees only the die's impedance (about 0.1 mV for a 1 mA step into
* about 0.1 ohm), and a filter that rejects the 460 MHz package ring would need nanofarads.

* termination and bias
xtermc ckpadp ckpadn cct vdd vss rx_term
xref vdd vref vbias vdd vss ref_gen

* clock path
xprec ckpadp ckpadn clock_rx_en cp cn vbias vdd vss preamp
xc2c cp cn clock_rx_en dcc0 dcc1 dcc2 dcc3 ck ckb vdd vss cml2cmos
xdist ck ckb ck16 vdd vss clk_dist

Cw_cct cct vss {wire*cscale}
Cw_vref vref vss {wire*cscale}
Cw_vbias vbias vss {wire*cscale}
Cw_cp cp vss {wire*cscale}
Cw_cn cn vss {wire*cscale}
Cw_ck ck vss {wire*cscale}
Cw_ckb ckb vss {wire*cscale}
.ends clock_rx
