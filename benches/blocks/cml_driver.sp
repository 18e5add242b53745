* cml_driver: predriver and CML driver at 16 Gb/s into a terminated far end
* The tail bias is a fixed 0.412 V behind 10 kohm, which gives 6 mA at tt. In the lane the
* common-mode loop sets tailg so that the pad common mode sits at 0.75 vdd.
.param vtg=0.412

* supplies
Vdd_bench vdd_bench 0 {vdd}
Vdd_pre vdd_pre 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vss_drv vss_drv 0 0

* PRBS7 from 2.5 ns, inverted once more by the serialiser-like output stage
Vsrc_data src_data_ideal 0 PWL(
+ 0p {vdd} 2500p {vdd} 2515p 0 2937.5p 0 2952.5p {vdd} 3312.5p {vdd} 3327.5p 0 3375p 0
+ 3390p {vdd} 3687.5p {vdd} 3702.5p 0 3812.5p 0 3827.5p {vdd} 4062.5p {vdd} 4077.5p 0
+ 4125p 0 4140p {vdd} 4187.5p {vdd} 4202.5p 0 4250p 0 4265p {vdd} 4437.5p {vdd} 4452.5p 0
+ 4687.5p 0 4702.5p {vdd} 4812.5p {vdd} 4827.5p 0 4875p 0 4890p {vdd} 5062.5p {vdd}
+ 5077.5p 0 5125p 0 5140p {vdd} 5187.5p {vdd} 5202.5p 0 5312.5p 0 5327.5p {vdd}
+ 5437.5p {vdd} 5452.5p 0 5625p 0 5640p {vdd} 5687.5p {vdd} 5702.5p 0 5750p 0 5765p {vdd}
+ 5812.5p {vdd} 5827.5p 0 5875p 0 5890p {vdd} 6000p {vdd} 6015p 0 6312.5p 0 6327.5p {vdd}
+ 6375p {vdd} 6390p 0 6437.5p 0 6452.5p {vdd} 6687.5p {vdd} 6702.5p 0 6875p 0 6890p {vdd}
+ 7062.5p {vdd} 7077.5p 0 7125p 0 7140p {vdd} 7250p {vdd} 7265p 0 7312.5p 0 7327.5p {vdd}
+ 7437.5p {vdd} 7452.5p 0 7562.5p 0 7577.5p {vdd} 7625p {vdd} 7640p 0 7750p 0 7765p {vdd}
+ 7812.5p {vdd} 7827.5p 0 7875p 0 7890p {vdd} 7937.5p {vdd} 7952.5p 0 8062.5p 0
+ 8077.5p {vdd} 8125p {vdd} 8140p 0 8375p 0 8390p {vdd} 8437.5p {vdd} 8452.5p 0 8562.5p 0
+ 8577.5p {vdd} 8750p {vdd} 8765p 0 8875p 0 8890p {vdd} 8937.5p {vdd} 8952.5p 0 9000p 0
+ 9015p {vdd} 9125p {vdd} 9140p 0 9187.5p 0 9202.5p {vdd} 9250p {vdd} 9265p 0 9437.5p 0
+ 9452.5p {vdd} 9500p {vdd} 9515p 0 9687.5p 0 9702.5p {vdd} 9812.5p {vdd} 9827.5p 0
+ 9937.5p 0 9952.5p {vdd} 10062.5p {vdd} 10077.5p 0 10125p 0 10140p {vdd} 10187.5p {vdd}
+ 10202.5p 0 10250p 0 10265p {vdd} 10312.5p {vdd} 10327.5p 0 10375p 0 10390p {vdd})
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

* header enable at 0.1 ns, tail on at 1 ns, tailg steps after the data
Vhdr_en src_hdr_en 0 PWL(0 0 100p 0 120p {vdd})
Rhdr_en src_hdr_en hdr_en 1k
Vtailg src_tailg 0 PWL(0 0 1000p 0 1020p {vtg} 10600p {vtg} 10610p {vtg+0.01}
+ 12600p {vtg+0.01} 12610p 0.35 14600p 0.35 14610p 0.38 16600p 0.38 16610p 0.41
+ 18600p 0.41 18610p 0.44 20600p 0.44 20610p 0.47 22600p 0.47 22610p 0.50)
Rtailg src_tailg tailg 10k

* blocks
Xpre in inb gate_p gate_n vdd_pre 0 predriver
Xdrv gate_p gate_n padp padn tailg hdr_en vdd_drv vss_drv cml_driver

* pads at both ends joined directly, far-end termination
Cpad_p padp 0 {100f*cscale}
Cpad_n padn 0 {100f*cscale}
Cfar_p padp 0 {100f*cscale}
Cfar_n padn 0 {100f*cscale}
Rterm_p padp ct {50*rscale}
Rterm_n padn ct {50*rscale}
Cct ct 0 {2p*cscale}

* weak pad resistors of the common-mode loop
Vref vref 0 {0.75*vdd}
Rweak_p padp vref {20k*rscale}
Rweak_n padn vref {20k*rscale}

* Every PWL corner sits on the 0.25 ps grid. With a 0.2 ps step a run stopped at a corner
* with a time step too small.
.tran 0.25p 24.6n

* idle, then header on with the tail off
.meas tran cm_idle find par('(v(padp)+v(padn))/2') at=0
.meas tran cm_header_only find par('(v(padp)+v(padn))/2') at=950p
.meas tran hdr_on_delay trig v(hdr_en) val={0.5*vdd} rise=1 targ v(xdrv.hdr_gate) val={0.1*vdd} fall=1

* levels during the data
.meas tran itail_avg avg i(Vss_drv) from=3n to=10.4n
.meas tran hdr_drop avg par('vdd-v(xdrv.hdr)') from=3n to=10.4n
.meas tran diff_high find par('v(padp)-v(padn)') at=2920p
.meas tran diff_low find par('v(padp)-v(padn)') at=3300p
.meas tran swing_pp param='diff_high-diff_low'
.meas tran pad_cm avg par('(v(padp)+v(padn))/2') from=3n to=10.4n
.meas tran cs_min min v(xdrv.cs) from=3n to=10.4n
.meas tran ipre_avg avg par('-i(Vdd_pre)') from=3n to=10.4n
.meas tran idrv_avg avg par('-i(Vdd_drv)') from=3n to=10.4n

* predriver edges, 20 to 80 percent, and the gate crossing
.meas tran gate_rise trig v(gate_p) val={0.2*vdd} rise=5 targ v(gate_p) val={0.8*vdd} rise=5
.meas tran gate_fall trig v(gate_p) val={0.8*vdd} fall=5 targ v(gate_p) val={0.2*vdd} fall=5
.meas tran gate_cross find v(gate_p) when v(gate_p)=v(gate_n) cross=9

* charge into tailg and hdr_en
.meas tran q_tailg integ par('-i(Vtailg)') from=1000p to=2500p
.meas tran vtailg_on find v(tailg) at=2500p
.meas tran c_tailg_large param='q_tailg/vtailg_on'
.meas tran q_tailg_step integ par('-i(Vtailg)') from=10600p to=12600p
.meas tran vtailg_before find v(tailg) at=10600p
.meas tran vtailg_after find v(tailg) at=12600p
.meas tran c_tailg_small param='q_tailg_step/(vtailg_after-vtailg_before)'
.meas tran q_hdr_en integ par('-i(Vhdr_en)') from=100p to=600p
.meas tran c_hdr_en param='q_hdr_en/vdd'

* tailg to tail current
.meas tran itail_at_350m find i(Vss_drv) at=14590p
.meas tran itail_at_380m find i(Vss_drv) at=16590p
.meas tran itail_at_410m find i(Vss_drv) at=18590p
.meas tran itail_at_440m find i(Vss_drv) at=20590p
.meas tran itail_at_470m find i(Vss_drv) at=22590p
.meas tran itail_at_500m find i(Vss_drv) at=24590p

* pad edges, 20 to 80 percent of the settled swing
.control
run
let diff = v(padp)-v(padn)
meas tran high find diff at=2920p
meas tran low find diff at=3300p
let level_20 = low+0.2*(high-low)
let level_80 = low+0.8*(high-low)
meas tran rise_start when diff=$&level_20 rise=5
meas tran rise_end when diff=$&level_80 rise=1 td=$&rise_start
meas tran fall_start when diff=$&level_80 fall=5
meas tran fall_end when diff=$&level_20 fall=1 td=$&fall_start
let pad_rise = rise_end-rise_start
let pad_fall = fall_end-fall_start
print pad_rise pad_fall
quit
.endc
