* Bench drive of hodmix: RF, LO, reference current, code pins and IF loads

* RF tones, 50 ohm each side in antiphase, through Lm with Q 10 at 2.44 GHz
.param lm=3.3n rm={2*3.14159265*2.44e9*lm/10}
vrf1p rf1p 0 dc 0 ac {ac_rf} sin(0 {a_rf1} {f_rf1} 0 0 0)
vrf2p srcp rf1p dc 0 sin(0 {a_rf2} {f_rf2} 0 0 0)
vrf1n rf1n 0 dc 0 ac {ac_rf} 180 sin(0 {a_rf1} {f_rf1} 0 0 180)
vrf2n srcn rf1n dc 0 sin(0 {a_rf2} {f_rf2} 0 0 180)
rsp srcp portp 50
rsn srcn portn 50
lmp portp matchp {lm}
lmn portn matchn {lm}
rmp matchp rfp {rm}
rmn matchn rfn {rm}

* LO, complementary rail to rail, 40 ps edges, 50 ohm each
.param t_lo={1/f_lo}
vlop losrcp 0 pulse(0 {vdd} 0 40p 40p {t_lo/2-40p} {t_lo})
vlon losrcn 0 pulse({vdd} 0 0 40p 40p {t_lo/2-40p} {t_lo})
rlop losrcp lop 50
rlon losrcn lon 50

* PTAT reference, drawn from vdd so it counts in the power
vdd vdd 0 {vdd}
bref vdd ibias i=20u*(temper+273.15)/300.15

* shift code 100, auxiliary transistors on unless aux=0
vshift2 shift2 0 {vdd}
vshift1 shift1 0 0
vshift0 shift0 0 0
vaux aux_en 0 {vdd*aux}

* next stage, 2 pF on each IF output
cifp ifp 0 2p
cifn ifn 0 2p
