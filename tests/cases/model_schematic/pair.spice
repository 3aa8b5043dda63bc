.subckt pair SUMP SUMN FOLDTOPP FOLDTOPN NCS TAILN VDDA VSSA
XMNP FOLDTOPP SUMP NCS VSSA sg13_hv_nmos w=20u l=2u ng=2
XMNN FOLDTOPN SUMN NCS VSSA sg13_hv_nmos w=20u l=2u ng=2
XMT NCS TAILN VSSA VSSA sg13_hv_nmos w=10u l=2u
XRP VDDA FOLDTOPP VSSA rppd w=2u l=100u
XRN VDDA FOLDTOPN VSSA rppd w=2u l=100u
.ends pair
