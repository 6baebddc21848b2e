Hodmix LO buffer testbench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/hodmix_lobuf.spice

.param vdd=1.8
.param lo_freq=2.44g
.param lo_edge=40p
.csparam lo_period={1/lo_freq}

* supplies and quad bias
vdd vdd 0 {vdd}
vbl bl 0 0.43
vsw_s sw_s 0 0.8
vsw_d sw_d 0 0.25
* The switch n-well has its own source at vdd, so i(vdd) is the buffer alone.
vnw nw 0 {vdd}

* LO, 50 ohm each side
vlop lop_src 0 pulse(0 {vdd} 0 {lo_edge} {lo_edge} {0.5/lo_freq-lo_edge} {1/lo_freq})
vlon lon_src 0 pulse({vdd} 0 0 {lo_edge} {lo_edge} {0.5/lo_freq-lo_edge} {1/lo_freq})
rlop lop_src lop 50
rlon lon_src lon 50

xbuf vdd 0 lop lon lo_p lo_n hodmix_lobuf

* quad gate network, lo_p side
* The MIM bottom plate (c1, metal3) is on lo_p, so its substrate
* capacitance loads the buffer and not the switch gate.
cw_lo_p lo_p 0 20f
xcc_p g_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsw_p1 sw_d g_p sw_s nw sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xsw_p2 sw_d g_p sw_s nw sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
cw_g_p g_p 0 10f
xrb_p g_p bl 0 sky130_fd_pr__res_high_po w=1.41 l=11.8

* quad gate network, lo_n side
cw_lo_n lo_n 0 20f
xcc_n g_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsw_n1 sw_d g_n sw_s nw sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xsw_n2 sw_d g_n sw_s nw sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
cw_g_n g_n 0 10f
xrb_n g_n bl 0 sky130_fd_pr__res_high_po w=1.41 l=11.8

.save v(vdd) i(vdd) v(bl) v(lop) v(lon) v(lo_p) v(lo_n) v(g_p) v(g_n)
.save v(xbuf.lop_g) v(xbuf.lon_g) v(xbuf.mid_p) v(xbuf.mid_n)

.control
set num_threads=1
set numdgt=6

* The window starts on a whole period after 20 ns, so no edge straddles it.
let periods = 10
let t0 = ceil(20n/lo_period)*lo_period
let t1 = t0 + periods*lo_period
let tstop = t1 + lo_period
let tstep = lo_period/400
tran $&tstep $&tstop

* A failed measure keeps what the name held, so each starts at a sentinel.
set measures = ( vsup i_avg t_lop_r t_lop_f t_lon_r t_lon_f t_p_r t_p_f t_p_r2 t_n_r t_n_f t_n_f2 t_x_r t_x_f v_x_r p10_r p90_r p90_f p10_f n10_r n90_r n90_f n10_f gp_max gp_min gn_max gn_min gp_peak gn_dip lp_max lp_min ln_max ln_min gp10_r gp90_r gp90_f gp10_f gn10_r gn90_r gn90_f gn10_f gp40_r gp60_r gp60_f gp40_f gn40_r gn60_r gn60_f gn40_f in_max in_min mid_max mid_min out_max out_min )
let sentinel = -999
foreach name $measures
  let $name = sentinel
end

meas tran vsup avg v(vdd) from=$&t0 to=$&t1
let vhalf = vsup/2
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* supply current
meas tran i_avg avg i(vdd) from=$&t0 to=$&t1

* mid-swing crossings
meas tran t_lop_r when v(lop)=$&vhalf rise=1 td=$&t0
meas tran t_lop_f when v(lop)=$&vhalf fall=1 td=$&t0
meas tran t_lon_r when v(lon)=$&vhalf rise=1 td=$&t0
meas tran t_lon_f when v(lon)=$&vhalf fall=1 td=$&t0
meas tran t_p_r when v(lo_p)=$&vhalf rise=1 td=$&t0
meas tran t_p_f when v(lo_p)=$&vhalf fall=1 td=$&t0
meas tran t_p_r2 when v(lo_p)=$&vhalf rise=2 td=$&t0
meas tran t_n_r when v(lo_n)=$&vhalf rise=1 td=$&t0
meas tran t_n_f when v(lo_n)=$&vhalf fall=1 td=$&t0
meas tran t_n_f2 when v(lo_n)=$&vhalf fall=2 td=$&t0
meas tran t_x_r when v(lo_p)=v(lo_n) rise=1 td=$&t0
meas tran t_x_f when v(lo_p)=v(lo_n) fall=1 td=$&t0
meas tran v_x_r find v(lo_p) at=$&t_x_r

* 10 to 90 % edges, each end found after the other so that no edge
* in progress at the window start is taken
meas tran p10_r when v(lo_p)=$&vlow rise=1 td=$&t0
meas tran p90_r when v(lo_p)=$&vhigh rise=1 td=$&p10_r
meas tran p90_f when v(lo_p)=$&vhigh fall=1 td=$&t0
meas tran p10_f when v(lo_p)=$&vlow fall=1 td=$&p90_f
meas tran n10_r when v(lo_n)=$&vlow rise=1 td=$&t0
meas tran n90_r when v(lo_n)=$&vhigh rise=1 td=$&n10_r
meas tran n90_f when v(lo_n)=$&vhigh fall=1 td=$&t0
meas tran n10_f when v(lo_n)=$&vlow fall=1 td=$&n90_f

* output and switch gate swing
meas tran lp_max max v(lo_p) from=$&t0 to=$&t1
meas tran lp_min min v(lo_p) from=$&t0 to=$&t1
meas tran ln_max max v(lo_n) from=$&t0 to=$&t1
meas tran ln_min min v(lo_n) from=$&t0 to=$&t1
meas tran gp_max max v(g_p) from=$&t0 to=$&t1
meas tran gp_min min v(g_p) from=$&t0 to=$&t1
meas tran gn_max max v(g_n) from=$&t0 to=$&t1
meas tran gn_min min v(g_n) from=$&t0 to=$&t1

* 10 to 90 % edges at the switch gates, of each gate's own swing
let gp10 = gp_min + 0.1*(gp_max - gp_min)
let gp90 = gp_min + 0.9*(gp_max - gp_min)
let gn10 = gn_min + 0.1*(gn_max - gn_min)
let gn90 = gn_min + 0.9*(gn_max - gn_min)
meas tran gp10_r when v(g_p)=$&gp10 rise=1 td=$&t0
meas tran gp90_r when v(g_p)=$&gp90 rise=1 td=$&gp10_r
meas tran gp90_f when v(g_p)=$&gp90 fall=1 td=$&t0
meas tran gp10_f when v(g_p)=$&gp10 fall=1 td=$&gp90_f
meas tran gn10_r when v(g_n)=$&gn10 rise=1 td=$&t0
meas tran gn90_r when v(g_n)=$&gn90 rise=1 td=$&gn10_r
meas tran gn90_f when v(g_n)=$&gn90 fall=1 td=$&t0
meas tran gn10_f when v(g_n)=$&gn10 fall=1 td=$&gn90_f

* slope through the middle fifth of each gate's swing, V/s
let gp40 = gp_min + 0.4*(gp_max - gp_min)
let gp60 = gp_min + 0.6*(gp_max - gp_min)
let gn40 = gn_min + 0.4*(gn_max - gn_min)
let gn60 = gn_min + 0.6*(gn_max - gn_min)
meas tran gp40_r when v(g_p)=$&gp40 rise=1 td=$&t0
meas tran gp60_r when v(g_p)=$&gp60 rise=1 td=$&gp40_r
meas tran gp60_f when v(g_p)=$&gp60 fall=1 td=$&t0
meas tran gp40_f when v(g_p)=$&gp40 fall=1 td=$&gp60_f
meas tran gn40_r when v(g_n)=$&gn40 rise=1 td=$&t0
meas tran gn60_r when v(g_n)=$&gn60 rise=1 td=$&gn40_r
meas tran gn60_f when v(g_n)=$&gn60 fall=1 td=$&t0
meas tran gn40_f when v(g_n)=$&gn40 fall=1 td=$&gn60_f

* buffer nodes past the rails, start included
* The kicks through the gate-drain capacitance lift a node over vdd or pull
* it under vss, and the device voltages follow.
let vmax = (v(xbuf.lop_g) gt v(xbuf.lon_g))*v(xbuf.lop_g) + (v(xbuf.lop_g) le v(xbuf.lon_g))*v(xbuf.lon_g)
let vmin = (v(xbuf.lop_g) lt v(xbuf.lon_g))*v(xbuf.lop_g) + (v(xbuf.lop_g) ge v(xbuf.lon_g))*v(xbuf.lon_g)
meas tran in_max max vmax from=0 to=$&t1
meas tran in_min min vmin from=0 to=$&t1
let vmax = (v(xbuf.mid_p) gt v(xbuf.mid_n))*v(xbuf.mid_p) + (v(xbuf.mid_p) le v(xbuf.mid_n))*v(xbuf.mid_n)
let vmin = (v(xbuf.mid_p) lt v(xbuf.mid_n))*v(xbuf.mid_p) + (v(xbuf.mid_p) ge v(xbuf.mid_n))*v(xbuf.mid_n)
meas tran mid_max max vmax from=0 to=$&t1
meas tran mid_min min vmin from=0 to=$&t1
let vmax = (v(lo_p) gt v(lo_n))*v(lo_p) + (v(lo_p) le v(lo_n))*v(lo_n)
let vmin = (v(lo_p) lt v(lo_n))*v(lo_p) + (v(lo_p) ge v(lo_n))*v(lo_n)
meas tran out_max max vmax from=0 to=$&t1
meas tran out_min min vmin from=0 to=$&t1

* The first LO edges after the operating point throw g_p above and g_n
* below their running range, before the coupling capacitors charge up.
meas tran gp_peak max v(g_p) from=0 to=$&t1
meas tran gn_dip min v(g_n) from=0 to=$&t1

let measures_failed = 0
foreach name $measures
  if $name = sentinel
    echo "error: measure $name found nothing"
    let measures_failed = measures_failed + 1
  end
end

* The crossing is compared with the midpoint of the two mid-swing
* times of the same event, and the skew is the difference of the two
* chains' delays for the same edge direction.
let vbias = v(bl)[0]
let power_mw = -i_avg*vsup*1e3
let rise_p_ps = (p90_r - p10_r)*1e12
let fall_p_ps = (p10_f - p90_f)*1e12
let rise_n_ps = (n90_r - n10_r)*1e12
let fall_n_ps = (n10_f - n90_f)*1e12
let edge_p = (rise_p_ps gt fall_p_ps)*rise_p_ps + (rise_p_ps le fall_p_ps)*fall_p_ps
let edge_n = (rise_n_ps gt fall_n_ps)*rise_n_ps + (rise_n_ps le fall_n_ps)*fall_n_ps
let edge_max_ps = (edge_p gt edge_n)*edge_p + (edge_p le edge_n)*edge_n
let gate_rise_p_ps = (gp90_r - gp10_r)*1e12
let gate_fall_p_ps = (gp10_f - gp90_f)*1e12
let gate_rise_n_ps = (gn90_r - gn10_r)*1e12
let gate_fall_n_ps = (gn10_f - gn90_f)*1e12
let gate_edge_p = (gate_rise_p_ps gt gate_fall_p_ps)*gate_rise_p_ps + (gate_rise_p_ps le gate_fall_p_ps)*gate_fall_p_ps
let gate_edge_n = (gate_rise_n_ps gt gate_fall_n_ps)*gate_rise_n_ps + (gate_rise_n_ps le gate_fall_n_ps)*gate_fall_n_ps
let gate_edge_max_ps = (gate_edge_p gt gate_edge_n)*gate_edge_p + (gate_edge_p le gate_edge_n)*gate_edge_n
let duty_p_pct = 100*(t_p_f - t_p_r)/(t_p_r2 - t_p_r)
let duty_n_pct = 100*(t_n_r - t_n_f)/(t_n_f2 - t_n_f)
let offset_r = t_x_r - (t_p_r + t_n_f)/2
let offset_f = t_x_f - (t_p_f + t_n_r)/2
let cross_offset_ps = 1e12*((abs(offset_r) gt abs(offset_f))*abs(offset_r) + (abs(offset_r) le abs(offset_f))*abs(offset_f))
let cross_level_pct = 100*v_x_r/vsup
let skew_r = (t_p_r - t_lop_r) - (t_n_r - t_lon_r)
let skew_f = (t_p_f - t_lop_f) - (t_n_f - t_lon_f)
let skew_ps = 1e12*((abs(skew_r) gt abs(skew_f))*abs(skew_r) + (abs(skew_r) le abs(skew_f))*abs(skew_f))
let delay_ps = 1e12*(t_p_r - t_lop_r)
let swing_p = lp_max - lp_min
let swing_n = ln_max - ln_min
let lo_swing_pct = 100*((swing_p lt swing_n)*swing_p + (swing_p ge swing_n)*swing_n)/vsup
let gate_pp_p_v = gp_max - gp_min
let gate_pp_n_v = gn_max - gn_min
let gate_pp_v = (gate_pp_p_v lt gate_pp_n_v)*gate_pp_p_v + (gate_pp_p_v ge gate_pp_n_v)*gate_pp_n_v
let gate_mid_p_mv = 1e3*((gp_max + gp_min)/2 - vbias)
let gate_mid_n_mv = 1e3*((gn_max + gn_min)/2 - vbias)
let gate_start_max_v = gp_peak
let gate_start_min_v = gn_dip
let middle_p = (gp60_r - gp40_r gt gp40_f - gp60_f)*(gp60_r - gp40_r) + (gp60_r - gp40_r le gp40_f - gp60_f)*(gp40_f - gp60_f)
let middle_n = (gn60_r - gn40_r gt gn40_f - gn60_f)*(gn60_r - gn40_r) + (gn60_r - gn40_r le gn40_f - gn60_f)*(gn40_f - gn60_f)
let slew_p = 0.2*gate_pp_p_v/middle_p
let slew_n = 0.2*gate_pp_n_v/middle_n
let gate_slew_min_v_ns = 1e-9*((slew_p lt slew_n)*slew_p + (slew_p ge slew_n)*slew_n)
let in_over_mv = 1e3*((in_max - vsup gt -in_min)*(in_max - vsup) + (in_max - vsup le -in_min)*(-in_min))
let mid_over_mv = 1e3*((mid_max - vsup gt -mid_min)*(mid_max - vsup) + (mid_max - vsup le -mid_min)*(-mid_min))
let out_over_mv = 1e3*((out_max - vsup gt -out_min)*(out_max - vsup) + (out_max - vsup le -out_min)*(-out_min))

print measures_failed
print power_mw
print rise_p_ps fall_p_ps rise_n_ps fall_n_ps edge_max_ps
print gate_rise_p_ps gate_fall_p_ps gate_rise_n_ps gate_fall_n_ps gate_edge_max_ps
print lo_swing_pct duty_p_pct duty_n_pct
print cross_offset_ps cross_level_pct skew_ps delay_ps
print gate_pp_p_v gate_pp_n_v gate_pp_v gate_mid_p_mv gate_mid_n_mv
print gate_start_max_v gate_start_min_v
print gate_slew_min_v_ns in_over_mv mid_over_mv out_over_mv

* Gate settling, period by period. The mean of a settled gate is vbl,
* because no DC flows in the coupling capacitor, and a period counts as
* settled within 5 mV. The record is put on a grid of 400 points a
* period for this.
linearize v(g_p) v(g_n) v(bl)
let tolerance = 5m
let last = -1
let first_p = 0
let first_n = 0
let count = floor(length(v(g_p))/400)
let k = 0
while k lt count
  let from = k*400
  let upto = from + 399
  let mean_p = mean(v(g_p)[from,upto]) - v(bl)[0]
  let mean_n = mean(v(g_n)[from,upto]) - v(bl)[0]
  if k = 0
    let first_p = mean_p
    let first_n = mean_n
  end
  if abs(mean_p) gt tolerance
    let last = k
  end
  if abs(mean_n) gt tolerance
    let last = k
  end
  let k = k + 1
end
let settle_ns = (last + 1)*lo_period*1e9
let gate_kick_p_mv = first_p*1e3
let gate_kick_n_mv = first_n*1e3

print settle_ns gate_kick_p_mv gate_kick_n_mv
.endc

.end
