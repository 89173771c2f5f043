* THRESHOLD SETTINGS
* VthetaR = 0.20 * A_T * UT with A_T from the gain bench at tt; fixed here and used at every corner.
.param vthr=0.330
.param vrefdc=1.5
