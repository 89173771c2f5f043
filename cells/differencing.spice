.subckt differencing vo vdiff vref rst vb_diff vdd vss

* C1 AND C2 UNIT ARRAY
* Every unit is its own instance, so mismatch and layout see nine cells. The floating node is on
* MINUS, away from the 55 mOhm series resistor of the model, because that resistor beside the
* 50 TOhm of the held switch leaves .op without the precision to converge.
xc1a vo float cap_cmim w=3.6u l=3.6u $ 20 fF unit
xc1b vo float cap_cmim w=3.6u l=3.6u $ 20 fF unit
xc1c vo float cap_cmim w=3.6u l=3.6u $ 20 fF unit
xc1d vo float cap_cmim w=3.6u l=3.6u $ 20 fF unit
xc1e vo float cap_cmim w=3.6u l=3.6u $ 20 fF unit
xc1f vo float cap_cmim w=3.6u l=3.6u $ 20 fF unit
xc1g vo float cap_cmim w=3.6u l=3.6u $ 20 fF unit
xc1h vo float cap_cmim w=3.6u l=3.6u $ 20 fF unit
xc2 vdiff float cap_cmim w=3.6u l=3.6u $ one unit, C1/C2 = 8

* RESET SWITCH
xreset vdiff rst float vss sg13_hv_nmos w=0.3u l=0.45u $ minimum area for the least injected charge

* INPUT STAGE
xm1 d1 float tail vss sg13_hv_nmos w=8u l=2u $ inverting input, weak inversion (gm/ID 24) at 30 nA, WL 16 for offset
xm2 x vref tail vss sg13_hv_nmos w=8u l=2u $ matched to xm1
xm3 d1 d1 vdd vdd sg13_hv_pmos w=0.6u l=8u $ mirror at gm/ID 13 for a small offset share, pole near 3 MHz
xm4 x d1 vdd vdd sg13_hv_pmos w=0.6u l=8u $ matched to xm3
xm5 tail vb_diff vss vss sg13_hv_nmos w=0.5u l=4u $ one 60 nA unit of the vb_diff master, gm/ID 14

* OUTPUT STAGE
xm6 vdiff x vdd vdd sg13_hv_pmos w=2u l=0.45u ng=2 $ gm/ID 20 at 180 nA puts the output pole above 3 MHz
xm7 vdiff vb_diff vss vss sg13_hv_nmos w=1.5u l=4u ng=3 $ three vb_diff units, 180 nA

* COMPENSATION
* A triode PMOS stands in for the nulling resistor. An rppd of the same value would be over
* 1000 squares, more area than the pixel has.
xrz x vss zc vdd sg13_hv_pmos w=0.3u l=30u $ about 1.3 MOhm at tt, five times 1/gm of xm6, zero in the left half plane
xcc vdiff zc cap_cmim w=7.2u l=7.2u $ 79 fF Miller capacitor, unity gain near 1.5 MHz at beta = 1
.ends differencing
