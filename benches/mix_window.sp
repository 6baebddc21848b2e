* hodmix mix_window: the mix figures in the bench's window and in one after 200 ns of settling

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

* the mix window (20 to 70 ns) and one at 200 to 250 ns
tran 5p 250n 19n
linearize v(ifp) v(ifn) v(vdd) i(vdd) v(xdut.xcore.fold_p) v(xdut.xcore.src_p) @m.xcopy.msky130_fd_pr__pfet_01v8[vdsat]
let diff_all = v(ifp) - v(ifn)
let vsd_all = v(xdut.xcore.src_p) - v(xdut.xcore.fold_p)
let vdsat_all = abs(@m.xcopy.msky130_fd_pr__pfet_01v8[vdsat])

let first = 200
let last = 10200
let moment = time[first,last]
let diff = diff_all[first,last]
let inphase = 2 * mean(diff * cos(2 * pi * 20e6 * moment))
let quadrature = 2 * mean(diff * sin(2 * pi * 20e6 * moment))
let cg_db_early = 20 * log10(sqrt(inphase^2 + quadrature^2) / 14.142m)
let power_mw_early = -1e3 * mean(i(vdd)[first,last]) * v(vdd)[first]
let cascode_margin_v_early = vecmin(vsd_all[first,last] - vdsat_all[first,last])
echo "cg_db_early = $&cg_db_early"
echo "power_mw_early = $&power_mw_early"
echo "cascode_margin_v_early = $&cascode_margin_v_early"

let first = 36200
let last = length(time) - 2
let moment = time[first,last]
let diff = diff_all[first,last]
let inphase = 2 * mean(diff * cos(2 * pi * 20e6 * moment))
let quadrature = 2 * mean(diff * sin(2 * pi * 20e6 * moment))
let cg_db_late = 20 * log10(sqrt(inphase^2 + quadrature^2) / 14.142m)
let power_mw_late = -1e3 * mean(i(vdd)[first,last]) * v(vdd)[first]
let cascode_margin_v_late = vecmin(vsd_all[first,last] - vdsat_all[first,last])
echo "cg_db_late = $&cg_db_late"
echo "power_mw_late = $&power_mw_late"
echo "cascode_margin_v_late = $&cascode_margin_v_late"
.endc
.end
