.subckt adaptation pdm vg_pr vb_pr vb_sf vref1 vref2 vb_fb boost vadc1 vadc2 vdd vss pixels=4096 hint=1

* REPLICA
xreplica_pr pdm vph vg_pr vb_pr vdd vss photoreceptor
xreplica_pre vph vo1 vo vadc1 vadc2 vb_sf vdd vss preamp

* LOCAL BIAS
xref_a ref vb_sf ref_mid vss sg13_hv_nmos w=2u l=4u $ copy of the vb_sf master as the pixel's two segments, 100 nA
xref_b ref_mid vb_sf vss vss sg13_hv_nmos w=2u l=4u $ vss half of the same copy
xref_p ref ref vdd vdd sg13_hv_pmos w=2u l=4u $ master of the level-shift sources

* LOOP 1: VO1 TO VREF1
* Both integrators return to vdd, the nearer rail, since each hold node settles 0.4 to 1.5 V below it.
* The capacitors have their plus pin at vdd. The model puts 55 mohm in series with that pin, and on the
* hold node it spoils the solution by about 15 fA, which is a few mV of amplifier offset.
xamp1 vref1 vo1 hold1 vb_fb boost vdd vss feedback_amp
xhold1a vdd hold1 cap_cmim w=100u l=100u $ 4 x 15 pF set the 0.1 Hz corner with a sub-pA amplifier
xhold1b vdd hold1 cap_cmim w=100u l=100u $ as xhold1a
xhold1c vdd hold1 cap_cmim w=100u l=100u $ as xhold1a
xhold1d vdd hold1 cap_cmim w=100u l=100u $ as xhold1a

* BUFFER 1: VADC1 SOURCES STAGE 1
* The buffer servoes vadc1 plus one VSG to hold1. Keeping hold1 near vdd keeps the GIDL of the
* amplifier's PMOS output device in the fA range and its NMOS pair out of triode.
xsource1 shift1 ref vdd vdd sg13_hv_pmos w=2u l=4u $ 100 nA copy of xref_p
xshift1 vss tap1 shift1 shift1 sg13_hv_pmos w=2u l=4u $ VSG 0.65 to 0.85 V at 100 nA, own well for unity gain
xtail1_a tail1 vb_sf tail1_mid vss sg13_hv_nmos w=2u l=4u $ copy of the vb_sf master, 100 nA
xtail1_b tail1_mid vb_sf vss vss sg13_hv_nmos w=2u l=4u $ vss half of the same copy
xin1 left1 hold1 tail1 vss sg13_hv_nmos w=2u l=2u $ gm/ID about 25 at 50 nA, loop gain near 300
xfb1 right1 shift1 tail1 vss sg13_hv_nmos w=2u l=2u $ matched to xin1
xload1a right1 right1 vdd vdd sg13_hv_pmos w=2u l=4u $ mirror in moderate inversion, VSG near 0.7 V
xload1b left1 right1 vdd vdd sg13_hv_pmos w=2u l=4u $ matched to xload1a
* The pass device carries 0.9 uA/um with every pixel at a tenth of the mean (0.56 uA each). Its VSG
* is then 0.85 V at ss_cold, which keeps left1 0.5 V above the pair's tail.
xpass1 vadc1 left1 vdd vdd sg13_hv_pmos w=10u l=0.5u m={ceil((pixels + 1)/16)} $ 10 um for every 16 pixels
xcomp1 left1 vadc1 cap_cmim w=26u l=26u $ 1 pF Miller, with the pass device's Cgd unity gain at 30 to 70 kHz
* The follower's gate reaches vadc1 through a zero-volt probe, where the loop bench breaks the buffer's
* loop to measure its gain.
vprobe1 vadc1 tap1 0

* LOOP 2: VO TO VREF2
* vo and vref2 sit 1.0 to 1.5 V below vdd, too high for the amplifier's input range and too far from
* vadc2 for one hold level to serve both. Copies of the stage-2 load and of its master turn both into
* currents, which NMOS diodes compare near 1.2 V like loop 1.
xsense_vo_a sense2 vo sense_vo_mid vdd sg13_hv_pmos w=0.4u l=5u $ copy of the stage-2 load as its two segments
xsense_vo_b sense_vo_mid vo vdd vdd sg13_hv_pmos w=0.4u l=5u $ vdd half of the same copy
xsense_vo_diode sense2 sense2 vss vss sg13_hv_nmos w=0.4u l=20u $ strong inversion like the copy, so K stays near 3
xsense_ref_a senseref2 vref2 sense_ref_mid vdd sg13_hv_pmos w=0.4u l=5u $ matched to xsense_vo_a
xsense_ref_b sense_ref_mid vref2 vdd vdd sg13_hv_pmos w=0.4u l=5u $ matched to xsense_vo_b
xsense_ref_diode senseref2 senseref2 vss vss sg13_hv_nmos w=0.4u l=20u $ matched to xsense_vo_diode
xamp2 sense2 senseref2 hold2 vb_fb boost vdd vss feedback_amp
xhold2a vdd hold2 cap_cmim w=100u l=100u $ as xhold1a
xhold2b vdd hold2 cap_cmim w=100u l=100u $ as xhold1a
xhold2c vdd hold2 cap_cmim w=100u l=100u $ as xhold1a
xhold2d vdd hold2 cap_cmim w=100u l=100u $ as xhold1a

* BUFFER 2: VADC2 SINKS STAGE 2
* Two VSG of shift bring vadc2 up to hold2. A symmetric OTA drives the gate of the sink, so the sink
* carries what the pixels return and no more, and the Miller capacitor across the sink sets the
* dominant pole whatever the load.
xsource2a shift2a ref vdd vdd sg13_hv_pmos w=2u l=4u $ 100 nA copy of xref_p
xshift2a vss tap2 shift2a shift2a sg13_hv_pmos w=2u l=4u $ as xshift1
xsource2b shift2b ref vdd vdd sg13_hv_pmos w=2u l=4u $ 100 nA copy of xref_p
xshift2b vss shift2a shift2b shift2b sg13_hv_pmos w=2u l=4u $ as xshift1
xtail2_a tail2 vb_sf tail2_mid vss sg13_hv_nmos w=2u l=4u $ copy of the vb_sf master, 100 nA
xtail2_b tail2_mid vb_sf vss vss sg13_hv_nmos w=2u l=4u $ vss half of the same copy
xin2 left2 hold2 tail2 vss sg13_hv_nmos w=2u l=2u $ as xin1
xfb2 right2 shift2b tail2 vss sg13_hv_nmos w=2u l=2u $ matched to xin2
xload2a left2 left2 vdd vdd sg13_hv_pmos w=2u l=4u $ as xload1a
xload2b right2 right2 vdd vdd sg13_hv_pmos w=2u l=4u $ matched to xload2a
xmirror2a turn2 left2 vdd vdd sg13_hv_pmos w=2u l=4u $ 1:1 copy of xload2a
xmirror2b gate2 right2 vdd vdd sg13_hv_pmos w=2u l=4u $ 1:1 copy of xload2b
xturn2a turn2 turn2 vss vss sg13_hv_nmos w=1u l=4u $ folds the left current onto gate2
xturn2b gate2 turn2 vss vss sg13_hv_nmos w=1u l=4u $ matched to xturn2a
xsink2 vadc2 gate2 vss vss sg13_hv_nmos w=10u l=0.5u m={ceil((pixels + 1)/32)} $ 10 um for every 32 pixels, 3.1 uA/um with every pixel at a tenth of the mean
xcomp2 gate2 vadc2 cap_cmim w=26u l=26u $ 1 pF Miller
vprobe2 vadc2 tap2 0 $ as vprobe1

* OPERATING-POINT HINT
* Newton's method alone can leave these pA loops at a rail and fall back to a transient op, whose
* vadc lines then drift for seconds. The hint puts it near the typical solution, tracking vdd.
* Under uic ngspice takes a nodeset as the initial state, so a transient from 0 V sets hint=0.
.nodeset v(hold1)={hint*(vdd-0.48)} v(hold2)={hint*(vdd-0.91)} v(vadc1)={hint*(vdd-1.23)} v(vadc2)={hint*0.9}
.ends adaptation
