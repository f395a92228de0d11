* one driver's bias output, 12/13 of a PA unit four times
.subckt drv_out out dacout vcc gnd

xru1 vcc su1 gnd rppd w=4u l=16.3u
xmu1 out dacout su1 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u ; 12/13 of a unit, its rppd 13/12
xru2 vcc su2 gnd rppd w=4u l=16.3u
xmu2 out dacout su2 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xru3 vcc su3 gnd rppd w=4u l=16.3u
xmu3 out dacout su3 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
xru4 vcc su4 gnd rppd w=4u l=16.3u
xmu4 out dacout su4 vcc sg13_hv_pmos w=73.8u l=1u ng=8 ad=22.1p as=22.1p pd=148u ps=148u
cwout out gnd 50f

.ends drv_out
