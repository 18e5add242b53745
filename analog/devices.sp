* ASAP7 devices with source and drain junction geometry
* The kit's cards leave the junction geometry at zero, so every transistor of the IP is one of
* these wrappers. Each source or drain is the fins' width (27 nm fin pitch) by 34 nm. With nf
* fingers there are floor(nf/2)+1 source and floor((nf+1)/2) drain diffusions, inner ones shared
* by two fingers. End diffusions count their outer edge in the perimeter, inner ones only their
* two short sides, and no perimeter counts a gate edge. asej to pdej are per device.

.subckt nlvt d g s b nfin=1 nf=1 l=20n delvtrand=0
Nd d g s b nmos_lvt nfin={nfin} nf={nf} l={l} delvtrand={delvtrand}
+ asej={(floor(nf/2)+1)*nfin*27n*34n} adej={floor((nf+1)/2)*nfin*27n*34n}
+ psej={(2-nf+2*floor(nf/2))*nfin*27n+(floor(nf/2)+1)*68n} pdej={(nf-2*floor(nf/2))*nfin*27n+floor((nf+1)/2)*68n}
.ends nlvt

.subckt nslvt d g s b nfin=1 nf=1 l=20n delvtrand=0
Nd d g s b nmos_slvt nfin={nfin} nf={nf} l={l} delvtrand={delvtrand}
+ asej={(floor(nf/2)+1)*nfin*27n*34n} adej={floor((nf+1)/2)*nfin*27n*34n}
+ psej={(2-nf+2*floor(nf/2))*nfin*27n+(floor(nf/2)+1)*68n} pdej={(nf-2*floor(nf/2))*nfin*27n+floor((nf+1)/2)*68n}
.ends nslvt

.subckt plvt d g s b nfin=1 nf=1 l=20n delvtrand=0
Nd d g s b pmos_lvt nfin={nfin} nf={nf} l={l} delvtrand={delvtrand}
+ asej={(floor(nf/2)+1)*nfin*27n*34n} adej={floor((nf+1)/2)*nfin*27n*34n}
+ psej={(2-nf+2*floor(nf/2))*nfin*27n+(floor(nf/2)+1)*68n} pdej={(nf-2*floor(nf/2))*nfin*27n+floor((nf+1)/2)*68n}
.ends plvt

.subckt pslvt d g s b nfin=1 nf=1 l=20n delvtrand=0
Nd d g s b pmos_slvt nfin={nfin} nf={nf} l={l} delvtrand={delvtrand}
+ asej={(floor(nf/2)+1)*nfin*27n*34n} adej={floor((nf+1)/2)*nfin*27n*34n}
+ psej={(2-nf+2*floor(nf/2))*nfin*27n+(floor(nf/2)+1)*68n} pdej={(nf-2*floor(nf/2))*nfin*27n+floor((nf+1)/2)*68n}
.ends pslvt

.subckt prvt d g s b nfin=1 nf=1 l=20n delvtrand=0
Nd d g s b pmos_rvt nfin={nfin} nf={nf} l={l} delvtrand={delvtrand}
+ asej={(floor(nf/2)+1)*nfin*27n*34n} adej={floor((nf+1)/2)*nfin*27n*34n}
+ psej={(2-nf+2*floor(nf/2))*nfin*27n+(floor(nf/2)+1)*68n} pdej={(nf-2*floor(nf/2))*nfin*27n+floor((nf+1)/2)*68n}
.ends prvt

.subckt psram d g s b nfin=1 nf=1 l=20n delvtrand=0
Nd d g s b pmos_sram nfin={nfin} nf={nf} l={l} delvtrand={delvtrand}
+ asej={(floor(nf/2)+1)*nfin*27n*34n} adej={floor((nf+1)/2)*nfin*27n*34n}
+ psej={(2-nf+2*floor(nf/2))*nfin*27n+(floor(nf/2)+1)*68n} pdej={(nf-2*floor(nf/2))*nfin*27n+floor((nf+1)/2)*68n}
.ends psram
