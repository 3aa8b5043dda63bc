.subckt output_stage FIRSTP FIRSTN OUTP OUTN VPL TAILN VDDA VSSA

* FOLLOWERS
* 50 uA near weak inversion, so the first-stage outputs sit one follower VGS above the driver gate
* and the top stack keeps its headroom at 3.0 V.
XMFP VDDA FIRSTP FOLP VSSA sg13_hv_nmos w=80u l=0.5u ng=16
XMFN VDDA FIRSTN FOLN VSSA sg13_hv_nmos w=80u l=0.5u ng=16
XMFSP FOLP TAILN VSSA VSSA sg13_hv_nmos w=50u l=2u ng=5
XMFSN FOLN TAILN VSSA VSSA sg13_hv_nmos w=50u l=2u ng=5

* DRIVERS
* 400 uA at gm/ID near 10 (4 mS), eight fingers to match the replica in cmfb.
XMDP OUTP FOLP VSSA VSSA sg13_hv_nmos w=100u l=0.5u ng=8
XMDN OUTN FOLN VSSA VSSA sg13_hv_nmos w=100u l=0.5u ng=8

* LOADS
* Set by loop 2 from 125 to 700 uA, so the drivers keep 400 uA while the network takes or returns its current.
XRLP VDDA SLP VSSA rppd w=4u l=11.5u
XRLN VDDA SLN VSSA rppd w=4u l=11.5u
XMLP OUTP VPL SLP VDDA sg13_hv_pmos w=200u l=0.5u ng=20
XMLN OUTN VPL SLN VDDA sg13_hv_pmos w=200u l=0.5u ng=20

* MILLER COMPENSATION
* 2 pF with a 450 Ohm nulling resistor near (1 + CL/Cc) / gm2.
XCCP OUTP ZP cap_cmim w=36.5u l=36.5u
XCCN OUTN ZN cap_cmim w=36.5u l=36.5u
XRZP ZP FIRSTP VSSA rppd w=4u l=6.9u
XRZN ZN FIRSTN VSSA rppd w=4u l=6.9u

* WIRE LOADS
XC1 FOLP VSSA cparasitic c=20f
XC2 FOLN VSSA cparasitic c=20f
XC3 OUTP VSSA cparasitic c=100f
XC4 OUTN VSSA cparasitic c=100f
.ends output_stage
