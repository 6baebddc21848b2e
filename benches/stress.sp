* hodmix stress: terminal voltages of every MOS from the LO start to steady state

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=0 ac_rf=0 aux=1
.include benches/fixture.spice
.include cells/hodmix_core.spice
.include cells/hodmix.spice

xdut vdd 0 rfp rfn lop lon ifp ifn ibias shift2 shift1 shift0 aux_en hodmix

.options reltol=1e-4

.control
set num_threads=1
set filetype=ascii

* LO starts at 0 from the operating point; 40 ns reach the steady state
tran 5p 40n
linearize
write stress.raw
.endc
.end
