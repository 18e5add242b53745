* Transmit common-mode loop with held tail bias
.subckt cm_loop padp padn en en_b vref tailg vdd vss

* midpoint sense
Rsense_p padp vcm {20k*rscale} $ 0.25% of the 50 ohm load
Rsense_n padn vcm {20k*rscale}
Csense vcm vss {50f*cscale} $ 1 ns, removes the edge spikes
Cw_vcm vcm vss {wire*cscale}

* weak pad hold to vref
Rhold_p padp vref {20k*rscale} $ pads follow vref within about 50 ns of gating
Rhold_n padn vref {20k*rscale}

* OTA bias, off with en
Rbias_a en bias_a {430k*rscale} $ fed from en, so the bias is off in idle
Nbias_a bias_a bias_a vss vss nmos_lvt nfin=2 l=60n $ 1 uA
Cw_bias_a bias_a vss {wire*cscale}

* fast-settle one-shot after en rises
Rdelay en delay {430k*rscale}
Cdelay delay vss {0.5p*cscale} $ about 150 ns of fast bias at tt
Ndelay_rst delay en_b vss vss nmos_lvt nfin=1 l=20n $ resets within a few ns of gating
* burst = NOR(delay, en_b), so it holds still through idle
Nburst_p1 burst_mid delay vdd vdd pmos_lvt nfin=1 l=60n $ long channel limits crowbar on the slow ramp
Nburst_p2 burst en_b burst_mid vdd pmos_lvt nfin=1 l=60n
Nburst_n1 burst delay vss vss nmos_lvt nfin=1 l=60n
Nburst_n2 burst en_b vss vss nmos_lvt nfin=1 l=20n
Cw_delay delay vss {wire*cscale}
Cw_burst burst vss {wire*cscale}
Cw_burst_mid burst_mid vss {wire*cscale}

* slow OTA, vcm on the diode side so tailg follows the pad CM
Ntail_slow cs bias_a vss vss nmos_lvt nfin=2 l=60n $ 1 uA
Nfast_sw cs burst fast vss nmos_lvt nfin=2 l=20n $ under 10 mV at 5 uA
Ntail_fast fast bias_a vss vss nmos_lvt nfin=10 l=60n $ 5 uA while the one-shot runs
Nin_p mirror vcm cs vss nmos_lvt nfin=4 l=100n $ long pair for offset
Nin_n tailg vref cs vss nmos_lvt nfin=4 l=100n $ matched
Nota_hdr ota_top en_b vdd vdd pmos_lvt nfin=4 l=20n $ the pair would otherwise feed the pulled-down tailg from the mirror
Nota_park ota_top en_b vss vss nmos_lvt nfin=1 l=20n $ parks the load side at vss in idle, where it would float and be kicked below ground by burst_b
* long loads for gain, 0.125 uA a fin
Nload_d mirror mirror ota_top vdd pmos_lvt nfin=4 l=100n
Nload_o tailg mirror ota_top vdd pmos_lvt nfin=4 l=100n
Cw_cs cs vss {wire*cscale}
Cw_fast fast vss {wire*cscale}
Cw_mirror mirror vss {wire*cscale}
Cw_ota_top ota_top vss {wire*cscale}

* fast-settle loads keep the load current density, and so the systematic offset, of the slow mode
Nburst_b_p burst_b burst vdd vdd pmos_lvt nfin=1 l=20n $ drives one switch gate
Nburst_b_n burst_b burst vss vss nmos_lvt nfin=1 l=20n
Nfast_top fast_top burst_b ota_top vdd pmos_lvt nfin=8 l=20n $ under 10 mV at 5 uA
Nload_fd mirror mirror fast_top vdd pmos_lvt nfin=20 l=100n $ 5 x the slow loads for 5 x the current
Nload_fo tailg mirror fast_top vdd pmos_lvt nfin=20 l=100n
Cw_burst_b burst_b vss {wire*cscale}
Cw_fast_top fast_top vss {wire*cscale}

* loop filter and guarded isolation
Cfilter hold vss {2p*cscale} $ slow time constant near 0.3 us, droop well under 5 mV in 50 us
* PMOS only on the held node, because an NMOS with its gate at 0 V leaks about 1 pA a fin (GIDL) there
Niso_hold guard en_b hold vdd pmos_lvt nfin=8 l=20n $ zero of the loop filter well above the loop bandwidth
* low resistance so the reservoir joins the wake step
Niso_n tailg en guard vss nmos_lvt nfin=8 l=20n
Niso_p tailg en_b guard vdd pmos_lvt nfin=16 l=20n $ PMOS carries it near 0.42 V
Creservoir guard vss {1p*cscale} $ copy of the held value, so the wake step error is shared over 1 pF
Cw_hold hold vss {wire*cscale}
Cw_guard guard vss {wire*cscale}

* guard buffer, on in idle
Rbias_i en_b bias_i {430k*rscale} $ 1 uA in idle only
Nbias_i bias_i bias_i vss vss nmos_lvt nfin=2 l=60n
Nbuf_tail bcs bias_i vss vss nmos_lvt nfin=1 l=60n $ 0.5 uA
Nbuf_p bmirror hold bcs vss nmos_lvt nfin=2 l=20n $ NMOS input, lowest gate leakage on the held node
Nbuf_n buffer buffer bcs vss nmos_lvt nfin=2 l=20n $ matched, follower feedback
Nbuf_load_d bmirror bmirror vdd vdd pmos_lvt nfin=1 l=60n $ follower offset near 1 mV
Nbuf_load_o buffer bmirror vdd vdd pmos_lvt nfin=1 l=60n
Nguard_n guard en_b buffer vss nmos_lvt nfin=1 l=20n $ carries only leakage
Nguard_p guard en buffer vdd pmos_lvt nfin=1 l=20n
Cw_bias_i bias_i vss {wire*cscale}
Cw_bcs bcs vss {wire*cscale}
Cw_bmirror bmirror vss {wire*cscale}
Cw_buffer buffer vss {wire*cscale}

* tail gate pull-down
Npull_down tailg en_b vss vss nmos_lvt nfin=4 l=20n $ tail off within about 20 ps

* charge-balanced pull-up, precharged to vdd in idle
Cpull_up boost vss {19f*cscale} $ balances the tail gate charge of the 540-fin tail at tt
Nprecharge boost en vdd vdd pmos_lvt nfin=1 l=20n $ weak, so the few ps of en/en_b skew add little charge
* restore step in tens of ps
Npull_up_n tailg en boost vss nmos_lvt nfin=8 l=20n
Npull_up_p tailg en_b boost vdd pmos_lvt nfin=8 l=20n
Cw_boost boost vss {wire*cscale}
.ends cm_loop
