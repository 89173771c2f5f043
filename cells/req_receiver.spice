.subckt req_receiver in out vddd vss
* INPUT INVERTER
* hv gates take the request line at up to 3.6 V while the stage runs from vddd, so no thin oxide sees vdd.
xn1 mid in vss vss sg13_hv_nmos w=0.6u l=0.45u $ minimum length, about 10x the PMOS strength at input high
xp1 mid in vddd vddd sg13_hv_pmos w=1.2u l=0.45u $ pulls mid up with only vddd - |VT| of overdrive at ss_cold
* OUTPUT INVERTER
xn2 out mid vss vss sg13_hv_nmos w=0.6u l=0.45u $ drives one synchroniser flop input
xp2 out mid vddd vddd sg13_hv_pmos w=1.2u l=0.45u $ twice the NMOS width for the weaker hole mobility
.ends req_receiver
