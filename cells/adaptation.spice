.subckt adaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd vss

* REPLICA
xreplica_pr pdm vph vg_pr vb_pr vdd vss photoreceptor
xreplica_pre vph vo1 vo vadc1 vadc2 vb_sf vdd vss preamp

* LOCAL BIAS
xref ref vb_sf vss vss sg13_hv_nmos w=2u l=8u $ copy of the vb_sf master, 100 nA
xref_p ref ref vdd vdd sg13_hv_pmos w=2u l=4u

* LOOP 1: VO1 TO VREF1
* Both integrators return to vdd, which is the nearer rail, since each hold node sits 0.4 to 1.4 V below it.
* The capacitors have their plus pin at vdd. The model puts 55 mohm in series with that pin, and on the
* hold node it spoils the solution by about 15 fA, which is a few mV of amplifier offset.
xamp1 vref1 vo1 hold1 vb_fb boost vdd vss feedback_amp
xhold1a vdd hold1 cap_cmim w=100u l=100u $ 4 x 15 pF set the 0.1 Hz corner with a sub-pA amplifier
xhold1b vdd hold1 cap_cmim w=100u l=100u
xhold1c vdd hold1 cap_cmim w=100u l=100u
xhold1d vdd hold1 cap_cmim w=100u l=100u

* BUFFER 1: VADC1 SOURCES STAGE 1
* The buffer servoes vadc1 plus one VSG to hold1. Keeping hold1 near vdd keeps the GIDL of the
* amplifier's PMOS output device in the fA range and its NMOS pair out of triode.
xsource1 shift1 ref vdd vdd sg13_hv_pmos w=2u l=4u $ 100 nA
xshift1 vss vadc1 shift1 shift1 sg13_hv_pmos w=2u l=4u $ VSG 0.7 to 0.85 V at 100 nA; own well for unity gain
xtail1 tail1 vb_sf vss vss sg13_hv_nmos w=2u l=8u $ 100 nA
xin1 left1 hold1 tail1 vss sg13_hv_nmos w=2u l=2u $ gm/ID about 25, so the loop gain stays near 300
xfb1 right1 shift1 tail1 vss sg13_hv_nmos w=2u l=2u
xload1a right1 right1 vdd vdd sg13_hv_pmos w=2u l=4u
xload1b left1 right1 vdd vdd sg13_hv_pmos w=2u l=4u
xpass1 vadc1 left1 vdd vdd sg13_hv_pmos w=8u l=1u $ IC about 0.5 at 0.56 uA; 10 uS makes the line about 300 ohm
xcomp1 left1 vadc1 cap_cmim w=26u l=26u $ 1 pF Miller, unity gain near 200 kHz

* LOOP 2: VO TO VREF2
* vo and vref2 sit 1.0 to 1.5 V below vdd, too high for the amplifier's input range and too far from
* vadc2 for one hold level to serve both. Copies of the stage-2 load and of its master turn both into
* currents, compared across NMOS diodes near 1.2 V like loop 1.
xsense_vo sense2 vo vdd vdd sg13_hv_pmos w=0.4u l=10u $ copy of the stage-2 load
xsense_vo_diode sense2 sense2 vss vss sg13_hv_nmos w=0.4u l=20u $ strong inversion like the copy, so K is kept
xsense_ref senseref2 vref2 vdd vdd sg13_hv_pmos w=0.4u l=10u
xsense_ref_diode senseref2 senseref2 vss vss sg13_hv_nmos w=0.4u l=20u
xamp2 sense2 senseref2 hold2 vb_fb boost vdd vss feedback_amp
xhold2a vdd hold2 cap_cmim w=100u l=100u
xhold2b vdd hold2 cap_cmim w=100u l=100u
xhold2c vdd hold2 cap_cmim w=100u l=100u
xhold2d vdd hold2 cap_cmim w=100u l=100u

* BUFFER 2: VADC2 SINKS STAGE 2
* Two VSG of shift bring hold2 near vdd. A fixed 1.5 uA sink with a PMOS pull-up keeps the driver of buffer 1.
xsource2a shift2a ref vdd vdd sg13_hv_pmos w=2u l=4u
xshift2a vss vadc2 shift2a shift2a sg13_hv_pmos w=2u l=4u
xsource2b shift2b ref vdd vdd sg13_hv_pmos w=2u l=4u
xshift2b vss shift2a shift2b shift2b sg13_hv_pmos w=2u l=4u
xtail2 tail2 vb_sf vss vss sg13_hv_nmos w=2u l=8u
xin2 left2 hold2 tail2 vss sg13_hv_nmos w=2u l=2u
xfb2 right2 shift2b tail2 vss sg13_hv_nmos w=2u l=2u
xload2a right2 right2 vdd vdd sg13_hv_pmos w=2u l=4u
xload2b left2 right2 vdd vdd sg13_hv_pmos w=2u l=4u
xpass2 vadc2 left2 vdd vdd sg13_hv_pmos w=8u l=1u $ carries the sink less the stage-2 current, about 1 uA
xsink2 vadc2 vb_sf vss vss sg13_hv_nmos w=30u l=8u $ 15 x the vb_sf master, 1.5 uA, above the stage-2 load of replica and pixel
xcomp2 left2 vadc2 cap_cmim w=26u l=26u
.ends adaptation
