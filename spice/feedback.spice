.subckt feedback INP INN SUMP SUMN OUTP OUTN VSSA

* INPUT RESISTORS
* 1 kOhm units of 983 um2 (w=16u), so that the ratio of Rf to Rin matches to about 0.05 % a unit and
* the source common mode converts into little offset. The width keeps the width term 6 times below the sheet term.
XRIP1 INP RIP VSSA rppd w=16u l=61.4u
XRIP2 RIP SUMP VSSA rppd w=16u l=61.4u
XRIN1 INN RIN VSSA rppd w=16u l=61.4u
XRIN2 RIN SUMN VSSA rppd w=16u l=61.4u

* FEEDBACK RESISTORS
XRFP1 SUMP RFP1 VSSA rppd w=16u l=61.4u
XRFP2 RFP1 RFP2 VSSA rppd w=16u l=61.4u
XRFP3 RFP2 RFP3 VSSA rppd w=16u l=61.4u
XRFP4 RFP3 OUTN VSSA rppd w=16u l=61.4u
XRFN1 SUMN RFN1 VSSA rppd w=16u l=61.4u
XRFN2 RFN1 RFN2 VSSA rppd w=16u l=61.4u
XRFN3 RFN2 RFN3 VSSA rppd w=16u l=61.4u
XRFN4 RFN3 OUTP VSSA rppd w=16u l=61.4u

* FEEDBACK CAPACITORS
* Rf Cf = Rin Csum for about 2.4 pF of gate at each summing node.
XCFP OUTN SUMP cap_cmim w=28.3u l=28.3u
XCFN OUTP SUMN cap_cmim w=28.3u l=28.3u

* WIRE LOADS
XC1 SUMP VSSA cparasitic c=50f
XC2 SUMN VSSA cparasitic c=50f
.ends feedback
