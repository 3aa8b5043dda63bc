* a drawn pair as extraction leaves it: fingers apart, one finger's drain and source swapped,
* a dummy, resistors in segments and wiring capacitors
.subckt pair SUMP SUMN FOLDTOPP FOLDTOPN NCS TAILN VDDA VSSA
X0 FOLDTOPP SUMP NCS VSSA sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=10u l=2u pre_layout=0
X1 NCS SUMP FOLDTOPP VSSA sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=10u l=2u pre_layout=0
X2 FOLDTOPN SUMN NCS VSSA sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=10u l=2u pre_layout=0
X3 FOLDTOPN SUMN NCS VSSA sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=10u l=2u pre_layout=0
X4 VSSA VSSA VSSA VSSA sg13_hv_nmos ad=1p pd=10u as=0 ps=0 w=10u l=2u pre_layout=0
X5 NCS TAILN VSSA VSSA sg13_hv_nmos ad=1p pd=10u as=1p ps=10u w=10u l=2u pre_layout=0
X6 VDDA net_1_2 VSSA rppd l=50u w=2u
X7 net_1_2 FOLDTOPP VSSA rppd l=50u w=2u
X8 net_3_4 VDDA VSSA rppd l=60u w=2u
X9 FOLDTOPN net_3_4 VSSA rppd l=40u w=2u
X10 VSSA VSSA VSSA rppd l=20u w=2u
Cw0 FOLDTOPP VSSA 1.2e-15
Cw1 net_1_2 VSSA 0.4e-15
.ends pair
