.subckt comparator inp inn out vb_cmp vdd vss

* INPUT STAGE
xm1 d1 inn tail vss sg13_hv_nmos w=4u l=2u $ weak inversion (gm/ID 24) at 50 nA, WL 8 for about 3.5 mV offset
xm2 x inp tail vss sg13_hv_nmos w=4u l=2u $ matched to xm1
xm3 d1 d1 vdd vdd sg13_hv_pmos w=0.3u l=4u $ mirror at gm/ID 9, so its offset share stays small
xm4 x d1 vdd vdd sg13_hv_pmos w=0.3u l=4u $ matched to xm3
xm5 tail vb_cmp vss vss sg13_hv_nmos w=0.5u l=4u $ one 100 nA unit of the vb_cmp master

* OUTPUT STAGE
* xm6 has the current density of the mirror, so the trip point carries no systematic offset. In
* idle it is off and xm7 holds out low without current.
xm6 out x vdd vdd sg13_hv_pmos w=0.6u l=4u $ twice xm3 for twice its current at balance
xm7 out vb_cmp vss vss sg13_hv_nmos w=0.5u l=4u $ one vb_cmp unit, 100 nA pull-down
.ends comparator
