* Signed 7-bit trim DAC, two complementary R-2R ladders swapped by the sign
.subckt trim_dac code0 code1 code2 code3 code4 code5 code6 trimp trimn vdd vss

* The high ladder takes the magnitude and the low ladder its complement, each with a fixed MSB
* leg (high to vdd, low to vss). Their words are 64 + m and 63 - m, so the difference is
* (2m + 1) LSB of the 7-bit scale and their sum stays fixed. The sign only swaps the two outputs,
* which gives the same 128 equal steps as offset binary without a gate per bit.

* magnitude complement, drives the low ladder
Xib_p0 codeb0 code0 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_n0 codeb0 code0 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_p1 codeb1 code1 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_n1 codeb1 code1 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_p2 codeb2 code2 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_n2 codeb2 code2 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_p3 codeb3 code3 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_n3 codeb3 code3 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_p4 codeb4 code4 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_n4 codeb4 code4 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_p5 codeb5 code5 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xib_n5 codeb5 code5 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others

* magnitude, drives the high ladder
Xit_p0 codet0 codeb0 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_n0 codet0 codeb0 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_p1 codet1 codeb1 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_n1 codet1 codeb1 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_p2 codet2 codeb2 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_n2 codet2 codeb2 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_p3 codet3 codeb3 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_n3 codet3 codeb3 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_p4 codet4 codeb4 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_n4 codet4 codeb4 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_p5 codet5 codeb5 vdd vdd plvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others
Xit_n5 codet5 codeb5 vss vss nlvt nfin=4 l=20n $ keeps the zero-crossing step within about 10% of the others

* sign complement
Xis_p signb code6 vdd vdd plvt nfin=1 l=20n $ static, four switch gates
Xis_n signb code6 vss vss nlvt nfin=1 l=20n $ static, four switch gates

* output swap, high ladder to trimp for positive codes (code6 low)
Xsw_hp_n trimp signb hi vss nlvt nfin=1 l=20n $ DC only, small for low leakage
Xsw_hp_p trimp code6 hi vdd plvt nfin=1 l=20n $ DC only, small for low leakage
Xsw_ln_n trimn signb lo vss nlvt nfin=1 l=20n $ DC only, small for low leakage
Xsw_ln_p trimn code6 lo vdd plvt nfin=1 l=20n $ DC only, small for low leakage
Xsw_lp_n trimp code6 lo vss nlvt nfin=1 l=20n $ DC only, small for low leakage
Xsw_lp_p trimp signb lo vdd plvt nfin=1 l=20n $ DC only, small for low leakage
Xsw_hn_n trimn code6 hi vss nlvt nfin=1 l=20n $ DC only, small for low leakage
Xsw_hn_p trimn signb hi vdd plvt nfin=1 l=20n $ DC only, small for low leakage

* high ladder, scaled by 0.56 around 0.64 vdd by Ru and Rd
Rth ah0 vss {400k*rscale}
Rlh0 ah0 codet0 {400k*rscale}
Rlh1 ah1 codet1 {400k*rscale}
Rlh2 ah2 codet2 {400k*rscale}
Rlh3 ah3 codet3 {400k*rscale}
Rlh4 ah4 codet4 {400k*rscale}
Rlh5 ah5 codet5 {400k*rscale}
Rlh6 hi vdd {400k*rscale}
Rsh0 ah0 ah1 {200k*rscale}
Rsh1 ah1 ah2 {200k*rscale}
Rsh2 ah2 ah3 {200k*rscale}
Rsh3 ah3 ah4 {200k*rscale}
Rsh4 ah4 ah5 {200k*rscale}
Rsh5 ah5 hi {200k*rscale}
Ruh hi vdd {312k*rscale} $ range near 120 mV at ss, above 4 sigma of slicer offset with the DAC's own mismatch
Rdh hi vss {1.47meg*rscale}

* low ladder, the same with the MSB leg to vss
Rtl al0 vss {400k*rscale}
Rll0 al0 codeb0 {400k*rscale}
Rll1 al1 codeb1 {400k*rscale}
Rll2 al2 codeb2 {400k*rscale}
Rll3 al3 codeb3 {400k*rscale}
Rll4 al4 codeb4 {400k*rscale}
Rll5 al5 codeb5 {400k*rscale}
Rll6 lo vss {400k*rscale}
Rsl0 al0 al1 {200k*rscale}
Rsl1 al1 al2 {200k*rscale}
Rsl2 al2 al3 {200k*rscale}
Rsl3 al3 al4 {200k*rscale}
Rsl4 al4 al5 {200k*rscale}
Rsl5 al5 lo {200k*rscale}
Rul lo vdd {312k*rscale}
Rdl lo vss {1.47meg*rscale}

* the ladders settle slowly, so the caps only hold the outputs against slicer kickback
Cop trimp vss {50f*cscale}
Con trimn vss {50f*cscale}

* wire loads
Cw_codeb0 codeb0 vss {wire*cscale}
Cw_codeb1 codeb1 vss {wire*cscale}
Cw_codeb2 codeb2 vss {wire*cscale}
Cw_codeb3 codeb3 vss {wire*cscale}
Cw_codeb4 codeb4 vss {wire*cscale}
Cw_codeb5 codeb5 vss {wire*cscale}
Cw_codet0 codet0 vss {wire*cscale}
Cw_codet1 codet1 vss {wire*cscale}
Cw_codet2 codet2 vss {wire*cscale}
Cw_codet3 codet3 vss {wire*cscale}
Cw_codet4 codet4 vss {wire*cscale}
Cw_codet5 codet5 vss {wire*cscale}
Cw_signb signb vss {wire*cscale}
Cw_ah0 ah0 vss {wire*cscale}
Cw_ah1 ah1 vss {wire*cscale}
Cw_ah2 ah2 vss {wire*cscale}
Cw_ah3 ah3 vss {wire*cscale}
Cw_ah4 ah4 vss {wire*cscale}
Cw_ah5 ah5 vss {wire*cscale}
Cw_hi hi vss {wire*cscale}
Cw_al0 al0 vss {wire*cscale}
Cw_al1 al1 vss {wire*cscale}
Cw_al2 al2 vss {wire*cscale}
Cw_al3 al3 vss {wire*cscale}
Cw_al4 al4 vss {wire*cscale}
Cw_al5 al5 vss {wire*cscale}
Cw_lo lo vss {wire*cscale}
.ends trim_dac
