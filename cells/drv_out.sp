* one driver's bias output, 12/13 of a PA unit four times
.subckt drv_out out dacout vcc gnd

xru1 vcc su1 gnd rppd w=4u l=24.4u
xmu1 out dacout su1 vcc sg13_hv_pmos w=147.6u l=1u ng=16 ad=44.3p as=44.3p pd=296u ps=296u ; 12/13 of a unit, its rppd 13/12
xru2 vcc su2 gnd rppd w=4u l=24.4u
xmu2 out dacout su2 vcc sg13_hv_pmos w=147.6u l=1u ng=16 ad=44.3p as=44.3p pd=296u ps=296u
xru3 vcc su3 gnd rppd w=4u l=24.4u
xmu3 out dacout su3 vcc sg13_hv_pmos w=147.6u l=1u ng=16 ad=44.3p as=44.3p pd=296u ps=296u
xru4 vcc su4 gnd rppd w=4u l=24.4u
xmu4 out dacout su4 vcc sg13_hv_pmos w=147.6u l=1u ng=16 ad=44.3p as=44.3p pd=296u ps=296u
cwout out gnd 50f

.ends drv_out
