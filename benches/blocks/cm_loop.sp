* cm_loop: start-up, operating point and gate/wake of the transmit common-mode loop with the CML driver

* supplies
Vdd_bench vdd_bench 0 {vdd}
Vdd_loop vdd_loop 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vss_drv vss_drv 0 0

* enable through the transmit levels' enable buffer, gated from 3 ns to 103 ns
Vsrc_en src_en 0 PWL(0 {vdd} 3n {vdd} 3.015n 0 103n 0 103.015n {vdd})
Rsrc_en src_en tx_en {200*rscale}
Xen tx_en en en_b vdd_bench 0 enable_buf
Cw_tx_en tx_en 0 {wire*cscale}
Cw_en en 0 {wire*cscale}
Cw_en_b en_b 0 {wire*cscale}

* data, parked through idle and released 8 UI after enable
Vsrc_data src_data 0 PWL(0 0 103.5n 0 103.515n {vdd} 103.5625n {vdd} 103.5775n 0 103.625n 0 103.64n {vdd} 103.6875n {vdd} 103.7025n 0)
Vsrc_datab src_datab 0 PWL(0 {vdd} 103.5n {vdd} 103.515n 0 103.5625n 0 103.5775n {vdd} 103.625n {vdd} 103.64n 0 103.6875n 0 103.7025n {vdd})
Xser_p in src_data vdd_bench vdd_bench plvt nfin=3 l=20n
Xser_n in src_data 0 0 nlvt nfin=3 l=20n
Xserb_p inb src_datab vdd_bench vdd_bench plvt nfin=3 l=20n
Xserb_n inb src_datab 0 0 nlvt nfin=3 l=20n
Cw_in in 0 {wire*cscale}
Cw_inb inb 0 {wire*cscale}

* transmit side
Xpre in inb gp gn vdd_drv 0 predriver
Xdrv gp gn padp padn tailg en vdd_drv vss_drv cml_driver
Cpad_tp padp 0 {100f*cscale}
Cpad_tn padn 0 {100f*cscale}
Xloop padp padn en en_b vref tailg vdd_loop 0 cm_loop
Xref vdd_bench vref vbias_rx vdd_ref 0 ref_gen

* far end, no channel
Cpad_rp padp 0 {100f*cscale}
Cpad_rn padn 0 {100f*cscale}
Xterm padp padn ct vdd_bench 0 rx_term

.control
set wr_singlescale

* settled loop as the DC operating point, en high
op
let tailg_op = v(tailg)
let tail_current_op = i(vss_drv)
let pad_cm_op = (v(padp) + v(padn)) / 2
let vref_op = v(vref)
let pad_cm_error_op = pad_cm_op - vref_op
let loop_current_op = -i(vdd_loop)
let ref_current_op = -i(vdd_ref)
print tailg_op tail_current_op pad_cm_op vref_op pad_cm_error_op loop_current_op ref_current_op
set tailg_value = "$&tailg_op"
let supply = v(vdd_bench)
set high = "$&supply"
let half = supply / 2
set half_value = "$&half"

* gate for 100 ns, then wake
tran 0.5p 104.5n 0 4p
meas tran tailg_held find v(tailg) at=2.9n
meas tran tail_held find i(vss_drv) at=2.9n
meas tran vref_held find v(vref) at=2.9n
meas tran t_wake when v(en)=$half_value rise=1 from=100n
let pad_cm = (v(padp) + v(padn)) / 2
meas tran pad_cm_held find pad_cm at=2.9n
meas tran tailg_idle find v(tailg) at=100n
let t_50p = t_wake + 50p
let t_80p = t_wake + 80p
let t_200p = t_wake + 200p
let t_1n = t_wake + 1n
meas tran tailg_50p find v(tailg) at=$&t_50p
meas tran tailg_80p find v(tailg) at=$&t_80p
meas tran tailg_200p find v(tailg) at=$&t_200p
meas tran tailg_1n find v(tailg) at=$&t_1n
meas tran cm_50p find pad_cm at=$&t_50p
meas tran cm_80p find pad_cm at=$&t_80p
meas tran cm_200p find pad_cm at=$&t_200p
meas tran cm_1n find pad_cm at=$&t_1n
meas tran tail_50p find i(vss_drv) at=$&t_50p
meas tran tail_80p find i(vss_drv) at=$&t_80p
meas tran tail_200p find i(vss_drv) at=$&t_200p
meas tran tail_1n find i(vss_drv) at=$&t_1n
let tailg_error_50p = tailg_50p - tailg_held
let tailg_error_80p = tailg_80p - tailg_held
let tailg_error_200p = tailg_200p - tailg_held
let tailg_error_1n = tailg_1n - tailg_held
let cm_error_50p = cm_50p - pad_cm_held
let cm_error_80p = cm_80p - pad_cm_held
let cm_error_200p = cm_200p - pad_cm_held
let cm_error_1n = cm_1n - pad_cm_held
let tail_error_50p = (tail_50p - tail_held) / tail_held
let tail_error_80p = (tail_80p - tail_held) / tail_held
let tail_error_200p = (tail_200p - tail_held) / tail_held
let tail_error_1n = (tail_1n - tail_held) / tail_held
print tailg_error_50p tailg_error_80p tailg_error_200p tailg_error_1n
print cm_error_50p cm_error_80p cm_error_200p cm_error_1n
print tail_error_50p tail_error_80p tail_error_200p tail_error_1n
write cm_loop_wake.raw v(tailg) v(padp) v(padn) v(en) v(vref) i(vss_drv) v(xloop.hold) v(xloop.boost) v(xloop.guard)

* start-up from zero state, en rising at 10 ns, with Gear and a small maximum step because trapezoidal stalls at the enable edge
option method=gear
alter @vsrc_en[pwl] = [ 0 0 10n 0 10.015n $high ]
alter @vsrc_data[pwl] = [ 0 0 1n 0 ]
alter @vsrc_datab[pwl] = [ 0 $high 1n $high ]
tran 0.1n 4u 0 0.2n uic
let settle_error = abs(v(tailg) - $tailg_value)
meas tran settle_cross when settle_error=2m cross=last
let settle_time = settle_cross - 10n
print settle_time
.endc
