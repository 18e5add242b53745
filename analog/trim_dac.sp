* Signed 7-bit trim DAC, two complementary R-2R ladders
.subckt trim_dac code0 code1 code2 code3 code4 code5 code6 trimp trimn vdd vss
* input inverters, minimum size because the codes are static
Npi0 codeb0 code0 vdd vdd pmos_lvt nfin=1 l=20n
Nni0 codeb0 code0 vss vss nmos_lvt nfin=1 l=20n
Npi1 codeb1 code1 vdd vdd pmos_lvt nfin=1 l=20n
Nni1 codeb1 code1 vss vss nmos_lvt nfin=1 l=20n
Npi2 codeb2 code2 vdd vdd pmos_lvt nfin=1 l=20n
Nni2 codeb2 code2 vss vss nmos_lvt nfin=1 l=20n
Npi3 codeb3 code3 vdd vdd pmos_lvt nfin=1 l=20n
Nni3 codeb3 code3 vss vss nmos_lvt nfin=1 l=20n
Npi4 codeb4 code4 vdd vdd pmos_lvt nfin=1 l=20n
Nni4 codeb4 code4 vss vss nmos_lvt nfin=1 l=20n
Npi5 codeb5 code5 vdd vdd pmos_lvt nfin=1 l=20n
Nni5 codeb5 code5 vss vss nmos_lvt nfin=1 l=20n
Npi6 codeb6 code6 vdd vdd pmos_lvt nfin=1 l=20n
Nni6 codeb6 code6 vss vss nmos_lvt nfin=1 l=20n

* magnitude bits flipped by the sign, XNOR as AOI22 with 2-fin PMOS for the series pull-up
* Sign-magnitude becomes offset binary on the ladder word. Code -0 sits one step below +0, so all 128 levels are used and every step is equal.
Nxa0 y0 code0 xm0 vss nmos_lvt nfin=1 l=20n
Nxb0 xm0 codeb6 vss vss nmos_lvt nfin=1 l=20n
Nxc0 y0 codeb0 xl0 vss nmos_lvt nfin=1 l=20n
Nxd0 xl0 code6 vss vss nmos_lvt nfin=1 l=20n
Nxe0 xt0 code0 vdd vdd pmos_lvt nfin=2 l=20n
Nxf0 xt0 codeb6 vdd vdd pmos_lvt nfin=2 l=20n
Nxg0 y0 codeb0 xt0 vdd pmos_lvt nfin=2 l=20n
Nxh0 y0 code6 xt0 vdd pmos_lvt nfin=2 l=20n
Nxa1 y1 code1 xm1 vss nmos_lvt nfin=1 l=20n
Nxb1 xm1 codeb6 vss vss nmos_lvt nfin=1 l=20n
Nxc1 y1 codeb1 xl1 vss nmos_lvt nfin=1 l=20n
Nxd1 xl1 code6 vss vss nmos_lvt nfin=1 l=20n
Nxe1 xt1 code1 vdd vdd pmos_lvt nfin=2 l=20n
Nxf1 xt1 codeb6 vdd vdd pmos_lvt nfin=2 l=20n
Nxg1 y1 codeb1 xt1 vdd pmos_lvt nfin=2 l=20n
Nxh1 y1 code6 xt1 vdd pmos_lvt nfin=2 l=20n
Nxa2 y2 code2 xm2 vss nmos_lvt nfin=1 l=20n
Nxb2 xm2 codeb6 vss vss nmos_lvt nfin=1 l=20n
Nxc2 y2 codeb2 xl2 vss nmos_lvt nfin=1 l=20n
Nxd2 xl2 code6 vss vss nmos_lvt nfin=1 l=20n
Nxe2 xt2 code2 vdd vdd pmos_lvt nfin=2 l=20n
Nxf2 xt2 codeb6 vdd vdd pmos_lvt nfin=2 l=20n
Nxg2 y2 codeb2 xt2 vdd pmos_lvt nfin=2 l=20n
Nxh2 y2 code6 xt2 vdd pmos_lvt nfin=2 l=20n
Nxa3 y3 code3 xm3 vss nmos_lvt nfin=1 l=20n
Nxb3 xm3 codeb6 vss vss nmos_lvt nfin=1 l=20n
Nxc3 y3 codeb3 xl3 vss nmos_lvt nfin=1 l=20n
Nxd3 xl3 code6 vss vss nmos_lvt nfin=1 l=20n
Nxe3 xt3 code3 vdd vdd pmos_lvt nfin=2 l=20n
Nxf3 xt3 codeb6 vdd vdd pmos_lvt nfin=2 l=20n
Nxg3 y3 codeb3 xt3 vdd pmos_lvt nfin=2 l=20n
Nxh3 y3 code6 xt3 vdd pmos_lvt nfin=2 l=20n
Nxa4 y4 code4 xm4 vss nmos_lvt nfin=1 l=20n
Nxb4 xm4 codeb6 vss vss nmos_lvt nfin=1 l=20n
Nxc4 y4 codeb4 xl4 vss nmos_lvt nfin=1 l=20n
Nxd4 xl4 code6 vss vss nmos_lvt nfin=1 l=20n
Nxe4 xt4 code4 vdd vdd pmos_lvt nfin=2 l=20n
Nxf4 xt4 codeb6 vdd vdd pmos_lvt nfin=2 l=20n
Nxg4 y4 codeb4 xt4 vdd pmos_lvt nfin=2 l=20n
Nxh4 y4 code6 xt4 vdd pmos_lvt nfin=2 l=20n
Nxa5 y5 code5 xm5 vss nmos_lvt nfin=1 l=20n
Nxb5 xm5 codeb6 vss vss nmos_lvt nfin=1 l=20n
Nxc5 y5 codeb5 xl5 vss nmos_lvt nfin=1 l=20n
Nxd5 xl5 code6 vss vss nmos_lvt nfin=1 l=20n
Nxe5 xt5 code5 vdd vdd pmos_lvt nfin=2 l=20n
Nxf5 xt5 codeb6 vdd vdd pmos_lvt nfin=2 l=20n
Nxg5 y5 codeb5 xt5 vdd pmos_lvt nfin=2 l=20n
Nxh5 y5 code6 xt5 vdd pmos_lvt nfin=2 l=20n

* leg drivers, one size so every 400k leg sees the same few kilohms of switch resistance
* the P word is {not sign, magnitude xor sign} and the N word its complement
Npp0 lp0 y0 vdd vdd pmos_lvt nfin=2 l=20n
Nnp0 lp0 y0 vss vss nmos_lvt nfin=2 l=20n
Npn0 ln0 lp0 vdd vdd pmos_lvt nfin=2 l=20n
Nnn0 ln0 lp0 vss vss nmos_lvt nfin=2 l=20n
Npp1 lp1 y1 vdd vdd pmos_lvt nfin=2 l=20n
Nnp1 lp1 y1 vss vss nmos_lvt nfin=2 l=20n
Npn1 ln1 lp1 vdd vdd pmos_lvt nfin=2 l=20n
Nnn1 ln1 lp1 vss vss nmos_lvt nfin=2 l=20n
Npp2 lp2 y2 vdd vdd pmos_lvt nfin=2 l=20n
Nnp2 lp2 y2 vss vss nmos_lvt nfin=2 l=20n
Npn2 ln2 lp2 vdd vdd pmos_lvt nfin=2 l=20n
Nnn2 ln2 lp2 vss vss nmos_lvt nfin=2 l=20n
Npp3 lp3 y3 vdd vdd pmos_lvt nfin=2 l=20n
Nnp3 lp3 y3 vss vss nmos_lvt nfin=2 l=20n
Npn3 ln3 lp3 vdd vdd pmos_lvt nfin=2 l=20n
Nnn3 ln3 lp3 vss vss nmos_lvt nfin=2 l=20n
Npp4 lp4 y4 vdd vdd pmos_lvt nfin=2 l=20n
Nnp4 lp4 y4 vss vss nmos_lvt nfin=2 l=20n
Npn4 ln4 lp4 vdd vdd pmos_lvt nfin=2 l=20n
Nnn4 ln4 lp4 vss vss nmos_lvt nfin=2 l=20n
Npp5 lp5 y5 vdd vdd pmos_lvt nfin=2 l=20n
Nnp5 lp5 y5 vss vss nmos_lvt nfin=2 l=20n
Npn5 ln5 lp5 vdd vdd pmos_lvt nfin=2 l=20n
Nnn5 ln5 lp5 vss vss nmos_lvt nfin=2 l=20n
Npp6 lp6 code6 vdd vdd pmos_lvt nfin=2 l=20n
Nnp6 lp6 code6 vss vss nmos_lvt nfin=2 l=20n
Npn6 ln6 lp6 vdd vdd pmos_lvt nfin=2 l=20n
Nnn6 ln6 lp6 vss vss nmos_lvt nfin=2 l=20n

* trimp ladder, scaled by 0.55 around 0.64 vdd by Ru and Rd
Rtp ap0 vss {400k*rscale}
Rlp0 ap0 lp0 {400k*rscale}
Rlp1 ap1 lp1 {400k*rscale}
Rlp2 ap2 lp2 {400k*rscale}
Rlp3 ap3 lp3 {400k*rscale}
Rlp4 ap4 lp4 {400k*rscale}
Rlp5 ap5 lp5 {400k*rscale}
Rlp6 trimp lp6 {400k*rscale}
Rsp0 ap0 ap1 {200k*rscale}
Rsp1 ap1 ap2 {200k*rscale}
Rsp2 ap2 ap3 {200k*rscale}
Rsp3 ap3 ap4 {200k*rscale}
Rsp4 ap4 ap5 {200k*rscale}
Rsp5 ap5 trimp {200k*rscale}
Rup trimp vdd {297k*rscale}
Rdp trimp vss {1.38meg*rscale}

* trimn ladder, scaled by 0.55 around 0.64 vdd by Ru and Rd
Rtn an0 vss {400k*rscale}
Rln0 an0 ln0 {400k*rscale}
Rln1 an1 ln1 {400k*rscale}
Rln2 an2 ln2 {400k*rscale}
Rln3 an3 ln3 {400k*rscale}
Rln4 an4 ln4 {400k*rscale}
Rln5 an5 ln5 {400k*rscale}
Rln6 trimn ln6 {400k*rscale}
Rsn0 an0 an1 {200k*rscale}
Rsn1 an1 an2 {200k*rscale}
Rsn2 an2 an3 {200k*rscale}
Rsn3 an3 an4 {200k*rscale}
Rsn4 an4 an5 {200k*rscale}
Rsn5 an5 trimn {200k*rscale}
Run trimn vdd {297k*rscale}
Rdn trimn vss {1.38meg*rscale}

* the ladders settle slowly, so the caps only hold the outputs against slicer kickback
Cop trimp vss {50f*cscale}
Con trimn vss {50f*cscale}

Cw_codeb0 codeb0 vss {wire*cscale}
Cw_codeb1 codeb1 vss {wire*cscale}
Cw_codeb2 codeb2 vss {wire*cscale}
Cw_codeb3 codeb3 vss {wire*cscale}
Cw_codeb4 codeb4 vss {wire*cscale}
Cw_codeb5 codeb5 vss {wire*cscale}
Cw_codeb6 codeb6 vss {wire*cscale}
Cw_y0 y0 vss {wire*cscale}
Cw_y1 y1 vss {wire*cscale}
Cw_y2 y2 vss {wire*cscale}
Cw_y3 y3 vss {wire*cscale}
Cw_y4 y4 vss {wire*cscale}
Cw_y5 y5 vss {wire*cscale}
Cw_xm0 xm0 vss {wire*cscale}
Cw_xm1 xm1 vss {wire*cscale}
Cw_xm2 xm2 vss {wire*cscale}
Cw_xm3 xm3 vss {wire*cscale}
Cw_xm4 xm4 vss {wire*cscale}
Cw_xm5 xm5 vss {wire*cscale}
Cw_xl0 xl0 vss {wire*cscale}
Cw_xl1 xl1 vss {wire*cscale}
Cw_xl2 xl2 vss {wire*cscale}
Cw_xl3 xl3 vss {wire*cscale}
Cw_xl4 xl4 vss {wire*cscale}
Cw_xl5 xl5 vss {wire*cscale}
Cw_xt0 xt0 vss {wire*cscale}
Cw_xt1 xt1 vss {wire*cscale}
Cw_xt2 xt2 vss {wire*cscale}
Cw_xt3 xt3 vss {wire*cscale}
Cw_xt4 xt4 vss {wire*cscale}
Cw_xt5 xt5 vss {wire*cscale}
Cw_lp0 lp0 vss {wire*cscale}
Cw_lp1 lp1 vss {wire*cscale}
Cw_lp2 lp2 vss {wire*cscale}
Cw_lp3 lp3 vss {wire*cscale}
Cw_lp4 lp4 vss {wire*cscale}
Cw_lp5 lp5 vss {wire*cscale}
Cw_lp6 lp6 vss {wire*cscale}
Cw_ln0 ln0 vss {wire*cscale}
Cw_ln1 ln1 vss {wire*cscale}
Cw_ln2 ln2 vss {wire*cscale}
Cw_ln3 ln3 vss {wire*cscale}
Cw_ln4 ln4 vss {wire*cscale}
Cw_ln5 ln5 vss {wire*cscale}
Cw_ln6 ln6 vss {wire*cscale}
Cw_ap0 ap0 vss {wire*cscale}
Cw_ap1 ap1 vss {wire*cscale}
Cw_ap2 ap2 vss {wire*cscale}
Cw_ap3 ap3 vss {wire*cscale}
Cw_ap4 ap4 vss {wire*cscale}
Cw_ap5 ap5 vss {wire*cscale}
Cw_ap6 trimp vss {wire*cscale}
Cw_an0 an0 vss {wire*cscale}
Cw_an1 an1 vss {wire*cscale}
Cw_an2 an2 vss {wire*cscale}
Cw_an3 an3 vss {wire*cscale}
Cw_an4 an4 vss {wire*cscale}
Cw_an5 an5 vss {wire*cscale}
Cw_an6 trimn vss {wire*cscale}
.ends trim_dac
