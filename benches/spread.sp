* hodmix spread: conversion gain at the four corners of 1.62 to 1.98 V and -40 to 125 C

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=0 ac_rf=0 aux=1
.include benches/fixture.spice
.include cells/hodmix_core.spice
.include cells/hodmix.spice

xdut vdd 0 rfp rfn lop lon ifp ifn ibias shift2 shift1 shift0 aux_en hodmix

.options reltol=1e-4
.save v(ifp) v(ifn)

.control
set num_threads=1
let gains = vector(4)
let point = 0
foreach supply 1.62 1.98
  set rail = high
  if $supply < 1.8
    set rail = low
  end
  foreach celsius -40 125
    set climate = _hot_db
    if $celsius < 27
      set climate = _cold_db
    end
    alterparam vdd=$supply
    reset
    option temp=$celsius
    tran 5p 70n 19n
    linearize v(ifp) v(ifn)
    let first = 200
    let last = length(time) - 2
    let moment = time[first,last]
    let diff = v(ifp)[first,last] - v(ifn)[first,last]
    let inphase = 2 * mean(diff * cos(2 * pi * 20e6 * moment))
    let quadrature = 2 * mean(diff * sin(2 * pi * 20e6 * moment))
    let gain = 20 * log10(sqrt(inphase^2 + quadrature^2) / 14.142m)
    let gains[point] = gain
    echo "cg_$rail$climate = $&gain"
    let point = point + 1
  end
end
let cg_spread_db = vecmax(gains) - vecmin(gains)
echo "cg_spread_db = $&cg_spread_db"
.endc
.end
