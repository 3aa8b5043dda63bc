.subckt cmfb FIRSTP FIRSTN OUTP OUTN CMCTL VPL TAILN TAILP VDDA VSSA

* DRIVER REPLICA
* One eighth of follower and driver; the driver's drain is the follower's gate, so its VDS lands near VDDA/2.
* The feed is five PMOS of 0.95 unit width, 47.5 uA, so each driver stands near 395 uA, inside the
* 300 to 500 uA that mismatch at the rails allows.
XPRF1 VREP TAILP VDDA VDDA sg13_hv_pmos w=28.5u l=2u
XPRF2 VREP TAILP VDDA VDDA sg13_hv_pmos w=28.5u l=2u
XPRF3 VREP TAILP VDDA VDDA sg13_hv_pmos w=28.5u l=2u
XPRF4 VREP TAILP VDDA VDDA sg13_hv_pmos w=28.5u l=2u
XPRF5 VREP TAILP VDDA VDDA sg13_hv_pmos w=28.5u l=2u
XMRF VDDA VREP RFOL VSSA sg13_hv_nmos w=10u l=0.5u ng=2
XMRFS RFOL TAILN VSSA VSSA sg13_hv_nmos w=6.25u l=2u
XMRD VREP RFOL VSSA VSSA sg13_hv_nmos w=12.5u l=0.5u
XCREP VREP VSSA cap_cmim w=18u l=18u

* LOOP 1 DETECTOR
* Two PMOS pairs at 30 uA; the replica-side drains feed the 1:1 sink control in folded_cascode.
XPT1 SA TAILP VDDA VDDA sg13_hv_pmos w=90u l=2u ng=3
XPT2 SB TAILP VDDA VDDA sg13_hv_pmos w=90u l=2u ng=3
XPA1 VSSA FIRSTP SA SA sg13_hv_pmos w=40u l=1u ng=2
XPA2 CMCTL VREP SA SA sg13_hv_pmos w=40u l=1u ng=2
XPB1 VSSA FIRSTN SB SB sg13_hv_pmos w=40u l=1u ng=2
XPB2 CMCTL VREP SB SB sg13_hv_pmos w=40u l=1u ng=2
XMCD CMCTL CMCTL SCD VSSA sg13_hv_nmos w=18u l=1u ng=3
XRCD SCD VSSA VSSA rppd w=2u l=170u

* LOOP 2 SENSE
XRSP OUTP SENSE VSSA rppd w=1u l=231u
XRSN OUTN SENSE VSSA rppd w=1u l=231u
* 1.35 pF across each 60 kOhm sense resistor puts a zero near 2 MHz, below loop 2's crossing.
XCSP OUTP SENSE cap_cmim w=30u l=30u
XCSN OUTN SENSE cap_cmim w=30u l=30u
XRH1 VDDA VHALF VSSA rppd w=1u l=578u
XRH2 VHALF VSSA VSSA rppd w=1u l=578u
XCH1 VDDA VHALF cap_cmim w=18u l=18u
XCH2 VHALF VSSA cap_cmim w=18u l=18u

* LOOP 2 AMPLIFIER
* The sense side is the mirror's diode, so a high output common mode raises VPL and lowers the loads.
* 66 uA of tail and no capacitor on VPL: a slow VPL pole put loop 2's crossing between its two poles
* and left both CM loops near 25 deg, so loop 2 now crosses near 20 MHz on the output pole.
XME1 DE1 SENSE SE VSSA sg13_hv_nmos w=60u l=1u ng=6
XME2 VPL VHALF SE VSSA sg13_hv_nmos w=60u l=1u ng=6
XMET SE TAILN VSSA VSSA sg13_hv_nmos w=60u l=2u ng=6
XPEL1 DE1 DE1 VDDA VDDA sg13_hv_pmos w=30u l=1u ng=3
XPEL2 VPL DE1 VDDA VDDA sg13_hv_pmos w=30u l=1u ng=3

* WIRE LOADS
XC1 CMCTL VSSA cparasitic c=20f
XC2 VPL VSSA cparasitic c=50f
XC3 SENSE VSSA cparasitic c=20f
.ends cmfb
