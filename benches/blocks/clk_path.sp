* clk_path: cml2cmos, clk_dist with fifteen lanes of load, two deskew lines and clk_buf

.param amp=0.146 k0=0 k1=0 k2=0 k3=0 k4=0 k5=0

* supplies, one per block for the current split
Vdd vdd 0 {vdd}
Vc2c vdd_c2c 0 {vdd}
Vdist vdd_dist 0 {vdd}
Vdsk vdd_dsk 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* clock preamp output: 8 GHz, 0.5 V common mode, 200 ohm per side
* The clock is held at its parked level until 600 ps, so the first falling edge through
* the path gives the whole delay, not just its remainder modulo the period.
Vck_p sp 0 sin(0.5 {amp} 8g 600p 0 90)
Vck_n sn 0 sin(0.5 {-amp} 8g 600p 0 90)
Rsp sp inp {200*rscale}
Rsn sn inn {200*rscale}

* enable early, so the park has ended before the clock starts
Ven en_src 0 pwl(0 0 20p 0 35p {vdd})
Nep1 en_m en_src vdd vdd pmos_lvt nfin=1 l=20n
Nen1 en_m en_src 0 0 nmos_lvt nfin=1 l=20n
Nep2 en en_m vdd vdd pmos_lvt nfin=1 l=20n
Nen2 en en_m 0 0 nmos_lvt nfin=1 l=20n

* duty-cycle trim at code 8, deskew code from the parameters
Vdcc_hi dcc_hi 0 {vdd}
Vdcc_lo dcc_lo 0 0
Vk0 k0_s 0 {k0*vdd}
Vk1 k1_s 0 {k1*vdd}
Vk2 k2_s 0 {k2*vdd}
Vk3 k3_s 0 {k3*vdd}
Vk4 k4_s 0 {k4*vdd}
Vk5 k5_s 0 {k5*vdd}
Rk0 k0_s sk0 {1k*rscale}
Rk1 k1_s sk1 {1k*rscale}
Rk2 k2_s sk2 {1k*rscale}
Rk3 k3_s sk3 {1k*rscale}
Rk4 k4_s sk4 {1k*rscale}
Rk5 k5_s sk5 {1k*rscale}

* shared part
Xc2c inp inn en dcc_lo dcc_lo dcc_lo dcc_hi ck ckb vdd_c2c 0 cml2cmos
Xdist ck ckb ck16 ck16b vdd_dist 0 clk_dist

* the other fifteen lanes: their two line inputs lumped into 30-fin inverters, each driving
* fifteen times the first node of a line, and the group wire
Nfp ck16_far ck16 vdd vdd pmos_lvt nfin=30 l=20n
Nfn ck16_far ck16 0 0 nmos_lvt nfin=30 l=20n
Nfbp ck16b_far ck16b vdd vdd pmos_lvt nfin=30 l=20n
Nfbn ck16b_far ck16b 0 0 nmos_lvt nfin=30 l=20n
Cfar ck16_far 0 {15f*cscale}
Cfarb ck16b_far 0 {15f*cscale}
Cwire16 ck16 0 {20f*cscale}
Cwire16b ck16b 0 {20f*cscale}

* this lane
Xdsk ck16 sk0 sk1 sk2 sk3 sk4 sk5 ckd vdd_dsk 0 deskew_line
Xdskb ck16b sk0 sk1 sk2 sk3 sk4 sk5 ckdb vdd_dsk 0 deskew_line
Xbuf ckd ckdb ck_e ck_o ck_div vdd_buf 0 clk_buf

* loads: both slicers and the deserialiser with its dividers
Vdp dp 0 0.51
Vdn dn 0 0.49
Vtrim vtrim 0 0.45
Xse dp dn ck_e vtrim vtrim ep epn vdd 0 strongarm
Xso dp dn ck_o vtrim vtrim op opn vdd 0 strongarm
Xdes ep op ck_e ck_o ck_div q0 q1 q2 q3 q4 q5 q6 q7 ck_word vdd 0 rx_deser
Cwe ck_e 0 {wire*cscale}
Cwo ck_o 0 {wire*cscale}
Cwd ck_div 0 {wire*cscale}

.tran 0.5p 1.9n
.control
let half = 0
compose codes values 0 63
let idx = 0
while idx < 2
  let code = codes[idx]
  let x = code/63
  alterparam k0=$&x
  alterparam k1=$&x
  alterparam k2=$&x
  alterparam k3=$&x
  alterparam k4=$&x
  alterparam k5=$&x
  reset
  tran 0.5p 1.9n
  let half = v(vdd)[0]/2
  let vdiff = v(inp) - v(inn)
  * first falling edge through the parked path
  meas tran t_first when vdiff=0 fall=1 td=600p
  meas tran t_first_e when v(ck_e)=$&half fall=1 td=600p
  * settled edges: a rising input crossing after 1.1 ns and the first ck_e rise after it
  meas tran t_in when vdiff=0 rise=1 td=1.1n
  meas tran t_in_fall when vdiff=0 fall=1 td=$&t_in
  meas tran t_e when v(ck_e)=$&half rise=1 td=$&t_in
  meas tran t_e_fall when v(ck_e)=$&half fall=1 td=$&t_e
  meas tran t_e2 when v(ck_e)=$&half rise=1 td=$&t_e_fall
  meas tran t_o when v(ck_o)=$&half rise=1 td=$&t_e
  meas tran i_c2c avg i(vc2c) from=1.1n to=1.6n
  meas tran i_dist avg i(vdist) from=1.1n to=1.6n
  meas tran i_dsk avg i(vdsk) from=1.1n to=1.6n
  meas tran i_buf avg i(vbuf) from=1.1n to=1.6n
  let period = t_e2 - t_e
  * whole periods from the first edge, remainder from the settled one
  let turns = floor((t_first_e - t_first - (t_e - t_in))/period + 0.5)
  let delay_e = t_e - t_in + turns*period
  let delay_o = t_o - t_in_fall + turns*period
  let duty_e = (t_e_fall - t_e)/period
  let spacing = (t_o - t_e)/period
  let i_path = -(i_c2c + i_dist + i_dsk + i_buf)
  let i_lines = -i_dsk
  let c = code
  echo "delay_ck_e_code$&c = $&delay_e"
  echo "delay_ck_o_code$&c = $&delay_o"
  echo "duty_ck_e_code$&c = $&duty_e"
  echo "rise_spacing_code$&c = $&spacing"
  echo "current_path_code$&c = $&i_path"
  echo "current_deskew_lines_code$&c = $&i_lines"
  if idx = 0
    let ic = -i_c2c
    let id = -i_dist
    let ib = -i_buf
    echo "current_cml2cmos = $&ic"
    echo "current_clk_dist = $&id"
    echo "current_clk_buf = $&ib"
  end
  setplot const
  let idx = idx + 1
  destroy all
end
.endc
