* preamp: gain, bandwidth, output CM, current, idle current, 16 Gb/s pulse response

* supplies, the preamp on its own
vdd vdd 0 {vdd}
vpa vdd_pa 0 {vdd}

* bias from the reference generator
xref vdd vref vbias vdd 0 ref_gen

* enable through a bench inverter
ven en_b 0 0
Xen_p en en_b vdd vdd plvt nfin=2 l=20n
Xen_n en en_b 0 0 nlvt nfin=2 l=20n

* pads driven from 50 ohm at the pad common mode, 0.75 vdd
vcm cm 0 {0.75*vdd}
vdiff d 0 dc 0 ac 1 pulse(0 0.1 200p 15p 15p 47.5p 10n)
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp padp 50
rsn sn padn 50
cpadp padp 0 100f
cpadn padn 0 100f
xterm padp padn ct vdd 0 rx_term

xpre padp padn en outp outn vbias vdd_pa 0 preamp

* load: both slicers in reset with their trim DACs at code +0, and the route to them
vck ck 0 0
xtde 0 0 0 0 0 0 0 tep ten vdd 0 trim_dac
xtdo 0 0 0 0 0 0 0 top ton vdd 0 trim_dac
xse outp outn ck tep ten ep en_e vdd 0 strongarm
xso outp outn ck top ton op on_o vdd 0 strongarm
Crt_outp outp 0 {1f*route*cscale} $ route estimate, preamp to slicers
Crt_outn outn 0 {1f*route*cscale}


.control
op
let out_cm = (v(outp) + v(outn))/2
let i_active = -i(vpa)
let pad_cm = (v(padp) + v(padn))/2
print out_cm i_active pad_cm

ac dec 40 1e8 2e11
let gain = mag(v(outp) - v(outn))/mag(v(padp) - v(padn))
meas ac gain_dc find gain at=1e8
let gain_3db = gain_dc/sqrt(2)
* The input pair's gate-drain capacitance passes the pads to the outputs at high frequency, so
* the gain of a weak preamp may never fall 3 dB. It then prints the sweep's end as bw_above.
meas ac gain_min min gain
if gain_min < gain_3db
  meas ac bw_3db when gain=gain_3db fall=1
else
  let bw_above = real(frequency[length(frequency) - 1])
  print bw_above
end

tran 0.2p 700p 0 1p
let vout = v(outp) - v(outn)
let vin = v(padp) - v(padn)
meas tran in_peak max vin from=200p to=400p
meas tran pulse_peak max vout from=200p to=400p
let peak_level = 0.999*pulse_peak
meas tran t_peak when vout=peak_level rise=1
let t_post1 = t_peak + 62.5p
let t_pre1 = t_peak - 62.5p
meas tran pulse_post1 find vout at=t_post1
meas tran pulse_pre1 find vout at=t_pre1
let pulse_gain = pulse_peak/in_peak
print pulse_gain

alter ven dc = {vdd}
op
let i_idle = -i(vpa)
print i_idle
.endc
