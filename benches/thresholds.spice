* THRESHOLD SETTINGS
* VthetaR = 0.20 * A_T * UT with A_T from the gain bench at tt; fixed here and used at every corner.
.param vthr=0.330
.param vrefdc=1.5

* THRESHOLD LINES
* The fixed reset level and thresholds, each through 10 kOhm of source impedance.
.subckt threshold_lines vref von voff vss
vref_source vref_drive vss {vrefdc}
rref vref_drive vref 10k
von_source von_drive vss {vrefdc - vthr}
ron von_drive von 10k
voff_source voff_drive vss {vrefdc + vthr}
roff voff_drive voff 10k
.ends threshold_lines
