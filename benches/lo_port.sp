* hodmix lo_port: real part of the LO input impedance, 2.3 to 2.6 GHz, small and large signal

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=0 a_rf2=0 ac_rf=0 aux=1
.include benches/fixture.spice
.include cells/hodmix_core.spice
.include cells/hodmix.spice

xdut vdd 0 rfp rfn lop lon ifp ifn ibias shift2 shift1 shift0 aux_en hodmix

.save v(vdd) v(lop) v(lon) v(losrcp) v(losrcn) v(xdut.lo_p)

.control
set num_threads=1

* Each pin's impedance is its voltage over the current from its own 50 ohm
* source. The worst real part of every case is carried in a variable, because
* each analysis opens a new plot.
set re_large = 1e9
set re_small = 1e9
set re_common = 1e9

* large signal, LO running from the operating point
* The switch gates still drift after 8 ns, but a 20 ns start moved no figure
* by more than 0.6 ohm at tt, so the window opens at 8 ns.
foreach freq 2.30e9 2.375e9 2.45e9 2.525e9 2.60e9
  alterparam f_lo = $freq
  reset
  let period = 1/$freq
  let tstep = period/100
  let first = 100*ceil(8n/period)
  let count = 800
  let tstop = (first + count + 2)*tstep
  tran $&tstep $&tstop
  linearize v(lop) v(lon) v(losrcp) v(losrcn)
  let moment = time[first,first+count-1]
  let wave_c = 2*cos(2*pi*$freq*moment)
  let wave_s = 2*sin(2*pi*$freq*moment)
  let vp = v(lop)[first,first+count-1]
  let vn = v(lon)[first,first+count-1]
  let ip = (v(losrcp)[first,first+count-1] - vp)/50
  let in = (v(losrcn)[first,first+count-1] - vn)/50

  * Re(V/I) from the cosine and sine parts of both
  let vpc = mean(vp*wave_c)
  let vps = mean(vp*wave_s)
  let ipc = mean(ip*wave_c)
  let ips = mean(ip*wave_s)
  let vnc = mean(vn*wave_c)
  let vns = mean(vn*wave_s)
  let inc = mean(in*wave_c)
  let ins = mean(in*wave_s)
  let re_p = (vpc*ipc + vps*ips)/(ipc^2 + ips^2)
  let re_n = (vnc*inc + vns*ins)/(inc^2 + ins^2)
  let mhz = $freq/1e6
  echo "# large signal at $&mhz MHz: lop $&re_p ohm, lon $&re_n ohm"
  let worst = $re_large
  if re_p lt worst
    let worst = re_p
  end
  if re_n lt worst
    let worst = re_n
  end
  set re_large = "$&worst"
end

* switching point: the pin level that puts the buffer output at mid-supply
reset
dc vlop 0 2 2m
let vhalf = v(vdd)[0]/2
let vm = -1
meas dc vm find v(lop) when v(xdut.lo_p)=vhalf
set bias = "$&vm"

* small signal at that point, both pins in antiphase and then in phase
* For a symmetric port these are its two eigenmodes, so both real parts at
* or above zero make the port passive.
alter vlop dc = $&vm
alter vlon dc = $&vm
alter vlop acmag = 1
alter vlon acmag = 1
alter vlon acphase = 180
ac lin 31 2.3e9 2.6e9
let re_p = real(v(lop)*50/(v(losrcp) - v(lop)))
let re_n = real(v(lon)*50/(v(losrcn) - v(lon)))
let low = vecmin(re_p)
if vecmin(re_n) lt low
  let low = vecmin(re_n)
end
set re_small = "$&low"
let re_at_2440 = re_p[14]
echo "# small signal, antiphase, at 2440 MHz: lop $&re_at_2440 ohm"

alter vlon acphase = 0
ac lin 31 2.3e9 2.6e9
let re_p = real(v(lop)*50/(v(losrcp) - v(lop)))
let re_n = real(v(lon)*50/(v(losrcn) - v(lon)))
let low = vecmin(re_p)
if vecmin(re_n) lt low
  let low = vecmin(re_n)
end
set re_common = "$&low"

* figures
let re_large_ohm = $re_large
let re_small_diff_ohm = $re_small
let re_small_common_ohm = $re_common
let re_small_ohm = re_small_diff_ohm
if re_small_common_ohm lt re_small_ohm
  let re_small_ohm = re_small_common_ohm
end
let re_min_ohm = re_small_ohm
if re_large_ohm lt re_min_ohm
  let re_min_ohm = re_large_ohm
end

* A failed search leaves the bias at -1 and no figure is printed, so the run fails.
let lo_bias_v = $bias
if lo_bias_v lt 0
  echo "error: no switching point found"
else
  echo "lo_bias_v = $&lo_bias_v"
  echo "re_small_diff_ohm = $&re_small_diff_ohm"
  echo "re_small_common_ohm = $&re_small_common_ohm"
  echo "re_small_ohm = $&re_small_ohm"
  echo "re_large_ohm = $&re_large_ohm"
  echo "re_min_ohm = $&re_min_ohm"
end
.endc
.end
