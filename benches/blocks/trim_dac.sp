* trim_dac: slicer offset shift against code behind the preamp, DAC monotonicity and current

* supplies, the DAC under test on its own
vdd vdd 0 {vdd}
vdac vdd_dac 0 {vdd}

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
vsearch d 0 dc 0
ep sp cm d 0 0.5
en sn cm d 0 -0.5
rsp sp padp 50
rsn sn padn 50
xterm padp padn ct vdd 0 rx_term
xpre padp padn vdd inp inn vbias vdd 0 preamp
Crt_inp inp 0 {1f*route*cscale} $ route estimate, preamp to slicers
Crt_inn inn 0 {1f*route*cscale}

* code inputs, static CMOS levels through 1k
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
vc5 c5s 0 0
vc6 c6s 0 0
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k
rc5 c5s code5 1k
rc6 c6s code6 1k

* even slicer with the DAC under test, odd slicer as the second preamp load at code +0
xtde code0 code1 code2 code3 code4 code5 code6 tep ten vdd_dac 0 trim_dac
xtdo 0 0 0 0 0 0 0 top ton vdd 0 trim_dac
xse inp inn ck_e tep ten outp outn vdd 0 strongarm
xso inp inn ck_o top ton oddp oddn vdd 0 strongarm

* deserialiser inputs as loads
Xlp_p lp outp vdd vdd plvt nfin=2 l=20n
Xlp_n lp outp 0 0 nlvt nfin=2 l=20n
Xln_p ln outn vdd vdd plvt nfin=2 l=20n
Xln_n ln outn 0 0 nlvt nfin=2 l=20n
Xlop lop oddp vdd vdd plvt nfin=2 l=20n
Xlon lon oddn vdd vdd plvt nfin=2 l=20n

.control
op
let half = 0.5*v(vdd)
set threshold = "$&half"
set supply = "$&v(vdd)"

* every code: trim voltage and DAC current at DC
* the ladder word is 64 + magnitude for positive codes and 63 - magnitude for negative ones
setplot const
let word = 0
let previous = -1
let dac_step_max = 0
let dac_step_min = 1
let dac_current_max = 0
let dac_trim_min = 0
while word lt 128
  let sign = word lt 64
  let magnitude = sign*(63 - word) + (1 - sign)*(word - 64)
  let bit = 0
  while bit lt 6
    let level = $supply*(floor(magnitude/2^bit) - 2*floor(magnitude/2^(bit + 1)))
    alter vc$&bit dc = level
    let bit = bit + 1
  end
  let level = $supply*sign
  alter vc6 dc = level
  op
  let trim = v(tep) - v(ten)
  let change = trim - previous
  if word gt 0
    let dac_step_max = dac_step_max*(dac_step_max ge change) + change*(dac_step_max lt change)
    let dac_step_min = dac_step_min*(dac_step_min le change) + change*(dac_step_min gt change)
  else
    let dac_trim_min = trim
  end
  let current = -i(vdac)
  let dac_current_max = dac_current_max*(dac_current_max ge current) + current*(dac_current_max lt current)
  let previous = trim
  let word = word + 1
  destroy all
end
echo dac_trim_min = $&dac_trim_min
echo dac_trim_max = $&previous
echo dac_step_min = $&dac_step_min
echo dac_step_max = $&dac_step_max
echo dac_current_max = $&dac_current_max

* offset search at the ends, across the magnitude MSB and around zero, decided on the second edge (235 ps)
* offsets are read at the slicer input, the preamp output just before that edge
foreach w 0 1 31 32 62 63 64 65 95 96 126 127
  setplot const
  let offset_w$w = 0
  let pad_w$w = 0
  let word = $w
  let sign = word lt 64
  let magnitude = sign*(63 - word) + (1 - sign)*(word - 64)
  let bit = 0
  while bit lt 6
    let level = $supply*(floor(magnitude/2^bit) - 2*floor(magnitude/2^(bit + 1)))
    alter vc$&bit dc = level
    let bit = bit + 1
  end
  let level = $supply*sign
  alter vc6 dc = level
  let low = -150m
  let high = 150m
  let step = 0
  while step lt 13
    let middle = (low + high)/2
    alter vsearch dc = middle
    tran 0.2p 345p 0 1p
    meas tran decision find v(outp) at=340p
    if decision gt $threshold
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
    if step lt 13
      destroy all
    end
  end
  let vslice = v(inp) - v(inn)
  let vpad = v(padp) - v(padn)
  meas tran slicer find vslice at=230p
  meas tran pad find vpad at=230p
  let offset_w$w = slicer
  let pad_w$w = pad
  destroy all
end
setplot const

* signed codes: w0 = -63, w31 = -32, w32 = -31, w63 = -0, w64 = +0, w95 = +31, w96 = +32, w127 = +63
let step_end_neg = offset_w1 - offset_w0
let step_msb_neg = offset_w32 - offset_w31
let step_zero_neg = offset_w63 - offset_w62
let step_zero = offset_w64 - offset_w63
let step_zero_pos = offset_w65 - offset_w64
let step_msb_pos = offset_w96 - offset_w95
let step_end_pos = offset_w127 - offset_w126
compose steps values $&step_end_neg $&step_msb_neg $&step_zero_neg $&step_zero $&step_zero_pos $&step_msb_pos $&step_end_pos
let step_max = vecmax(steps)
let step_min = vecmin(steps)
echo offset_code_m63 = $&offset_w0
echo offset_code_m32 = $&offset_w31
echo offset_code_m0 = $&offset_w63
echo offset_code_p0 = $&offset_w64
echo offset_code_p32 = $&offset_w96
echo offset_code_p63 = $&offset_w127
echo pad_code_m63 = $&pad_w0
echo pad_code_p63 = $&pad_w127
echo step_end_neg = $&step_end_neg
echo step_msb_neg = $&step_msb_neg
echo step_zero_neg = $&step_zero_neg
echo step_zero = $&step_zero
echo step_zero_pos = $&step_zero_pos
echo step_msb_pos = $&step_msb_pos
echo step_end_pos = $&step_end_pos
echo step_max = $&step_max
echo step_min = $&step_min
.endc
