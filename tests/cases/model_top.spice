.subckt mintrel INP INN OUTP OUTN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA
xpairs SUMP SUMN FOLDTOPP FOLDTOPN NCS TAILN VDDA VSSA pair
.ends mintrel
