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
Xbias_a bias_a bias_a vss vss nlvt nfin=2 l=60n $ 1 uA
Cw_bias_a bias_a vss {wire*cscale}

* OTA, vcm on the diode side so tailg follows the pad CM
* One bias serves bursts and refresh. A slow burst bias beside a fast refresh bias settled to a
* different offset in each mode, and no refresh was long enough for the slow mode to remove it.
Xtail cs bias_a vss vss nlvt nfin=24 l=60n $ 12 uA, five time constants within a 400 ns refresh at ss
Xin_p mirror vcm cs vss nlvt nfin=8 l=100n $ long pair for offset
Xin_n tailg vref cs vss nlvt nfin=8 l=100n $ matched
Xota_hdr ota_top en_b vdd vdd plvt nfin=4 l=20n $ cuts the mirror's feed into the pulled-down tailg, and its 20 to 27 mV drop lowers the mirror toward tailg
Xota_park ota_top en_b vss vss nlvt nfin=1 l=20n $ parks the load side at vss in idle, where it would float and be kicked below ground
* long loads for gain, 0.125 uA a fin
Xload_d mirror mirror ota_top vdd plvt nfin=48 l=100n
Xload_o tailg mirror ota_top vdd plvt nfin=48 l=100n
Cw_cs cs vss {wire*cscale}
Cw_mirror mirror vss {wire*cscale}
Cw_ota_top ota_top vss {wire*cscale}

* loop filter and guarded isolation
Cfilter hold vss {2p*cscale} $ loop time constant 45 ns at tt and 80 ns at ss, droop well under 5 mV in 50 us
* PMOS only on the held node, because an NMOS with its gate at 0 V leaks about 1 pA a fin (GIDL) there.
* The two switches that face the guard are of the highest threshold: the guard buffer's offset
* (30 mV sigma) sits across them through the hold, and at ff, 0.735 V and 105 C an lvt fin leaks
* 0.51 pA at 40 mV where an sram-threshold fin leaks 0.015 pA (at 1.8 times the on resistance).
Xiso_hold guard en_b hold vdd psram nfin=24 l=20n $ hold and reservoir share within about 1 ns of wake
* low resistance so the reservoir joins the wake step
Xiso_n tailg en guard vss nlvt nfin=8 l=20n
Xiso_p tailg en_b guard vdd plvt nfin=16 l=20n $ PMOS carries it near 0.42 V
* The reservoir rides on the hold through idle and joins the guard at wake. On the guard it took
* the buffer's offset (30 mV sigma over the seeds), and a third of that reached the tail gate.
Xreservoir_hold reservoir en hold vdd plvt nfin=2 l=20n $ carries only the hold's droop, PMOS as on the held node
Xreservoir_join reservoir en_b guard vdd psram nfin=64 l=20n $ at 24 lvt fins the tail gate sat 1.4 mV further off 50 ps after wake at tt; more fins would leak more
Creservoir reservoir vss {1p*cscale} $ copy of the held value, so the wake step error is shared over 1 pF
Cw_hold hold vss {wire*cscale}
Cw_guard guard vss {wire*cscale}
Cw_reservoir reservoir vss {wire*cscale}

* guard buffer, on in idle
Rbias_i en_b bias_i {430k*rscale} $ 1 uA in idle only
Xbias_i bias_i bias_i vss vss nlvt nfin=2 l=60n
Xbuf_tail bcs bias_i vss vss nlvt nfin=1 l=60n $ 0.5 uA
Xbuf_p bmirror hold bcs vss nlvt nfin=2 l=20n $ NMOS input, lowest gate leakage on the held node
Xbuf_n buffer buffer bcs vss nlvt nfin=2 l=20n $ matched, follower feedback
Xbuf_load_d bmirror bmirror vdd vdd plvt nfin=1 l=60n $ follower offset near 1 mV
Xbuf_load_o buffer bmirror vdd vdd plvt nfin=1 l=60n
Xguard_n guard en_b buffer vss nlvt nfin=1 l=20n $ carries only leakage
Xguard_p guard en buffer vdd plvt nfin=1 l=20n
Cw_bias_i bias_i vss {wire*cscale}
Cw_bcs bcs vss {wire*cscale}
Cw_bmirror bmirror vss {wire*cscale}
Cw_buffer buffer vss {wire*cscale}

* tail gate pull-down
Xpull_down tailg en_b vss vss nlvt nfin=4 l=20n $ tail off within about 20 ps

* charge-balanced pull-up, precharged to vdd in idle
Cpull_up boost vss {35f*cscale} $ balances the 540-fin tail's gate charge, within 2 mV at 0.85 cscale where 21 fF fell short
Xprecharge boost en vdd vdd plvt nfin=1 l=20n $ weak, so the few ps of en/en_b skew add little charge
* restore step in tens of ps
Xpull_up_n tailg en boost vss nlvt nfin=8 l=20n
Xpull_up_p tailg en_b boost vdd plvt nfin=8 l=20n
Cw_boost boost vss {wire*cscale}
.ends cm_loop
