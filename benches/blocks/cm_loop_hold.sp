* cm_loop_hold: repeated hold and refresh of the transmit tail bias, then a wake
.param hold_time=50u refresh_time=400n

* supplies
Vdd_bench vdd_bench 0 {vdd}
Vdd_loop vdd_loop 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vdd_drv vdd_drv 0 {vdd}
Vss_drv vss_drv 0 0

* enable through the transmit levels' enable buffer, with four holds and three refreshes, then a wake
Vsrc_en src_en 0 PWL(0 {vdd} 5n {vdd} 5.015n 0
+ {5n+hold_time} 0 {5.015n+hold_time} {vdd}
+ {5n+hold_time+refresh_time} {vdd} {5.015n+hold_time+refresh_time} 0
+ {5n+2*hold_time+refresh_time} 0 {5.015n+2*hold_time+refresh_time} {vdd}
+ {5n+2*hold_time+2*refresh_time} {vdd} {5.015n+2*hold_time+2*refresh_time} 0
+ {5n+3*hold_time+2*refresh_time} 0 {5.015n+3*hold_time+2*refresh_time} {vdd}
+ {5n+3*hold_time+3*refresh_time} {vdd} {5.015n+3*hold_time+3*refresh_time} 0
+ {5n+4*hold_time+3*refresh_time} 0 {5.015n+4*hold_time+3*refresh_time} {vdd})
Rsrc_en src_en tx_en {200*rscale}
Xen tx_en en en_b vdd_bench 0 enable_buf
Cw_tx_en tx_en 0 {wire*cscale}
Cw_en en 0 {wire*cscale}
Cw_en_b en_b 0 {wire*cscale}

* data parked, as in REFRESH
Vsrc_data src_data 0 0
Vsrc_datab src_datab 0 {vdd}
Xser_p in src_data vdd_bench vdd_bench plvt nfin=3 l=20n
Xser_n in src_data 0 0 nlvt nfin=3 l=20n
Xserb_p inb src_datab vdd_bench vdd_bench plvt nfin=3 l=20n
Xserb_n inb src_datab 0 0 nlvt nfin=3 l=20n
Cw_in in 0 {wire*cscale}
Cw_inb inb 0 {wire*cscale}

* transmit side and far end
Xpre in inb gp gn vdd_drv 0 predriver
Xdrv gp gn padp padn tailg en vdd_drv vss_drv cml_driver
Cpad_tp padp 0 {100f*cscale}
Cpad_tn padn 0 {100f*cscale}
Xloop padp padn en en_b vref tailg vdd_loop 0 cm_loop
Xref vdd_bench vref vbias_rx vdd_ref 0 ref_gen
Cpad_rp padp 0 {100f*cscale}
Cpad_rn padn 0 {100f*cscale}
Xterm padp padn ct vdd_bench 0 rx_term

.control
set wr_singlescale

op
let tailg_target = v(tailg)
let tail_target = i(vss_drv)
print tailg_target tail_target
set tailg_value = "$&tailg_target"
set tail_value = "$&tail_target"
let half = v(vdd_bench) / 2
set half_value = "$&half"

* Gear with a 0.5 ns maximum step, because trapezoidal (and gear at ff above 0.5 ns) stalls a few ns into a hold
option method=gear
tran 1n 201.3u 0 0.5n
let pad_cm = (v(padp) + v(padn)) / 2
meas tran hold_start find v(xloop.hold) at=10n
meas tran hold_end find v(xloop.hold) at=50u
let droop_rate = (hold_start - hold_end) / (50u - 10n) * 1e-3
print droop_rate
meas tran loop_idle find i(vdd_loop) at=50u
let loop_current_idle = -loop_idle
print loop_current_idle

* refresh supply charge, averaged over one hold and refresh cycle
let supply_current = -i(vdd_drv) - i(vdd_loop)
meas tran t_refresh when v(en)=$half_value rise=1
meas tran t_hold when v(en)=$half_value fall=2
meas tran t_cycle when v(en)=$half_value rise=2
meas tran refresh_charge integ supply_current from=$&t_refresh to=$&t_hold
let refresh_current_average = refresh_charge / (t_cycle - t_refresh)
print refresh_current_average

* held value before each wake and the tailg error 1 ns after it (the restore step itself is resolved in the cm_loop deck)
meas tran t_wake when v(en)=$half_value rise=1
let t_1n = t_wake + 1n
let t_before = t_wake - 10n
meas tran held find v(xloop.hold) at=$&t_before
meas tran tg_1n find v(tailg) at=$&t_1n
let wake1_held_error = held - $tailg_value
let wake1_tailg_error_1n = tg_1n - $tailg_value
print wake1_held_error wake1_tailg_error_1n

meas tran t_wake when v(en)=$half_value rise=2
let t_1n = t_wake + 1n
let t_before = t_wake - 10n
meas tran held find v(xloop.hold) at=$&t_before
meas tran tg_1n find v(tailg) at=$&t_1n
let wake2_held_error = held - $tailg_value
let wake2_tailg_error_1n = tg_1n - $tailg_value
print wake2_held_error wake2_tailg_error_1n

meas tran t_wake when v(en)=$half_value rise=3
let t_1n = t_wake + 1n
let t_before = t_wake - 10n
meas tran held find v(xloop.hold) at=$&t_before
meas tran tg_1n find v(tailg) at=$&t_1n
let wake3_held_error = held - $tailg_value
let wake3_tailg_error_1n = tg_1n - $tailg_value
print wake3_held_error wake3_tailg_error_1n

meas tran t_wake when v(en)=$half_value rise=4
let t_1n = t_wake + 1n
let t_before = t_wake - 10n
meas tran held find v(xloop.hold) at=$&t_before
meas tran tg_1n find v(tailg) at=$&t_1n
let wake4_held_error = held - $tailg_value
let wake4_tailg_error_1n = tg_1n - $tailg_value
print wake4_held_error wake4_tailg_error_1n

let t_last = t_wake + 1n
meas tran tail_last find i(vss_drv) at=$&t_last
meas tran cm_last find pad_cm at=$&t_last
meas tran vref_last find v(vref) at=$&t_last
let last_wake_tail_error = (tail_last - $tail_value) / $tail_value
let last_wake_cm_error = cm_last - vref_last
print last_wake_tail_error last_wake_cm_error
.endc
