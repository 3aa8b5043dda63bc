.subckt input_pairs SUMP SUMN FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN NCS PCS TAILN TAILP VDDA VSSA

* N PAIR
* 55 uA a side at gm/ID 6 (0.8 uA/um at l=6u), W*L 408 um2 for flicker noise and offset.
XMNP FOLDTOPP SUMP NCS VSSA sg13_hv_nmos w=68u l=6u ng=4
XMNN FOLDTOPN SUMN NCS VSSA sg13_hv_nmos w=68u l=6u ng=4

* P PAIR
* Own n-well with the bulk on its common source, so the pair keeps its headroom near VDDA.
* 140u/2.85u puts gm_p 8 to 13 % above gm_n, which balances the n pair's steeper gm rise with current
* (2.2 times at 4 Ib against 2.05) and holds the unity-gain spread under 25 %.
XMPP FOLDBOTP SUMP PCS PCS sg13_hv_pmos w=140u l=2.85u ng=4
XMPN FOLDBOTN SUMN PCS PCS sg13_hv_pmos w=140u l=2.85u ng=4

* TAILS
* Eleven bias units each, 110 uA with about 0.17 V of compliance.
XMTN NCS TAILN VSSA VSSA sg13_hv_nmos w=110u l=2u ng=11
XMTP PCS TAILP VDDA VDDA sg13_hv_pmos w=330u l=2u ng=11

* WIRE LOADS
.ends input_pairs
