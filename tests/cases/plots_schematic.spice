* The cells of bench loop
* input_pairs
.subckt input_pairs SUMP SUMN
.ends
* bias
.subckt bias IREF
.ends
