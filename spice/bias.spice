.subckt bias IREF TAILN TAILP VTOP VCP VCN VREFN VREFP VDDA VSSA

* REFERENCE DIODE
* Unit NMOS w=10u l=2u at 10 uA: gm/ID near 9, 1 uA/um, VGS 0.78 V at tt.
XMREF NREF IREF VSSA VSSA sg13_hv_nmos w=10u l=2u
XMREFC IREF VBCN NREF VSSA sg13_hv_nmos w=10u l=2u
* The cascode gate sits a unit VGS over 0.65 V, so the reference diode works at VDS near 0.6 V like the tails.
XMBC VBCN VBCN NBC VSSA sg13_hv_nmos w=10u l=2u
XRBC NBC VSSA VSSA rppd w=1u l=250u
XPBC VBCN TAILP VDDA VDDA sg13_hv_pmos w=30u l=2u

* TAILN filter
* The pin carries the bench's source noise, so we filter it before the tails and mirrors (100 ns).
XRF IREF TAILN VSSA rppd w=1u l=190u
XCF TAILN VSSA cap_cmim w=36u l=36u

* PMOS UNIT LINE
* Unit PMOS w=30u l=2u at 10 uA: gm/ID near 8, VSG about 0.95 V.
* XN1 works at a VDS near VDDA - 0.9 V against the reference diode's 0.6 V, which ran the whole PMOS
* line 9 to 12 % high at full width, so it is drawn at 0.92 of a unit.
XN1 TAILP TAILN VSSA VSSA sg13_hv_nmos w=9.2u l=2u
XPD TAILP TAILP VDDA VDDA sg13_hv_pmos w=30u l=2u

* TOP SOURCE GATE
* 0.55 V of degeneration at 10 uA, the top sources carry 11.5 times this at 1/11.5 of the resistance.
XRTOP VDDA STOP VSSA rppd w=1u l=210u
XPTOP VTOP VTOP STOP VDDA sg13_hv_pmos w=20u l=1u
XN2 VTOP TAILN VSSA VSSA sg13_hv_nmos w=10u l=2u

* PMOS CASCODE GATE
* Replica of the top stack at 10 uA. XPCT is the top source unit at 1/7.7 of its W/L, so its
* VSD settles near the top sources' saturation voltage plus 0.15 V and the real top sources keep that
* margin at every corner. A fixed 1.15 V below VDDA left them in triode at 3.0 V.
XRCP VDDA SCP VSSA rppd w=1u l=210u
XPCT NCT VCP SCP VDDA sg13_hv_pmos w=2.6u l=1u
XPCP VCP VCP NCT VDDA sg13_hv_pmos w=33.4u l=0.5u
XN3 VCP TAILN VSSA VSSA sg13_hv_nmos w=10u l=2u

* NMOS CASCODE GATE
* VCN is a cascode unit over FOLDCOPY, the level the folding nodes should take. FOLDCOPY is about half
* of a copy of loop 1's replica level plus XP3's current through the two halves in parallel, so the
* folding nodes follow the first-stage outputs for the cascodes above and rise with the rppd corner
* for the degenerated sinks and tracking outputs below. One rppd drop at a fixed current moved VCN by
* 0.23 V from bcs to wcs, and the cascodes left saturation at fast devices, wcs and 105 C.
* 8 uA, 6.7 uA of it into the copy
XP2 FIRSTCOPY TAILP VDDA VDDA sg13_hv_pmos w=24u l=2u
* Follower and driver of the replica at its current densities, 0.63 and 3.8 uA/um
XNRF FIRSTCOPY FIRSTCOPY DRIVECOPY VSSA sg13_hv_nmos w=10.7u l=0.5u ng=2
XNRD DRIVECOPY DRIVECOPY VSSA VSSA sg13_hv_nmos w=1.75u l=0.5u
* Halves of about 300 kOhm, 150 kOhm in parallel, so XP3 adds about 0.4 V that follows the rppd corner.
* The split was set at ff_3v0_105c, where the cascodes and the bottom tracking outputs both keep about 120 mV.
XRCN1 FIRSTCOPY FOLDCOPY VSSA rppd w=1u l=1130u
XRCN2 FOLDCOPY VSSA VSSA rppd w=1u l=1180u
* Cascode unit at 1 uA/um, near the cascodes' 1.1 to 2 uA/um
XP3 VCN TAILP VDDA VDDA sg13_hv_pmos w=8u l=2u
XNCN VCN VCN FOLDCOPY VSSA sg13_hv_nmos w=2.7u l=0.5u

* N SWITCH REFERENCE
* A switch unit diode at 8 uA over 0.22 V of rppd, so the switch takes the tail current while the tail
* still has 50 mV above its saturation voltage. A replica tail unit fed near its own current was tried
* first and left the node to run to VDDA under mismatch (see the design notes).
XP4 VREFN TAILP VDDA VDDA sg13_hv_pmos w=24u l=2u
XNSR VREFN VREFN NTR VSSA sg13_hv_nmos w=15u l=0.5u
XRNTR NTR VSSA VSSA rppd w=1u l=104u

* P SWITCH REFERENCE
XN4 VREFP TAILN VSSA VSSA sg13_hv_nmos w=8u l=2u
XPSR VREFP VREFP PTR PTR sg13_hv_pmos w=36u l=0.5u
XRPTR VDDA PTR VSSA rppd w=1u l=104u

* WIRE LOADS
XC1 TAILN VSSA cparasitic c=50f
XC2 TAILP VSSA cparasitic c=50f
XC3 VTOP VSSA cparasitic c=30f
.ends bias
