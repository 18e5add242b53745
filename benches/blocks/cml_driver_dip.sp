* cml_driver_dip: tail current and headroom through data transitions
* Run it at ss. The tail bias comes from an ideal stand-in for the common-mode loop that
* holds the pad common mode at 0.75 vdd, so the tail carries what the loop sets at the corner.

* supplies
Vdd_bench vdd_bench 0 {vdd}
Vdd_pre vdd_pre 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}

* PRBS7 from 0.5 ns, inverted once more by the serialiser-like output stage
Vsrc_data src_data_ideal 0 PWL(
+ 0p {vdd} 500p {vdd} 515p 0 937.5p 0 952.5p {vdd} 1312.5p {vdd} 1327.5p 0 1375p 0
+ 1390p {vdd} 1687.5p {vdd} 1702.5p 0 1812.5p 0 1827.5p {vdd} 2062.5p {vdd} 2077.5p 0
+ 2125p 0 2140p {vdd} 2187.5p {vdd} 2202.5p 0 2250p 0 2265p {vdd} 2437.5p {vdd} 2452.5p 0
+ 2687.5p 0 2702.5p {vdd} 2812.5p {vdd} 2827.5p 0 2875p 0 2890p {vdd} 3062.5p {vdd}
+ 3077.5p 0 3125p 0 3140p {vdd} 3187.5p {vdd} 3202.5p 0 3312.5p 0 3327.5p {vdd}
+ 3437.5p {vdd} 3452.5p 0 3625p 0 3640p {vdd} 3687.5p {vdd} 3702.5p 0 3750p 0 3765p {vdd}
+ 3812.5p {vdd} 3827.5p 0 3875p 0 3890p {vdd} 4000p {vdd} 4015p 0 4312.5p 0 4327.5p {vdd}
+ 4375p {vdd} 4390p 0 4437.5p 0 4452.5p {vdd})
* complement from the same PWL
Esrc_datab src_datab_ideal vdd_bench src_data_ideal 0 -1
Rsrc_data src_data_ideal src_data 200
Rsrc_datab src_datab_ideal src_datab 200
Xser_p in src_data vdd_bench vdd_bench plvt nfin=3 l=20n
Xser_n in src_data 0 0 nlvt nfin=3 l=20n
Xserb_p inb src_datab vdd_bench vdd_bench plvt nfin=3 l=20n
Xserb_n inb src_datab 0 0 nlvt nfin=3 l=20n
Cw_in in 0 {wire*cscale}
Cw_inb inb 0 {wire*cscale}
Vhdr_en src_hdr_en 0 {vdd}
Rhdr_en src_hdr_en hdr_en 1k

* blocks
Xpre in inb gate_p gate_n vdd_pre 0 predriver
Xdrv gate_p gate_n padp padn tailg hdr_en vdd_drv 0 cml_driver

* pads at both ends joined directly, far-end termination
Cpad_p padp 0 {100f*cscale}
Cpad_n padn 0 {100f*cscale}
Cfar_p padp 0 {100f*cscale}
Cfar_n padn 0 {100f*cscale}
Rterm_p padp ct {50*rscale}
Rterm_n padn ct {50*rscale}
Cct ct 0 {2p*cscale}

* common-mode loop stand-in, about 1 MHz of bandwidth, so it holds its DC value through the run
Vref vref 0 {0.75*vdd}
Rsense_p padp cm_sense 10k
Rsense_n padn cm_sense 10k
Eloop loop_out 0 cm_sense vref 200
Rloop loop_out loop_filter 100k
Cloop loop_filter 0 100p
Rtailg loop_filter tailg 10k

* Every PWL corner sits on the 0.25 ps grid. With a 0.2 ps step a run stopped at a corner
* with a time step too small.
.tran 0.25p 4.6n

.control
save @n.xdrv.xtail.nd[ids] @n.xdrv.xtail.nd[vdssat] v(xdrv.cs) v(tailg) v(padp) v(padn) v(gate_p) v(gate_n)
run
let cm = (v(padp)+v(padn))/2
let diff = v(padp)-v(padn)
meas tran itail_avg avg @n.xdrv.xtail.nd[ids] from=625p to=4500p
meas tran itail_min min @n.xdrv.xtail.nd[ids] from=625p to=4500p
let dip_pct = 100*(1-itail_min/itail_avg)
meas tran cs_avg avg v(xdrv.cs) from=625p to=4500p
meas tran cs_min min v(xdrv.cs) from=625p to=4500p
meas tran vdsat_max max @n.xdrv.xtail.nd[vdssat] from=625p to=4500p
let cs_margin = cs_min-vdsat_max
meas tran tailg_avg avg v(tailg) from=625p to=4500p
meas tran pad_cm avg cm from=625p to=4500p
meas tran pad_cm_min min cm from=625p to=4500p
meas tran pad_cm_max max cm from=625p to=4500p
meas tran diff_high find diff at=917.5p
meas tran diff_low find diff at=1292.5p
let swing_pp = diff_high-diff_low
meas tran gate_cross find v(gate_p) when v(gate_p)=v(gate_n) cross=9
print dip_pct cs_margin swing_pp
quit
.endc
