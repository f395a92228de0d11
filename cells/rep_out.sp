* the replica's bias, nine units, half a PA output in the high range
.subckt rep_out out dacout vcc gnd

xru1 vcc su1 gnd rppd w=4u l=50.8u
xmu1 out dacout su1 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xru2 vcc su2 gnd rppd w=4u l=50.8u
xmu2 out dacout su2 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xru3 vcc su3 gnd rppd w=4u l=50.8u
xmu3 out dacout su3 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xru4 vcc su4 gnd rppd w=4u l=50.8u
xmu4 out dacout su4 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xru5 vcc su5 gnd rppd w=4u l=50.8u
xmu5 out dacout su5 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xru6 vcc su6 gnd rppd w=4u l=50.8u
xmu6 out dacout su6 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xru7 vcc su7 gnd rppd w=4u l=50.8u
xmu7 out dacout su7 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xru8 vcc su8 gnd rppd w=4u l=50.8u
xmu8 out dacout su8 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xru9 vcc su9 gnd rppd w=4u l=50.8u
xmu9 out dacout su9 vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
cwout out gnd 50f

.ends rep_out
