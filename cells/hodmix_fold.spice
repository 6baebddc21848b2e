* hodmix_fold: cascoded PMOS fold current sources

.subckt hodmix_fold vdd fold_p fold_n vbp vbc src_p src_n

* sources, long channel for matching and output resistance
* 1.85 mA at 5.8 uA/um, gm/Id near 6, so V_SD(sat) stays near 0.3 V at ss
xsrc_p src_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=32
+ ad=46.4 as=49.3 pd=329.28 ps=349.86
xsrc_n src_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=32
+ ad=46.4 as=49.3 pd=329.28 ps=349.86

* cascodes, short: their drain is all the fold node sees
* 140 um keeps V_dsat at 0.33 V at ff_hot, for the margin row at the
* crossover jump (100 um left 0.37 V)
xcas_p fold_p vbc src_p vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=14
+ ad=20.3 as=23.2 pd=144.06 ps=164.64
xcas_n fold_n vbc src_n vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=14
+ ad=20.3 as=23.2 pd=144.06 ps=164.64

.ends hodmix_fold
