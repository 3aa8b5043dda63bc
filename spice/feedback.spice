.subckt feedback INP INN SUMP SUMN OUTP OUTN VSSA

* INPUT RESISTORS
* 1 kOhm units of w=4u, so their flicker from the network's DC current stays small.
XRIP1 INP RIP VSSA rppd w=4u l=15.4u
XRIP2 RIP SUMP VSSA rppd w=4u l=15.4u
XRIN1 INN RIN VSSA rppd w=4u l=15.4u
XRIN2 RIN SUMN VSSA rppd w=4u l=15.4u

* FEEDBACK RESISTORS
XRFP1 SUMP RFP1 VSSA rppd w=4u l=15.4u
XRFP2 RFP1 RFP2 VSSA rppd w=4u l=15.4u
XRFP3 RFP2 RFP3 VSSA rppd w=4u l=15.4u
XRFP4 RFP3 OUTN VSSA rppd w=4u l=15.4u
XRFN1 SUMN RFN1 VSSA rppd w=4u l=15.4u
XRFN2 RFN1 RFN2 VSSA rppd w=4u l=15.4u
XRFN3 RFN2 RFN3 VSSA rppd w=4u l=15.4u
XRFN4 RFN3 OUTP VSSA rppd w=4u l=15.4u

* FEEDBACK CAPACITORS
* Rf Cf = Rin Csum for about 2.4 pF of gate at each summing node.
XCFP OUTN SUMP cap_cmim w=28.3u l=28.3u
XCFN OUTP SUMN cap_cmim w=28.3u l=28.3u

* WIRE LOADS
XC1 SUMP VSSA cparasitic c=50f
XC2 SUMN VSSA cparasitic c=50f
.ends feedback
