* Bench drive of hodmix: RF, LO, reference current, code pins and IF loads

.include benches/fixture_rf.spice

* LO, complementary rail to rail, 40 ps edges, 50 ohm each
.param t_lo={1/f_lo}
vlop losrcp 0 pulse(0 {vdd} 0 40p 40p {t_lo/2-40p} {t_lo})
vlon losrcn 0 pulse({vdd} 0 0 40p 40p {t_lo/2-40p} {t_lo})
rlop losrcp lop 50
rlon losrcn lon 50

* PTAT reference, drawn from vdd so it counts in the power
* bench current scale, nominal unless given
.param ibias_scale=1
vdd vdd 0 {vdd}
bref vdd ibias i=ibias_scale*20u*(temper+273.15)/300.15

* shift code, 4 (100) unless given, auxiliary transistors on unless aux=0
.param shift_code=4
vshift2 shift2 0 {vdd*floor(shift_code/4)}
vshift1 shift1 0 {vdd*(floor(shift_code/2)-2*floor(shift_code/4))}
vshift0 shift0 0 {vdd*(shift_code-2*floor(shift_code/2))}
vaux aux_en 0 {vdd*aux}

* next stage, 2 pF on each IF output
cifp ifp 0 2p
cifn ifn 0 2p
