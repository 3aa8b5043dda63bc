* SUPPLY AND REFERENCE
* The ramps serve only the levels transient, every other analysis takes the dc values.
VDD VDDA 0 dc {vdd} pwl(0 0 10u {vdd})
* IREF comes after the supply ramp, because with IREF early the schematic's power-up stopped on
* a time step too small at IREF.
IREF VDDA IREF dc 10u pwl(0 0 11u 0 12u 10u)
RREF VDDA IREF 10meg
CREF VDDA IREF 1p

* SOURCE
* The levels transient powers up at source common mode 0 and then ramps it slowly to VDDA.
.param cmlevel=0 levels=0 levels_start=30u levels_ramp=50u
VCMS CM 0 dc {cmlevel} pwl(0 0 {levels_start} 0 {levels_start+levels_ramp} {vdd})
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
* Each bench sets these levels at every source common mode from its levels transient, because
* fixed tt levels left Newton lost at 3.6 V and at the cold corners. The defaults are the tt levels.
.param level_tailn=0.8 level_tailp={vdd-0.87} level_vrefn=0.96 level_vrefp={vdd-0.89}
.param level_vtop={vdd-1.64} level_vcp={vdd-1.99} level_vcn=2.22 level_foldtopp={vdd-0.94} level_foldbotp=1.23
.param level_cmctl=1.66 level_vpl={vdd-1.3} level_firstp=1.58 level_ncs=0.3 level_pcs={vdd-0.3}
.param level_tracktop={vdd-0.9} level_trackbot=0.9
* ngspice takes nodesets as initial values under uic, so they read zero while levels is 1 and the
* levels transient starts from zero.
.nodeset v(tailn)={(1-levels)*level_tailn} v(tailp)={(1-levels)*level_tailp} v(vrefn)={(1-levels)*level_vrefn} v(vrefp)={(1-levels)*level_vrefp}
.nodeset v(vtop)={(1-levels)*level_vtop} v(vcp)={(1-levels)*level_vcp} v(vcn)={(1-levels)*level_vcn}
.nodeset v(foldtopp)={(1-levels)*level_foldtopp} v(foldtopn)={(1-levels)*level_foldtopp} v(foldbotp)={(1-levels)*level_foldbotp} v(foldbotn)={(1-levels)*level_foldbotp}
.nodeset v(ncs)={(1-levels)*level_ncs} v(pcs)={(1-levels)*level_pcs} v(tracktop)={(1-levels)*level_tracktop} v(trackbot)={(1-levels)*level_trackbot}
.nodeset v(cmctl)={(1-levels)*level_cmctl} v(cmctla)={(1-levels)*level_cmctl} v(vpl)={(1-levels)*level_vpl} v(vpla)={(1-levels)*level_vpl}
.nodeset v(sumpa)={(1-levels)*((2*cmlevel+vdd/2)/3)} v(sumna)={(1-levels)*((2*cmlevel+vdd/2)/3)} v(sumpf)={(1-levels)*((2*cmlevel+vdd/2)/3)} v(sumnf)={(1-levels)*((2*cmlevel+vdd/2)/3)}
.nodeset v(firstp)={(1-levels)*level_firstp} v(firstn)={(1-levels)*level_firstp} v(outp)={(1-levels)*(vdd/2)} v(outn)={(1-levels)*(vdd/2)}
.options method=gear reltol=1e-4 itl1=1000

* SAVED VECTORS
* Only what the figures and the state checks read, so that the plots stay small.
.save v(vdda) v(cm) v(outp) v(outn) v(sumpa) v(sumna) v(sumpf) v(sumnf)
.save v(tailn) v(tailp) v(vrefn) v(vrefp) v(vtop) v(vcp) v(vcn) v(foldtopp) v(foldbotp) v(firstp)
.save v(ncs) v(pcs) v(tracktop) v(trackbot)
.save v(cmctla) v(cmctl) v(vpla) v(vpl) i(vip) i(vin) i(vl1) i(vl2)
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[gm] @n.xsense_switch_msp.xm.nsg13_hv_pmos[gm]
.save @n.xsense_switch_msn.xm.nsg13_hv_nmos[ids] @n.xsense_switch_msp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mtn.xm.nsg13_hv_nmos[ids] @n.xsense_pairs_mtp.xm.nsg13_hv_pmos[ids]
.save @n.xsense_pairs_mnp.xm.nsg13_hv_nmos[gm] @n.xsense_pairs_mnn.xm.nsg13_hv_nmos[gm]
.save @n.xsense_pairs_mpp.xm.nsg13_hv_pmos[gm] @n.xsense_pairs_mpn.xm.nsg13_hv_pmos[gm]
