# Bleed sinks set the IM3 at 0.5 mA

The first merged circuit reached only +0.1 dBm IIP3 at tt (iip3 bench,
schematic), and the MGTR step came out at -0.5 dB: the whole mixer was better
with the AT gates grounded. The split benches showed the MGTR stage alone at
+10.0 dBm and the quad with a linear transconductor at +3.2 dBm, so neither
explained the figure.

Cause: each IF output carried a 0.5 mA bleed sink (nfet_01v8 100/1) at a
common mode of 0.25 V. At that V_DS the sink sits just above V_DS(sat), where
its output conductance is strongly curved, and the IF swing turns that curve
straight into IM3 at 10 and 40 MHz. With the sinks removed the same run gave
+7.3 dBm, and with 0.3 mA +6.4 dBm.

Fix: the sinks run at 0.3 mA (nfet_01v8 60/1, replica ratio 1:6), so R_L
carries 0.7 mA and the IF common mode rises to 0.35 V at tt and about 0.5 V
at ss_hot. The switch keeps at least 0.4 V of V_SD. The IIP3 at tt rose to
+6.2 dBm. A sink that is linear at 0.25 V would need more area than its
output capacitance allows, so the higher common mode is the cheaper fix.
