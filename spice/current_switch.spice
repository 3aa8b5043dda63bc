.subckt current_switch NCS PCS VREFN VREFP TRACKTOP TRACKBOT TAILN TAILP VDDA VSSA

* N SWITCH
* Eleven units of the bias replica diode, weak inversion at 110 uA (gm/ID near 17).
XMSN NSWITCH VREFN NCS VSSA sg13_hv_nmos w=165u l=0.5u ng=11

* PMOS ONE TO THREE
* Units of Ib/5 (22 uA, gm/ID near 8): five in the diode, fifteen add 3 Ib to the p tail, one drives the bottom tracking.
XMPD1 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPD2 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPD3 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPD4 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPD5 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO1 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO2 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO3 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO4 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO5 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO6 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO7 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO8 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO9 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO10 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO11 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO12 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO13 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO14 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPO15 PCS NSWITCHLAG VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPT TRACKBOT NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u

* P SWITCH
XMSP PSWITCH VREFP PCS PCS sg13_hv_pmos w=396u l=0.5u ng=11

* NMOS ONE TO THREE
* Units of Ib/5 as on the p side: five in the diode, fifteen add 3 Ib to the n tail, one drives the top tracking.
XMND1 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMND2 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMND3 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMND4 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMND5 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO1 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO2 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO3 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO4 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO5 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO6 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO7 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO8 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO9 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO10 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO11 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO12 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO13 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO14 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNO15 NCS PSWITCHLAG VSSA VSSA sg13_hv_nmos w=8u l=1u
XMNT TRACKTOP PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u

* TAIL LAG
* Each tracking source follows one diode later than the tail it cancels, so the tail units get the
* same lag. Without it a common-mode rise in a transition reaches the first stage before its
* cancellation, and the outputs oscillated together at source common mode 2.2 to 2.6 V.
XRLP PSWITCH PSWITCHLAG VSSA rppd w=1u l=385u
* The p tail units' gate line would pick up the p tail node through 450 um of overlap, so it is
* held by 4 pF with 12.5 kOhm rather than by 100 kOhm alone.
XRLN NSWITCH NSWITCHLAG VSSA rppd w=1u l=48u
XCLN VDDA NSWITCHLAG cap_cmim w=52u l=52u

* CROSS LOCKOUT
* One mirror unit of each switch's current is drawn from the other switch's reference, which is fed
* with about 8 uA, so a switch carrying more than about 40 uA holds the other one off. Without it the
* loop through both 1:3 mirrors had a second stable state with both switches near 700 uA (ss_3v0_m40c).
XMLN VREFN PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMLP VREFP NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u

* KEEP-ALIVE
* 0.2 uA holds each mirror diode in weak inversion in the band where both switches are off, so its gate
* is never left to leakage; the resulting 0.6 uA in each tail is the same on both pairs.
XMKN PSWITCH TAILP VDDA VDDA sg13_hv_pmos w=3u l=10u
XMKP NSWITCH TAILN VSSA VSSA sg13_hv_nmos w=1u l=10u

* WIRE LOADS
.ends current_switch
