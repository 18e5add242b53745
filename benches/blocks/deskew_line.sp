* deskew_line: delay versus code, range, largest step and monotonicity

Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}

* 8 GHz clock with 15 ps edges through an inverter pair
Vck ck_src 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Nsp1 ck_mid ck_src vdd vdd pmos_lvt nfin=4 l=20n
Nsn1 ck_mid ck_src 0 0 nmos_lvt nfin=4 l=20n
Nsp2 ck_in ck_mid vdd vdd pmos_lvt nfin=4 l=20n
Nsn2 ck_in ck_mid 0 0 nmos_lvt nfin=4 l=20n

* code lines, static
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
Vc0 c0_s 0 {b0*vdd}
Vc1 c1_s 0 {b1*vdd}
Vc2 c2_s 0 {b2*vdd}
Vc3 c3_s 0 {b3*vdd}
Vc4 c4_s 0 {b4*vdd}
Vc5 c5_s 0 {b5*vdd}
Rc0 c0_s code0 {1k*rscale}
Rc1 c1_s code1 {1k*rscale}
Rc2 c2_s code2 {1k*rscale}
Rc3 c3_s code3 {1k*rscale}
Rc4 c4_s code4 {1k*rscale}
Rc5 c5_s code5 {1k*rscale}

Xline ck_in code0 code1 code2 code3 code4 code5 ck_out vdd_line 0 deskew_line

* load: clk_buf with its slicer and divider loads; its ckb input follows ck_out through an inverter
Nbp ckb_in ck_out vdd vdd pmos_lvt nfin=2 l=20n
Nbn ckb_in ck_out 0 0 nmos_lvt nfin=2 l=20n
Xbuf ck_out ckb_in ck_e ck_o ck_div vdd 0 clk_buf
Cle ck_e 0 {3f*cscale}
Clo ck_o 0 {3f*cscale}
Cld ck_div 0 {5f*cscale}

.tran 0.5p 1.05n
.control
let delays = vector(64)
let currents = vector(64)
let half = 0
let code = 0
while code < 64
  let x0 = code - 2*floor(code/2)
  let x1 = floor(code/2) - 2*floor(code/4)
  let x2 = floor(code/4) - 2*floor(code/8)
  let x3 = floor(code/8) - 2*floor(code/16)
  let x4 = floor(code/16) - 2*floor(code/32)
  let x5 = floor(code/32)
  alterparam b0=$&x0
  alterparam b1=$&x1
  alterparam b2=$&x2
  alterparam b3=$&x3
  alterparam b4=$&x4
  alterparam b5=$&x5
  reset
  tran 0.5p 1.05n
  let half = v(vdd)[0]/2
  * third rising edge, after the off-state cells have settled
  meas tran tin when v(ck_in)=$&half rise=3
  meas tran tout when v(ck_out)=$&half rise=3
  meas tran iq avg i(vline) from=350p to=850p
  let d = tout - tin
  let i = -iq
  let c = code
  echo "delay_code$&c = $&d"
  set delay_now = "$&d"
  set current_now = "$&i"
  setplot const
  let delays[code] = $delay_now
  let currents[code] = $current_now
  let code = code + 1
  destroy all
end
let steps = delays[1,63] - delays[0,62]
let range = delays[63] - delays[0]
let max_step = vecmax(steps)
let min_step = vecmin(steps)
let monotonic = min_step gt 0
let current_code0 = currents[0]
let current_code63 = currents[63]
print range max_step min_step monotonic current_code0 current_code63
.endc
