* PTAT current for the low range, one gate line for every PA output's PTAT units
.subckt ptat dacout ptg vcc gnd

* Every npn here runs with its thermal resistance scaled down (selft=1e-6), as in bias_core.

* A Widlar stage fed from one distribution unit: two npn units at 45 uA against 32 units
* at 2.7 uA over one rsil resistor, so the current is Vt ln 17 over rsil. rsil's +3100 ppm/K
* nearly cancels the PTAT rise, and the current follows 1/rsil across the corners.
* The feed enters through the log term at a quarter of the weight of rsil. It is taken from
* the trimmed distribution, because the core current moved the share by another 1% at
* ff_0c and ss_85c.
xrpf vcc spf gnd rppd w=4u l=33.9u
xmpf np dacout spf vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u
xqp1_1 np np gnd gnd npn13G2 Nx=1 selft=1e-6 ; two units, so that no single VBE sets the share
xqp1_2 np np gnd gnd npn13G2 Nx=1 selft=1e-6
xqp2_1 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_2 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_3 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_4 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_5 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_6 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_7 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_8 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_9 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_10 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_11 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_12 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_13 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_14 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_15 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_16 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_17 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_18 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_19 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_20 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_21 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_22 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_23 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_24 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_25 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_26 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_27 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_28 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_29 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_30 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_31 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xqp2_32 ptg np pe gnd npn13G2 Nx=1 selft=1e-6
xrp pe gnd gnd rsil w=4u l=474u ; 830 ohm, 87 uA at tt into one PMOS unit
cwnp np gnd 50f
xrpd vcc spd gnd rppd w=4u l=33.9u
xmpd ptg ptg spd vcc sg13_hv_pmos w=35.6u l=1u ng=4 ad=10.7p as=10.7p pd=71.8u ps=71.8u

.ends ptat
