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

* SOURCE COMMON MODE
* A resistor from INP to OUTP moves OUTP with the source, so the input-referred offset rises by
* about 2 mV from source common mode 0 to VDDA.
XRCMP INP OUTP VSSA rppd w=0.5u l=808u b=0

* CURRENT SWITCHES AND TAILS
* Tails on through their resistors. Each switch is held off by an inverter on INP and turns on near
* its rail, the n switch at source common mode 0 and the p switch at VDDA, so that the search sees
* the intended state at every source common mode. The devices have the macro's sizes, which the
* bench's replicas copy.
XSWITCH NCS PCS VREFN VREFP INP VDDA VSSA standin_switch
XPAIRS NCS PCS TAILN TAILP VDDA VSSA standin_tails

* PIN LOADS
XRINP INP VSSA VSSA rppd w=0.5u l=192u b=0
XRINN INN VSSA VSSA rppd w=0.5u l=192u b=0
XRIREF IREF VSSA VSSA rppd w=0.5u l=192u b=0

.ends mintrel

.subckt standin_switch NCS PCS VREFN VREFP INP VDDA VSSA
XMPD1 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPD2 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPD3 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPD4 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMPD5 NSWITCH NSWITCH VDDA VDDA sg13_hv_pmos w=30u l=1u
XMSN NSWITCH VREFN NCS VSSA sg13_hv_nmos w=165u l=0.5u ng=11
* Small, it only has to beat 100 kOhm
XMINVN VREFN INP VSSA VSSA sg13_hv_nmos w=2u l=1u
XRVREFN VDDA VREFN VSSA rppd w=0.5u l=192u b=0
XMND1 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMND2 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMND3 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMND4 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMND5 PSWITCH PSWITCH VSSA VSSA sg13_hv_nmos w=8u l=1u
XMSP PSWITCH VREFP PCS PCS sg13_hv_pmos w=396u l=0.5u ng=11
* Twice the n width for the weaker PMOS
XMINVP VREFP INP VDDA VDDA sg13_hv_pmos w=4u l=1u
XRVREFP VREFP VSSA VSSA rppd w=0.5u l=192u b=0
.ends standin_switch

.subckt standin_tails NCS PCS TAILN TAILP VDDA VSSA
XMTN NCS TAILN VSSA VSSA sg13_hv_nmos w=110u l=2u ng=11
XMTP PCS TAILP VDDA VDDA sg13_hv_pmos w=330u l=2u ng=11
XRNCS VDDA NCS VSSA rppd w=0.5u l=192u b=0
XRPCS PCS VSSA VSSA rppd w=0.5u l=192u b=0
XRTAILN VDDA TAILN VSSA rppd w=0.5u l=192u b=0
* TAILN near 1 V, so a switch carries at most a few hundred uA
XRTAILNLOW TAILN VSSA VSSA rppd w=0.5u l=83.5u b=0
XRTAILP TAILP VSSA VSSA rppd w=0.5u l=192u b=0
* TAILP near VDDA - 1 V, as on the n side
XRTAILPHIGH VDDA TAILP VSSA rppd w=0.5u l=83.5u b=0
.ends standin_tails
