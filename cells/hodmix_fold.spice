* hodmix_fold: cascoded PMOS fold current sources

.subckt hodmix_fold vdd fold_p fold_n vbp vbc src_p src_n

* sources, long channel for matching, 1.62 mA at 2.9 uA/um
* The low density keeps V_SD(sat) near 0.2 V at tt and 0.26 V at ss_hot,
* which the fold node needs for its crossover jump. Its capacitance sits
* behind the cascode.
xsrc_p src_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 nf=56
+ ad=81.2 as=84.1 pd=576.2 ps=596.8
xsrc_n src_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.5 nf=56
+ ad=81.2 as=84.1 pd=576.2 ps=596.8

* cascodes, short: their drain is all the fold node sees
* 140 um gave 0.8 dB less MGTR step for 0.01 V more margin at ss_cold.
xcas_p fold_p vbc src_p vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12
+ ad=17.4 as=20.3 pd=123.5 ps=144.1
xcas_n fold_n vbc src_n vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=12
+ ad=17.4 as=20.3 pd=123.5 ps=144.1

.ends hodmix_fold
