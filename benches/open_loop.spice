* SUPPLY AND REFERENCE
VDD VDDA 0 {vdd}
IREF VDDA IREF 10u
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
.param cmlevel=0
VCMS CM 0 {cmlevel}
VSP SP CM dc 0 ac 0
VSN SN CM dc 0 ac 0 180
RSP SP INP 50
RSN SN INN 50

* LOADS
XLP OUTP 0 cap_cmim w=36.5u l=36.5u
XLN OUTN 0 cap_cmim w=36.5u l=36.5u

* TRIM CODE ZERO
VT5 TRIM5 0 0
VT4 TRIM4 0 0
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0

* MACRO WITH ITS LOOPS OPEN FOR INJECTION
* The blocks are wired as in the top subcircuit, with a zero-volt source and a current source at each break.
XBIAS IREF TAILN TAILP VTOP VCP VCN VREFN VREFP VDDA 0 bias
XPAIRS SUMPA SUMNA FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN NCS PCS TAILN TAILP VDDA 0 input_pairs
XSWITCH NCS PCS VREFN VREFP TRACKTOP TRACKBOT TAILN TAILP VDDA 0 current_switch
XFOLD FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN FIRSTP FIRSTN VTOP VCP VCN CMCTLA TRACKTOP TRACKBOT TAILN TAILP VDDA 0 folded_cascode
XOUT FIRSTP FIRSTN OUTP OUTN VPLA TAILN VDDA 0 output_stage
XCMFB FIRSTP FIRSTN OUTP OUTN CMCTL VPL TAILN TAILP VDDA 0 cmfb
XDAC FOLDTOPP FOLDTOPN TAILN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA 0 trim_dac
XFEEDBACK INP INN SUMPF SUMNF OUTP OUTN 0 feedback

* SENSE REPLICAS
* Switches and tails at the sizes of XMSN and XMSP in current_switch and XMTN and XMTP in input_pairs
XSENSE_SWITCH_MSN xswitch.nswitch vrefn ncs 0 sense_nmos w=165u l=0.5u ng=11
XSENSE_SWITCH_MSP xswitch.pswitch vrefp pcs pcs sense_pmos w=396u l=0.5u ng=11
XSENSE_PAIRS_MTN ncs tailn 0 0 sense_nmos w=110u l=2u ng=11
XSENSE_PAIRS_MTP pcs tailp vdda vdda sense_pmos w=330u l=2u ng=11
* Input pairs at the sizes of XMNP, XMNN, XMPP and XMPN in input_pairs
XSENSE_PAIRS_MNP foldtopp sumpa ncs 0 sense_nmos w=68u l=6u ng=4
XSENSE_PAIRS_MNN foldtopn sumna ncs 0 sense_nmos w=68u l=6u ng=4
XSENSE_PAIRS_MPP foldbotp sumpa pcs pcs sense_pmos w=140u l=2.85u ng=4
XSENSE_PAIRS_MPN foldbotn sumna pcs pcs sense_pmos w=140u l=2.85u ng=4

* DIFFERENTIAL BREAK AT THE SUMMING NODES
VIP SUMPA SUMPF dc 0 ac 0
VIN SUMNA SUMNF dc 0 ac 0 180
IIP 0 SUMPF dc 0 ac 0
IIN 0 SUMNF dc 0 ac 0 180

* LOOP 1 BREAK AT THE DETECTOR OUTPUT
VL1 CMCTLA CMCTL dc 0 ac 0
IL1 0 CMCTL dc 0 ac 0

* LOOP 2 BREAK AT THE ERROR AMPLIFIER OUTPUT
VL2 VPLA VPL dc 0 ac 0
IL2 0 VPL dc 0 ac 0

* STARTING GUESS
* Newton from zero loses its way in the two CMFB loops at some source common modes and ends in
* the transient operating point, which fails the bench. These are the design levels of the bias,
* cascode, summing and first-stage lines.
.nodeset v(tailn)=0.8 v(tailp)={vdd-0.87} v(vrefn)=0.96 v(vrefp)={vdd-0.89}
.nodeset v(vtop)={vdd-1.64} v(vcp)={vdd-1.99} v(vcn)=2.22
.nodeset v(foldtopp)={vdd-0.94} v(foldtopn)={vdd-0.94} v(foldbotp)=1.23 v(foldbotn)=1.23
.nodeset v(cmctl)=1.66 v(cmctla)=1.66 v(vpl)={vdd-1.3} v(vpla)={vdd-1.3}
.nodeset v(sumpa)={(2*cmlevel+vdd/2)/3} v(sumna)={(2*cmlevel+vdd/2)/3} v(sumpf)={(2*cmlevel+vdd/2)/3} v(sumnf)={(2*cmlevel+vdd/2)/3}
.nodeset v(firstp)={vdd/2} v(firstn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.options method=gear reltol=1e-4 itl1=1000

* SAVED VECTORS
* Only what the figures and the state checks read, so that the plots stay small.
.save v(vdda) v(cm) v(outp) v(outn) v(sumpa) v(sumna) v(sumpf) v(sumnf)
.save v(cmctla) v(cmctl) v(vpla) v(vpl) i(vip) i(vin) i(vl1) i(vl2)
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[gm] @n.xsense_switch_msp.xm.nsg13_hv_pmos[gm]
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mnp.xm.nsg13_hv_nmos[gm] @n.xsense_pairs_mnn.xm.nsg13_hv_nmos[gm]
.save @n.xsense_pairs_mpp.xm.nsg13_hv_pmos[gm] @n.xsense_pairs_mpn.xm.nsg13_hv_pmos[gm]
