* hodmix_core: transconductor, fold sources and quad

.subckt hodmix_core vdd vss rfp rfn lo_p lo_n ifp ifn vbm vba vbp vbc vblp vbln
xgm rfp rfn fold_p fold_n vbm vba vss hodmix_gm
* fold source drains and switch gates named here, so a bench probes them
* alike on the schematic and the extraction
xfold vdd fold_p fold_n vbp vbc src_p src_n hodmix_fold
xquad vdd vss fold_p fold_n lo_p lo_n ifp ifn vblp vbln gate_p gate_n hodmix_quad
.ends hodmix_core
