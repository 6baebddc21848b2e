* hodmix: 2.4 GHz MGTR folded down-conversion mixer

.subckt hodmix vdd vss rfp rfn lop lon ifp ifn ibias shift2 shift1 shift0 aux_en
xcore vdd vss rfp rfn lo_p lo_n ifp ifn vbm vba vbp vbc vbl vbl hodmix_core
xload ifp ifn vbn vss hodmix_load
xbias vdd vss ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
xlobuf vdd vss lop lon lo_p lo_n hodmix_lobuf
.ends hodmix
