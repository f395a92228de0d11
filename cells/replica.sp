* replica of half a PA cell
.subckt replica ibias out vcc gnd

* mirror, four units at 203 uA
xqm1 ibias ibias em1 gnd npn13G2 Nx=1
xrm1 em1 gnd gnd rsil w=0.5u l=110u ; 0.3 V, so the tail node sits near 0.2 V
xqm2 ibias ibias em2 gnd npn13G2 Nx=1
xrm2 em2 gnd gnd rsil w=0.5u l=110u
xqm3 ibias ibias em3 gnd npn13G2 Nx=1
xrm3 em3 gnd gnd rsil w=0.5u l=110u
xqm4 ibias ibias em4 gnd npn13G2 Nx=1
xrm4 em4 gnd gnd rsil w=0.5u l=110u
cwib ibias gnd 50f ; route from the bias block

* common-emitter devices, four a side
xrb1 ibias b1 gnd rppd w=2u l=1.4u
xqp1 q1 b1 e1 gnd npn13G2 Nx=1
xre1 e1 tail gnd rsil w=5u l=0.5u ; ballast
xrb2 ibias b2 gnd rppd w=2u l=1.4u
xqp2 q2 b2 e2 gnd npn13G2 Nx=1
xre2 e2 tail gnd rsil w=5u l=0.5u
xrb3 ibias b3 gnd rppd w=2u l=1.4u
xqp3 q3 b3 e3 gnd npn13G2 Nx=1
xre3 e3 tail gnd rsil w=5u l=0.5u
xrb4 ibias b4 gnd rppd w=2u l=1.4u
xqp4 q4 b4 e4 gnd npn13G2 Nx=1
xre4 e4 tail gnd rsil w=5u l=0.5u
xrb5 ibias b5 gnd rppd w=2u l=1.4u
xqp5 q5 b5 e5 gnd npn13G2 Nx=1
xre5 e5 tail gnd rsil w=5u l=0.5u
xrb6 ibias b6 gnd rppd w=2u l=1.4u
xqp6 q6 b6 e6 gnd npn13G2 Nx=1
xre6 e6 tail gnd rsil w=5u l=0.5u
xrb7 ibias b7 gnd rppd w=2u l=1.4u
xqp7 q7 b7 e7 gnd npn13G2 Nx=1
xre7 e7 tail gnd rsil w=5u l=0.5u
xrb8 ibias b8 gnd rppd w=2u l=1.4u
xqp8 q8 b8 e8 gnd npn13G2 Nx=1
xre8 e8 tail gnd rsil w=5u l=0.5u

* tail degeneration, 13 mA
xrt tail gnd gnd rsil w=10u l=19.8u

* cascode devices
xqc1 out ncb q1 gnd npn13G2 Nx=1
xqc2 out ncb q2 gnd npn13G2 Nx=1
xqc3 out ncb q3 gnd npn13G2 Nx=1
xqc4 out ncb q4 gnd npn13G2 Nx=1
xqc5 out ncb q5 gnd npn13G2 Nx=1
xqc6 out ncb q6 gnd npn13G2 Nx=1
xqc7 out ncb q7 gnd npn13G2 Nx=1
xqc8 out ncb q8 gnd npn13G2 Nx=1

* cascode base at 0.78 of vcc
xrca vcc ncb gnd rppd w=2u l=16.9u
xrcb ncb gnd gnd rppd w=2u l=59.9u
xccb ncb gnd cap_cmim w=26u l=26u
cwout out gnd 50f ; route to the comparator

.ends replica
