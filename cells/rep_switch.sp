* replica power switch, on while enb is low
.subckt rep_switch in out enb gnd

* An NMOS here lost 1 V at ss_85c to its body effect with its source at 1.1 V. The PMOS has
* its own well tied to its source, and the bias output keeps 0.5 V of headroom for its drop.
xsw out enb in in sg13_hv_pmos w=240u l=0.5u ng=24 ad=72p as=72p pd=484u ps=484u ; the cells' full 1.625 mA at the old half replica's drop
cwin in gnd 50f ; route from the bias block

.ends rep_switch
