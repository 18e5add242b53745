* CML transmit driver, 50 ohm loads on a gated PMOS header
.subckt cml_driver inp inn padp padn tailg hdr_en vdd vss

* header gate inverter
Xhdr_invp hdr_gate hdr_en vdd vdd plvt nfin=16 l=20n $ turn-off edge, not timing critical
Xhdr_invn hdr_gate hdr_en vss vss nlvt nfin=32 l=20n $ header gate low about 65 ps after hdr_en

* header
Xhdr hdr hdr_gate vdd vdd prvt nfin=2000 l=20n $ 25 mV at 6 mA, rvt to keep idle leakage into the pads low

* loads
Rload_p hdr padp {50*rscale}
Rload_n hdr padn {50*rscale}

* pair, cross-wired so padp follows inp
Xpair_p padn inp cs vss nslvt nfin=480 l=20n $ common source near 0.3 V at 6 mA, above the tail knee at ss
Xpair_n padp inn cs vss nslvt nfin=480 l=20n $ matched

* tail
Xtail cs tailg vss vss nlvt nfin=540 l=20n $ 6 mA near 0.41 V, knee about 0.16 V

Cw_hdr_gate hdr_gate vss {wire*cscale}
Cw_hdr hdr vss {wire*cscale}
Cw_cs cs vss {wire*cscale}
.ends cml_driver
