* The cells of bench loop
* input_pairs, extracted by Magic
.subckt input_pairs SUMP SUMN
.ends
* trim_dac, extracted by Magic
.subckt trim_dac OUTP OUTN
.ends
* bias
.subckt bias IREF
.ends
