.subckt folded_cascode FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN FIRSTP FIRSTN VTOP VCP VCN CMCTL TRACKTOP TRACKBOT TAILN TAILP VDDA VSSA

* TOP SOURCES
* 115 uA each (I0 + Ib/2), 11.5 times the bias diode with 0.55 V across 4.75 kOhm, 292 um2 each.
* 0.9 V left the top sources and cascodes in triode at 3.0 V.
XRTP VDDA STP VSSA rppd w=4u l=73u
XRTN VDDA STN VSSA rppd w=4u l=73u
XMTP FOLDTOPP VTOP STP VDDA sg13_hv_pmos w=230u l=1u ng=10
XMTN FOLDTOPN VTOP STN VDDA sg13_hv_pmos w=230u l=1u ng=10

* TOP TRACKING
* Ten times the 22 uA leg of the NMOS 1:3 mirror, so 2 Ib joins each top node near VDDA, over 0.5 V
* of degeneration like the top sources.
XRTRD VDDA STRD VSSA rppd w=1u l=90u
XMTRD TRACKTOP TRACKTOP STRD VDDA sg13_hv_pmos w=24u l=0.5u ng=2
* Outputs are 10.34 diode widths, resistors of the same length. The outputs sit 0.65 V further from
* VDDA than the diode and lose 3.4 % to channel-length modulation, which loop 1 had to make up at the
* top rail with 50 mV of first-stage offset and 150 uA less in the drivers.
XRTRP VDDA STRP VSSA rppd w=10.34u l=90u
XRTRN VDDA STRN VSSA rppd w=10.34u l=90u
XMTRP FOLDTOPP TRACKTOP STRP VDDA sg13_hv_pmos w=248u l=0.5u ng=20
XMTRN FOLDTOPN TRACKTOP STRN VDDA sg13_hv_pmos w=248u l=0.5u ng=20

* PMOS CASCODES
* 60 uA at mid range, 115 uA at the rails, gm/ID near 14 at l=0.5u. The width keeps their saturation
* voltage near 0.16 V, which the 3.0 V stack needs.
XMCPP FIRSTP VCP FOLDTOPP VDDA sg13_hv_pmos w=200u l=0.5u ng=20
XMCPN FIRSTN VCP FOLDTOPN VDDA sg13_hv_pmos w=200u l=0.5u ng=20

* NMOS CASCODES
* Twice the first cut's width, so they keep 0.1 V over saturation at ss_3v0_105c with the first-stage
* outputs near 1.65 V.
XMCNP FIRSTP VCN FOLDBOTP VSSA sg13_hv_nmos w=60u l=0.5u ng=12
XMCNN FIRSTN VCN FOLDBOTN VSSA sg13_hv_nmos w=60u l=0.5u ng=12

* LOOP 1 FAST SINKS
* Loop 1 sets the whole 128 uA of each bottom sink, a quarter of it here, one to one with the
* detector's diode; these alone set loop 1's crossing.
XMCMP FOLDBOTP CMCTL SCMP VSSA sg13_hv_nmos w=18u l=1u ng=3
XMCMN FOLDBOTN CMCTL SCMN VSSA sg13_hv_nmos w=18u l=1u ng=3
XRCMP SCMP VSSA VSSA rppd w=2u l=170u
XRCMN SCMN VSSA VSSA rppd w=2u l=170u

* LOOP 1 SLOW SINKS
* Three times the fast sinks behind a 400 kHz low-pass, so loop 1 has four times the gain at DC for
* the same crossing. With the fast sinks alone, mismatch at the rails left the drivers between 234
* and 625 uA, and three times the fast sinks cut both CM margins to 22 deg.
XRCS CMCTL CMSLOW VSSA rppd w=1u l=385u
XCCS CMSLOW VSSA cap_cmim w=52u l=52u
XMCSP FOLDBOTP CMSLOW SCSP VSSA sg13_hv_nmos w=54u l=1u ng=9
XMCSN FOLDBOTN CMSLOW SCSN VSSA sg13_hv_nmos w=54u l=1u ng=9
XRCSP SCSP VSSA VSSA rppd w=6u l=170u
XRCSN SCSN VSSA VSSA rppd w=6u l=170u

* BOTTOM TRACKING
* Outputs are 10.4 diode widths for the same reason as on top, 4 % at the bottom rail.
XMTBD TRACKBOT TRACKBOT STBD VSSA sg13_hv_nmos w=11.2u l=1u ng=2
XRTBD STBD VSSA VSSA rppd w=1u l=130u
* Four times the area of the first cut at the same W/L, because their flicker noise set a third of the
* input noise at source common mode 0 and ss_3v0_105c.
XMTBP FOLDBOTP TRACKBOT STBP VSSA sg13_hv_nmos w=116.4u l=1u ng=20
XMTBN FOLDBOTN TRACKBOT STBN VSSA sg13_hv_nmos w=116.4u l=1u ng=20
XRTBP STBP VSSA VSSA rppd w=10.4u l=130u
XRTBN STBN VSSA VSSA rppd w=10.4u l=130u

* TRACKING KEEP-ALIVE
* Equal 0.2 uA in both tracking diodes gives 2 uA a side on top and at the bottom, which cancel in the branches.
XMKT TRACKTOP TAILN VSSA VSSA sg13_hv_nmos w=1u l=10u
XMKB TRACKBOT TAILP VDDA VDDA sg13_hv_pmos w=3u l=10u

* WIRE LOADS
.ends folded_cascode
