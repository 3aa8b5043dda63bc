.subckt mintrel INP INN OUTP OUTN IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA
xbias IREF TAILN TAILP VTOP VCP VCN VREFN VREFP VDDA VSSA bias
xpairs SUMP SUMN FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN NCS PCS TAILN TAILP VDDA VSSA input_pairs
xswitch NCS PCS VREFN VREFP TRACKTOP TRACKBOT TAILN TAILP VDDA VSSA current_switch
xfold FOLDTOPP FOLDTOPN FOLDBOTP FOLDBOTN FIRSTP FIRSTN VTOP VCP VCN CMCTL TRACKTOP TRACKBOT TAILN TAILP VDDA VSSA folded_cascode
xout FIRSTP FIRSTN OUTP OUTN VPL TAILN VDDA VSSA output_stage
xcmfb FIRSTP FIRSTN OUTP OUTN CMCTL VPL TAILN TAILP VDDA VSSA cmfb
xdac FOLDTOPP FOLDTOPN TAILN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSSA trim_dac
xfeedback INP INN SUMP SUMN OUTP OUTN VSSA feedback
.ends mintrel
