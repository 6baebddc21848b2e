* Bench RF drive: 50 ohm on each input through the lumped match

* RF tones, 50 ohm each side in antiphase, through Lm with Q 10 at 2.44 GHz
.param lm=8.2n rm={2*3.14159265*2.44e9*lm/10}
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
