.subckt folded_cascode FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN FIRSTP FIRSTN VTOP VCP VCN CMCTL TRACKTOP TRACKBOT TAILN TAILP VDDA VSSA

* TOP SOURCES
* 115 uA each (I0 + Ib/2), 11.5 times the bias diode with 0.9 V across 7.8 kOhm, 307 um2 each.
XRTP VDDA STP VSSA rppd w=3.2u l=96u
XRTN VDDA STN VSSA rppd w=3.2u l=96u
XMTP FOLDTOPP VTOP STP VDDA sg13_hv_pmos w=230u l=1u ng=10
XMTN FOLDTOPN VTOP STN VDDA sg13_hv_pmos w=230u l=1u ng=10

* TOP TRACKING
* Ten times the 22 uA leg of the NMOS 1:3 mirror, so 2 Ib joins each top node near VDDA.
XRTRD VDDA STRD VSSA rppd w=1u l=158u
XMTRD TRACKTOP TRACKTOP STRD VDDA sg13_hv_pmos w=24u l=0.5u ng=2
* Outputs are 10.34 diode widths, resistors of the same length. The outputs sit 0.65 V further from
* VDDA than the diode and lose 3.4 % to channel-length modulation, which loop 1 had to make up at the
* top rail with 50 mV of first-stage offset and 150 uA less in the drivers.
XRTRP VDDA STRP VSSA rppd w=10.34u l=158u
XRTRN VDDA STRN VSSA rppd w=10.34u l=158u
XMTRP FOLDTOPP TRACKTOP STRP VDDA sg13_hv_pmos w=248u l=0.5u ng=20
XMTRN FOLDTOPN TRACKTOP STRN VDDA sg13_hv_pmos w=248u l=0.5u ng=20

* PMOS CASCODES
* 60 uA at mid range, 115 uA at the rails, gm/ID near 11 at l=0.5u.
XMCPP FIRSTP VCP FOLDTOPP VDDA sg13_hv_pmos w=100u l=0.5u ng=10
XMCPN FIRSTN VCP FOLDTOPN VDDA sg13_hv_pmos w=100u l=0.5u ng=10

* NMOS CASCODES
XMCNP FIRSTP VCN FOLDBOTP VSSA sg13_hv_nmos w=30u l=0.5u ng=6
XMCNN FIRSTN VCN FOLDBOTN VSSA sg13_hv_nmos w=30u l=0.5u ng=6

* LOOP 1 FAST SINKS
* Loop 1 sets the whole 128 uA of each bottom sink, a quarter of it here, one to one with the
* detector's diode; these alone set loop 1's crossing.
XMCMP FOLDBOTP CMCTL SCMP VSSA sg13_hv_nmos w=18u l=1u ng=3
XMCMN FOLDBOTN CMCTL SCMN VSSA sg13_hv_nmos w=18u l=1u ng=3
XRCMP SCMP VSSA VSSA rppd w=2u l=77u
XRCMN SCMN VSSA VSSA rppd w=2u l=77u

* LOOP 1 SLOW SINKS
* Three times the fast sinks behind a 400 kHz low-pass, so loop 1 has four times the gain at DC for
* the same crossing. With the fast sinks alone, mismatch at the rails left the drivers between 234
* and 625 uA, and three times the fast sinks cut both CM margins to 22 deg.
XRCS CMCTL CMSLOW VSSA rppd w=1u l=385u
XCCS CMSLOW VSSA cap_cmim w=52u l=52u
XMCSP FOLDBOTP CMSLOW SCSP VSSA sg13_hv_nmos w=54u l=1u ng=9
XMCSN FOLDBOTN CMSLOW SCSN VSSA sg13_hv_nmos w=54u l=1u ng=9
XRCSP SCSP VSSA VSSA rppd w=6u l=77u
XRCSN SCSN VSSA VSSA rppd w=6u l=77u

* BOTTOM TRACKING
* Outputs are 10.4 diode widths for the same reason as on top, 4 % at the bottom rail.
XMTBD TRACKBOT TRACKBOT STBD VSSA sg13_hv_nmos w=5.6u l=0.5u
XRTBD STBD VSSA VSSA rppd w=1u l=158u
XMTBP FOLDBOTP TRACKBOT STBP VSSA sg13_hv_nmos w=58.2u l=0.5u ng=10
XMTBN FOLDBOTN TRACKBOT STBN VSSA sg13_hv_nmos w=58.2u l=0.5u ng=10
XRTBP STBP VSSA VSSA rppd w=10.4u l=158u
XRTBN STBN VSSA VSSA rppd w=10.4u l=158u

* TRACKING KEEP-ALIVE
* Equal 0.2 uA in both tracking diodes gives 2 uA a side on top and at the bottom, which cancel in the branches.
XMKT TRACKTOP TAILN VSSA VSSA sg13_hv_nmos w=1u l=10u
XMKB TRACKBOT TAILP VDDA VDDA sg13_hv_pmos w=3u l=10u

* WIRE LOADS
XC1 FOLDTOPP VSSA cparasitic c=30f
XC2 FOLDTOPN VSSA cparasitic c=30f
XC3 FOLDBOTP VSSA cparasitic c=30f
XC4 FOLDBOTN VSSA cparasitic c=30f
XC5 FIRSTP VSSA cparasitic c=30f
XC6 FIRSTN VSSA cparasitic c=30f
XC7 TRACKTOP VSSA cparasitic c=20f
XC8 TRACKBOT VSSA cparasitic c=20f
XC9 CMSLOW VSSA cparasitic c=20f
.ends folded_cascode
