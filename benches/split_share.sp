* hodmix split, RF current share: switch current against MT and AT drain current in the running mixer

* The share is read from device currents, which the extracted core does not
* name, so this bench runs the core's schematic blocks.
.include benches/twotone_schematic.spice
.save @m.xquad.xsw_pp.msky130_fd_pr__pfet_01v8[id] @m.xquad.xsw_pn.msky130_fd_pr__pfet_01v8[id]
.save @m.xgm.xmt_p.msky130_fd_pr__nfet_01v8[id] @m.xgm.xat_p.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 2p 400n 199n
linearize @m.xquad.xsw_pp.msky130_fd_pr__pfet_01v8[id] @m.xquad.xsw_pn.msky130_fd_pr__pfet_01v8[id] @m.xgm.xmt_p.msky130_fd_pr__nfet_01v8[id] @m.xgm.xat_p.msky130_fd_pr__nfet_01v8[id]
let first = 50500
let last = length(time) - 2
let moment = time[first,last]
let switch = @m.xquad.xsw_pp.msky130_fd_pr__pfet_01v8[id][first,last] + @m.xquad.xsw_pn.msky130_fd_pr__pfet_01v8[id][first,last]
let stage = @m.xgm.xmt_p.msky130_fd_pr__nfet_01v8[id][first,last] + @m.xgm.xat_p.msky130_fd_pr__nfet_01v8[id][first,last]
let switch_rf = 2 * sqrt(mean(switch * cos(2 * pi * 2.46e9 * moment))^2 + mean(switch * sin(2 * pi * 2.46e9 * moment))^2)
let stage_rf = 2 * sqrt(mean(stage * cos(2 * pi * 2.46e9 * moment))^2 + mean(stage * sin(2 * pi * 2.46e9 * moment))^2)
let share_pct = 100 * switch_rf / stage_rf
echo "rf_share_pct = $&share_pct"
.endc
.end
