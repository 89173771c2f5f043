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
xm1 d1 float tail vss sg13_hv_nmos w=8u l=2u $ inverting input, weak inversion (gm/ID 28) at 30 nA, WL 16 for offset
xm2 x vref tail vss sg13_hv_nmos w=8u l=2u $ matched to xm1
xm3 d1 d1 vdd vdd sg13_hv_pmos w=0.3u l=4u $ mirror at gm/ID 10 (IC 3.6) at 30 nA, the W/L of 0.6u/8u with a quarter of its gate area, pole near 12 MHz
xm4 x d1 vdd vdd sg13_hv_pmos w=0.3u l=4u $ matched to xm3
xm5 tail vb_diff vss vss sg13_hv_nmos w=0.5u l=4u $ one 60 nA unit of the vb_diff master, gm/ID 14

* OUTPUT STAGE
xm6 vdiff x vdd vdd sg13_hv_pmos w=3u l=0.45u ng=2 $ gm/ID 20 at 240 nA, about six times gm of xm1, which keeps the right-half-plane zero far above unity gain
xm7 vdiff vb_diff vss vss sg13_hv_nmos w=2u l=4u ng=4 $ four vb_diff units, 240 nA

* COMPENSATION
* The Miller capacitor alone, without a nulling resistor. Its right-half-plane zero at gm6/Cc is
* kept well above unity gain by the gm6/gm1 ratio, and the mirror pole by the short xm3 and xm4.
xcc vdiff x cap_cmim w=9.6u l=9.6u $ about 140 fF, unity gain near 0.8 MHz at beta = 1, reset peaking below 0.3 dB
.ends differencing
