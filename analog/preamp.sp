* Source-gated CML preamplifier
.subckt preamp inp inn en outp outn vbias vdd vss
* loads, output CM near 0.5 V at 0.53 mA
Rlp outp vdd {700*rscale}
Rln outn vdd {700*rscale}

Xip outn inp cs vss nslvt nfin=96 l=20n $ gm/Id near 15 at 2.8 uA/fin, gain 2.6 at ss
Xin outp inn cs vss nslvt nfin=96 l=20n $ gm/Id near 15 at 2.8 uA/fin, gain 2.6 at ss

* gate switch above the tail, so the mirror keeps its full Vgs
Xsw cs en tail vss nlvt nfin=64 l=20n $ 60 mV drop at 0.53 mA
Xtail tail vbias vss vss nlvt nfin=60 l=20n $ 10 uA/fin mirror, 0.53 mA at 0.18 V drain

Cw_cs cs vss {wire*cscale}
Cw_tail tail vss {wire*cscale}
.ends preamp
