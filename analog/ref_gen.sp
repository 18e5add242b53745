* Line reference (vref = 0.75 vdd) and receiver tail bias
.subckt ref_gen en vref vbias_rx vdd vss

* enable inverter
Xen_p en_n en vdd vdd plvt nfin=1 l=20n $ static load, two header gates
Xen_n en_n en vss vss nlvt nfin=1 l=20n
Cw_en_n en_n vss {wire*cscale}

* vref divider, 15 uA
Xhdr_ref top_ref en_n vdd vdd plvt nfin=8 l=20n $ its 13 mV drop is taken out of Rtop
Rtop top_ref vref {10.8k*rscale}
Rbot vref vss {35k*rscale} $ 8.7 kohm source resistance at vref
Cdec_ref vref vss {2p*cscale} $ takes the pad charge the weak pad resistors return after a gate
Cw_top_ref top_ref vss {wire*cscale}

* receiver bias, 3 x 10 uA
Xhdr_bias top_bias en_n vdd vdd plvt nfin=8 l=20n $ drop set into Rbias
Rbias top_bias vbias_rx {9.3k*rscale} $ 30 uA at tt, so the receiver currents track the load resistors
Xref vbias_rx vbias_rx vss vss nlvt nfin=3 l=20n $ 10 uA per fin at tt, mirrored by the receiver tails at l=20n
Xpark vbias_rx en_n vss vss nlvt nfin=1 l=20n $ holds the receiver tails off in OFF
Cdec_bias vbias_rx vss {2p*cscale} $ receiver enable steps couple in through the tail gates
Cw_top_bias top_bias vss {wire*cscale}
.ends ref_gen
