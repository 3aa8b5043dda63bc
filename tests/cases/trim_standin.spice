.subckt mintrel INP INN OUTP OUTN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA

* OUTPUT DIVIDERS
* The shorter top resistor on OUTP sets an offset of about +2.4 mV input-referred.
XRTOPP VDDA OUTP VSSA rppd w=2u l=7.455u b=0
XRBOTP OUTP VSSA VSSA rppd w=2u l=7.5u b=0
XRTOPN VDDA OUTN VSSA rppd w=2u l=7.5u b=0
XRBOTN OUTN VSSA VSSA rppd w=2u l=7.5u b=0

* TRIM MAGNITUDE
* Each bit pulls the output that TRIM5 selects towards its own level, so it adds or takes
* a binary-weighted current around mid-supply.
XRBIT4 TRIM4 BIT4 VSSA rppd w=0.5u l=396.6u b=0
XRBIT3 TRIM3 BIT3 VSSA rppd w=0.5u l=793.3u b=0
XRBIT2 TRIM2 BIT2 VSSA rppd w=0.5u l=1586.5u b=0
XRBIT1 TRIM1 BIT1 VSSA rppd w=0.5u l=3173u b=0
XRBIT0 TRIM0 BIT0 VSSA rppd w=0.5u l=6346u b=0

* SIGN STEERING
XMP4 BIT4 TRIM5 OUTP VDDA sg13_hv_pmos w=20u l=0.45u
XMP3 BIT3 TRIM5 OUTP VDDA sg13_hv_pmos w=20u l=0.45u
XMP2 BIT2 TRIM5 OUTP VDDA sg13_hv_pmos w=20u l=0.45u
XMP1 BIT1 TRIM5 OUTP VDDA sg13_hv_pmos w=20u l=0.45u
XMP0 BIT0 TRIM5 OUTP VDDA sg13_hv_pmos w=20u l=0.45u
XMN4 BIT4 TRIM5 OUTN VSSA sg13_hv_nmos w=10u l=0.45u
XMN3 BIT3 TRIM5 OUTN VSSA sg13_hv_nmos w=10u l=0.45u
XMN2 BIT2 TRIM5 OUTN VSSA sg13_hv_nmos w=10u l=0.45u
XMN1 BIT1 TRIM5 OUTN VSSA sg13_hv_nmos w=10u l=0.45u
XMN0 BIT0 TRIM5 OUTN VSSA sg13_hv_nmos w=10u l=0.45u

* SIGN OFFSET
* With every bit low the steered resistors still pull one output down by 31 units.
* This resistor from TRIM5 to OUTN cancels that, so codes +0 and -0 meet.
XRSIGN TRIM5 OUTN VSSA rppd w=0.5u l=204.7u b=0

* CURRENT SWITCHES AND TAILS
* Tails on through their resistors and switches held off, so the search sees the intended state.
* The devices have the macro's sizes, which the bench's replicas copy.
XSWITCH NCS PCS VREFN VREFP VDDA VSSA standin_switch
XPAIRS NCS PCS TAILN TAILP VDDA VSSA standin_tails

* PIN LOADS
XRINP INP VSSA VSSA rppd w=0.5u l=192u b=0
XRINN INN VSSA VSSA rppd w=0.5u l=192u b=0
XRIREF IREF VSSA VSSA rppd w=0.5u l=192u b=0

.ends mintrel

.subckt standin_switch NCS PCS VREFN VREFP VDDA VSSA
XMSN NSWITCH VREFN NCS VSSA sg13_hv_nmos w=165u l=0.5u ng=11
XMSP PSWITCH VREFP PCS PCS sg13_hv_pmos w=396u l=0.5u ng=11
XRNSWITCH NSWITCH VSSA VSSA rppd w=0.5u l=192u b=0
XRPSWITCH PSWITCH VDDA VSSA rppd w=0.5u l=192u b=0
XRVREFN VREFN VSSA VSSA rppd w=0.5u l=192u b=0
XRVREFP VREFP VDDA VSSA rppd w=0.5u l=192u b=0
.ends standin_switch

.subckt standin_tails NCS PCS TAILN TAILP VDDA VSSA
XMTN NCS TAILN VSSA VSSA sg13_hv_nmos w=110u l=2u ng=11
XMTP PCS TAILP VDDA VDDA sg13_hv_pmos w=330u l=2u ng=11
XRNCS VDDA NCS VSSA rppd w=0.5u l=192u b=0
XRPCS PCS VSSA VSSA rppd w=0.5u l=192u b=0
XRTAILN VDDA TAILN VSSA rppd w=0.5u l=192u b=0
XRTAILP TAILP VSSA VSSA rppd w=0.5u l=192u b=0
.ends standin_tails
