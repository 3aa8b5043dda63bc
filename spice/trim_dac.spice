.subckt trim_dac FOLDTOPP FOLDTOPN TAILN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA

* BIT DECODE
* The levels are static, so near-minimum inverters will do. The first inverter
* of each bit drives the dump switch and the second the select switch, and a
* trim pin loads one small gate only.
XINV5A SELP TRIM5 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV5B SELP TRIM5 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XINV5C SELN SELP VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV5D SELN SELP VDDA VDDA sg13_hv_pmos w=1u l=0.5u

XINV4A DUMP16 TRIM4 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV4B DUMP16 TRIM4 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XINV4C SEL16 DUMP16 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV4D SEL16 DUMP16 VDDA VDDA sg13_hv_pmos w=1u l=0.5u

XINV3A DUMP8 TRIM3 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV3B DUMP8 TRIM3 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XINV3C SEL8 DUMP8 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV3D SEL8 DUMP8 VDDA VDDA sg13_hv_pmos w=1u l=0.5u

XINV2A DUMP4 TRIM2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV2B DUMP4 TRIM2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XINV2C SEL4 DUMP4 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV2D SEL4 DUMP4 VDDA VDDA sg13_hv_pmos w=1u l=0.5u

XINV1A DUMP2 TRIM1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV1B DUMP2 TRIM1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XINV1C SEL2 DUMP2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV1D SEL2 DUMP2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u

XINV0A DUMP1 TRIM0 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV0B DUMP1 TRIM0 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XINV0C SEL1 DUMP1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u
XINV0D SEL1 DUMP1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u

* SIGN STEERING
* The on switch has its gate at VDDA and also cascodes the units. Its size is
* not critical at under 4 uA.
XSIGNP FOLDTOPP SELP SUM VSSA sg13_hv_nmos w=1u l=0.5u
XSIGNN FOLDTOPN SELN SUM VSSA sg13_hv_nmos w=1u l=0.5u

* GROUP SWITCHES
* A dumped group runs into VDDA, so every unit keeps its current and its
* drain stays near the folding node level.
XSEL16 SUM SEL16 GROUP16 VSSA sg13_hv_nmos w=1u l=0.5u
XDUMP16 VDDA DUMP16 GROUP16 VSSA sg13_hv_nmos w=1u l=0.5u
XSEL8 SUM SEL8 GROUP8 VSSA sg13_hv_nmos w=1u l=0.5u
XDUMP8 VDDA DUMP8 GROUP8 VSSA sg13_hv_nmos w=1u l=0.5u
XSEL4 SUM SEL4 GROUP4 VSSA sg13_hv_nmos w=1u l=0.5u
XDUMP4 VDDA DUMP4 GROUP4 VSSA sg13_hv_nmos w=1u l=0.5u
XSEL2 SUM SEL2 GROUP2 VSSA sg13_hv_nmos w=1u l=0.5u
XDUMP2 VDDA DUMP2 GROUP2 VSSA sg13_hv_nmos w=1u l=0.5u
XSEL1 SUM SEL1 GROUP1 VSSA sg13_hv_nmos w=1u l=0.5u
XDUMP1 VDDA DUMP1 GROUP1 VSSA sg13_hv_nmos w=1u l=0.5u

* UNIT ARRAY
* Units are 0.7u/12u against the 10u/2u bias diode, about 1/90 of its current
* (0.11 uA). The long channel holds the current within 1 % over 1.6 to 2.6 V
* of drain, and 8.4 um2 keeps the unit mismatch near 2 % while the array
* adds only about 0.7 pF to TAILN.
* Instance order is the row order. Group 16 takes every odd place, group 8
* every fourth and so on, so every group is centred on XU16.
XDUMMYL VSSA VSSA VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU01 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU02 GROUP8 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU03 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU04 GROUP4 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU05 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU06 GROUP8 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU07 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU08 GROUP2 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU09 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU10 GROUP8 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU11 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU12 GROUP4 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU13 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU14 GROUP8 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU15 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU16 GROUP1 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU17 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU18 GROUP8 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU19 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU20 GROUP4 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU21 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU22 GROUP8 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU23 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU24 GROUP2 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU25 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU26 GROUP8 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU27 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU28 GROUP4 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU29 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU30 GROUP8 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XU31 GROUP16 TAILN VSSA VSSA sg13_hv_nmos w=0.7u l=12u
XDUMMYR VSSA VSSA VSSA VSSA sg13_hv_nmos w=0.7u l=12u

* WIRE LOAD ESTIMATES

.ends trim_dac
