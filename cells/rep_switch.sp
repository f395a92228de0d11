* replica power switch, on while enb is low
.subckt rep_switch in out enb gnd

* An NMOS here lost 1 V at ss_85c to its body effect with its source at 1.1 V. The PMOS has
* its own well tied to its source, and the bias output keeps 0.5 V of headroom for its drop.
xsw out enb in in sg13_hv_pmos w=1920u l=0.5u ng=192 ad=576p as=576p pd=3844u ps=3844u ; under 20 mV at 1.625 mA with the ss corner's 0.4 V of overdrive
cwin in gnd 50f ; route from the bias block

.ends rep_switch
