.subckt input_pairs SUMP SUMN FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN NCS PCS TAILN TAILP VDDA VSSA

* N PAIR
* 55 uA a side at gm/ID 6 (0.8 uA/um at l=6u), W*L 408 um2 for flicker noise and offset.
XMNP FOLDTOPP SUMP NCS VSSA sg13_hv_nmos w=68u l=6u ng=4
XMNN FOLDTOPN SUMN NCS VSSA sg13_hv_nmos w=68u l=6u ng=4

* P PAIR
* Own n-well with the bulk on its common source, so the pair keeps its headroom near VDDA.
XMPP FOLDBOTP SUMP PCS PCS sg13_hv_pmos w=130u l=3u ng=4
XMPN FOLDBOTN SUMN PCS PCS sg13_hv_pmos w=130u l=3u ng=4

* TAILS
* Eleven bias units each, 110 uA with about 0.17 V of compliance.
XMTN NCS TAILN VSSA VSSA sg13_hv_nmos w=110u l=2u ng=11
XMTP PCS TAILP VDDA VDDA sg13_hv_pmos w=330u l=2u ng=11

* WIRE LOADS
.ends input_pairs
