* hodmix mix: conversion gain and supply power, one tone at 2.46 GHz, -30 dBm

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=0 ac_rf=0 aux=1
.include benches/fixture.spice
.include cells/hodmix_core.spice
.include cells/hodmix.spice

xdut vdd 0 rfp rfn lop lon ifp ifn ibias shift2 shift1 shift0 aux_en hodmix

* fold cascode copy
* The extraction renumbers its devices, so the cascode's V_dsat comes from one
* finger of it as drawn, whose terminals follow the extracted nets through
* buffers. It carries no current of the mixer and loads none of its nets.
ecopy_gate copy_gate 0 xdut.vbc 0 1
ecopy_source copy_source 0 xdut.xcore.src_p 0 1
ecopy_drain copy_drain 0 xdut.xcore.fold_p 0 1
ecopy_well copy_well 0 vdd 0 1
xcopy copy_drain copy_gate copy_source copy_well sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=1.65 as=1.65 pd=10.33 ps=10.33

.options reltol=1e-4
.save v(ifp) v(ifn) v(vdd) i(vdd) v(xdut.xcore.fold_p) v(xdut.xcore.src_p)
.save @m.xcopy.msky130_fd_pr__pfet_01v8[vdsat]

.control
set num_threads=1

* 20 ns settling, then a 50 ns window holding one IF cycle
* vbc still moves for about 25 ns at tt when the window opens. A window at
* 200 ns moves gain, power and cascode margin by at most 0.013 dB, 2 uW and
* 0.7 mV at tt and ss_hot (make window), so the short run stays.
tran 5p 70n 19n
linearize v(ifp) v(ifn) v(vdd) i(vdd) v(xdut.xcore.fold_p) v(xdut.xcore.src_p) @m.xcopy.msky130_fd_pr__pfet_01v8[vdsat]
let first = 200
let last = length(time) - 2

let moment = time[first,last]
let diff = v(ifp)[first,last] - v(ifn)[first,last]
let inphase = 2 * mean(diff * cos(2 * pi * 20e6 * moment))
let quadrature = 2 * mean(diff * sin(2 * pi * 20e6 * moment))
let cg_db = 20 * log10(sqrt(inphase^2 + quadrature^2) / 14.142m)
let power_mw = -1e3 * mean(i(vdd)[first,last]) * v(vdd)[first]
echo "cg_db = $&cg_db"
echo "power_mw = $&power_mw"

* fold cascode's distance from its saturation edge, worst instant of the window,
* so the fold node's ripple at twice the LO counts
let cascode_vsd = v(xdut.xcore.src_p)[first,last] - v(xdut.xcore.fold_p)[first,last]
let cascode_vdsat = abs(@m.xcopy.msky130_fd_pr__pfet_01v8[vdsat][first,last])
let cascode_margin_v = vecmin(cascode_vsd - cascode_vdsat)
let fold_v = mean(v(xdut.xcore.fold_p)[first,last])
echo "cascode_margin_v = $&cascode_margin_v"
echo "fold_v = $&fold_v"

* IF common mode, mean over the window
let if_cm_v = mean(v(ifp)[first,last] + v(ifn)[first,last]) / 2
echo "if_cm_v = $&if_cm_v"
.endc
.end
