* strongarm: resolve time, offset search, kickback, current and aperture at 8 GHz behind the preamp

* supplies, the even slicer on its own
vdd vdd 0 {vdd}
vsa vdd_sa 0 {vdd}

* 8 GHz clocks through bench inverters, ck_e rises at 110 ps
vcke cke_b 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
vcko cko_b 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Xce_p ck_e cke_b vdd vdd plvt nfin=4 l=20n
Xce_n ck_e cke_b 0 0 nlvt nfin=4 l=20n
Xco_p ck_o cko_b vdd vdd plvt nfin=4 l=20n
Xco_n ck_o cko_b 0 0 nlvt nfin=4 l=20n

* preamp in front, pads at 0.75 vdd from 50 ohm
xref vdd vref vbias vdd 0 ref_gen
vcm cm 0 {0.75*vdd}
vdiff d1 0 pulse(-0.5m 0.5m 172p 10p 10p 115p 250p)
vsearch d d1 dc 0
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp padp 50
rsn sn padn 50
xterm padp padn ct vdd 0 rx_term
xpre padp padn vdd inp inn vbias vdd 0 preamp
Crt_inp inp 0 {1f*route*cscale} $ route estimate, preamp to slicers
Crt_inn inn 0 {1f*route*cscale}

* even slicer under test, odd slicer as the second preamp load, trims at code +0
xtde 0 0 0 0 0 0 0 tep ten vdd 0 trim_dac
xtdo 0 0 0 0 0 0 0 top ton vdd 0 trim_dac
xse inp inn ck_e tep ten outp outn vdd_sa 0 strongarm
xso inp inn ck_o top ton oddp oddn vdd 0 strongarm

* deserialiser inputs as loads
Xlp_p lp outp vdd vdd plvt nfin=2 l=20n
Xlp_n lp outp 0 0 nlvt nfin=2 l=20n
Xln_p ln outn vdd vdd plvt nfin=2 l=20n
Xln_n ln outn 0 0 nlvt nfin=2 l=20n
Xlop lop oddp vdd vdd plvt nfin=2 l=20n
Xlon lon oddn vdd vdd plvt nfin=2 l=20n

.control
* offset search, binary on a DC pad input, decision of the third edge read in reset
* loop variables live in the const plot, so every new run sees them
alter @vdiff[pulse] = [ 0 0 172p 10p 10p 115p 250p ]
setplot const
let offset_found = 0
let low = -40m
let high = 40m
let step = 0
while step < 13
  let middle = (low + high)/2
  alter vsearch dc = middle
  tran 0.2p 480p 0 1p
  let half = 0.5*v(vdd)[0]
  meas tran decision find v(outp) at=470p
  if decision > half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let vpad = v(padp) - v(padn)
let vslice = v(inp) - v(inn)
meas tran offset_pad find vpad at=355p
meas tran offset_slicer find vslice at=355p
let offset_found = offset_slicer

* At code +0 the trim sits half a step above zero, about as far as the 0.8 mV test input at
* the slicer, so the alternating input is centred on the threshold just found.
setplot const
let threshold = (low + high)/2
alter vsearch dc = threshold
alter @vdiff[pulse] = [ -0.5m 0.5m 172p 10p 10p 115p 250p ]

* alternating +-0.25 mV at the pads about the threshold, decided at 735 ps and 860 ps
tran 0.2p 1000p 0 1p
let half = 0.5*v(vdd)[0]
let vslice = v(inp) - v(inn)
let vslice_cm = (v(inp) + v(inn))/2
meas tran slicer_in_pos find vslice at=730p
meas tran slicer_in_neg find vslice at=855p
let overdrive_pos = slicer_in_pos - offset_found
let overdrive_neg = slicer_in_neg - offset_found
print overdrive_pos overdrive_neg
meas tran resolve_outp_rise trig v(ck_e) val=$&half rise=6 targ v(outp) val=$&half td=730p rise=1
meas tran resolve_outn_fall trig v(ck_e) val=$&half rise=6 targ v(outn) val=$&half td=730p fall=1
meas tran resolve_outp_fall trig v(ck_e) val=$&half rise=7 targ v(outp) val=$&half td=855p fall=1
meas tran resolve_outn_rise trig v(ck_e) val=$&half rise=7 targ v(outn) val=$&half td=855p rise=1
compose resolve_all values $&resolve_outp_rise $&resolve_outn_fall $&resolve_outp_fall $&resolve_outn_rise
let resolve_time = vecmax(resolve_all)
print resolve_time

* kickback on the preamp outputs over one evaluation
meas tran slice_max max vslice from=731p to=855p
meas tran slice_min min vslice from=731p to=855p
compose kick_all values $&slice_max $&slice_min
let kick_diff = vecmax(abs(kick_all - slicer_in_pos))
meas tran cm_before find vslice_cm at=730p
meas tran cm_min min vslice_cm from=731p to=855p
let kick_cm = cm_before - cm_min
print kick_diff kick_cm

* slicer supply current, four cycles
meas tran i_slicer avg i(vsa) from=360p to=860p
let slicer_current = -i_slicer
print slicer_current

* aperture sweep
* The pads take an 80 mV 8 GHz trapezoid (the forwarded clock's amplitude on the 7 dB channel at
* tt, 40 ps edges for about a sine's slope) that runs 1 ps a cycle slow of the slicer clocks, so
* its zero crossings walk from about 6 ps ahead of each slicer's edge to 17 ps behind it over
* cycles 2 to 25. benches/run_block.py reads aperture.raw and prints the aperture.
alter vsearch dc = 0
alter @vdiff[pulse] = [ -160m 160m 20p 40p 40p 23p 126p ]
tran 0.2p 3370p 0 1p
write aperture.raw v(ck_e) v(ck_o) v(inp) v(inn) v(outp) v(oddp)
rusage all
.endc
